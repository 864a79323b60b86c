* envat_tap and the fills on rails of their own: none may draw current from vdd

xtap tap_vgnd tap_vpwr envat_tap
vtap_vpwr tap_vpwr 0 {vdd}
vtap_vgnd tap_vgnd 0 0

xfill_1 fill_1_vgnd fill_1_vnb fill_1_vpb fill_1_vpwr envat_fill_1
vfill_1_vpwr fill_1_vpwr 0 {vdd}
vfill_1_vpb fill_1_vpb 0 {vdd}
vfill_1_vgnd fill_1_vgnd 0 0
vfill_1_vnb fill_1_vnb 0 0

xfill_2 fill_2_vgnd fill_2_vnb fill_2_vpb fill_2_vpwr envat_fill_2
vfill_2_vpwr fill_2_vpwr 0 {vdd}
vfill_2_vpb fill_2_vpb 0 {vdd}
vfill_2_vgnd fill_2_vgnd 0 0
vfill_2_vnb fill_2_vnb 0 0

xfill_4 fill_4_vgnd fill_4_vnb fill_4_vpb fill_4_vpwr envat_fill_4
vfill_4_vpwr fill_4_vpwr 0 {vdd}
vfill_4_vpb fill_4_vpb 0 {vdd}
vfill_4_vgnd fill_4_vgnd 0 0
vfill_4_vnb fill_4_vnb 0 0

.control
op
let tap_pa = 1e12 * abs(i(vtap_vpwr))
let fill_1_pa = 1e12 * (abs(i(vfill_1_vpwr)) + abs(i(vfill_1_vpb)))
let fill_2_pa = 1e12 * (abs(i(vfill_2_vpwr)) + abs(i(vfill_2_vpb)))
let fill_4_pa = 1e12 * (abs(i(vfill_4_vpwr)) + abs(i(vfill_4_vpb)))
print tap_pa fill_1_pa fill_2_pa fill_4_pa
.endc
.end
