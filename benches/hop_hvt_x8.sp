* hop of rep_hvt_x8 on 1 mm of met3, beside the same chain of rep_lvt_x8, rep_hvt_x8 and sky130_fd_sc_hd__inv_8

.include wire_met3_1mm.sp

* one ramp drives every chain, and vhold sets the input level of the leakage operating points
.param t_rise=0.1n t_fall=1.6n edge=125p
.csparam vdd={vdd}
.csparam half={vdd / 2}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={2 * t_fall - t_rise}
.csparam t_end={2 * t_fall}
vin ramp 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)
vhold in ramp 0

* each chain: a driving copy, the middle cell on a supply of its own, a receiving copy, a hop after each
vcell_drive cell_drive 0 {vdd}
vcell cell 0 {vdd}
xcell_drive in cell_drive_out 0 0 cell_drive cell_drive rep_hvt_x8
xcell_wire_drive cell_drive_out cell_in wire_met3_1mm
xcell cell_in cell_out 0 0 cell cell rep_hvt_x8
xcell_wire cell_out cell_far wire_met3_1mm
xcell_receive cell_far cell_receive_out 0 0 cell_drive cell_drive rep_hvt_x8
xcell_wire_receive cell_receive_out cell_end wire_met3_1mm

vlvt_drive lvt_drive 0 {vdd}
vlvt lvt 0 {vdd}
xlvt_drive in lvt_drive_out 0 0 lvt_drive lvt_drive rep_lvt_x8
xlvt_wire_drive lvt_drive_out lvt_in wire_met3_1mm
xlvt lvt_in lvt_out 0 0 lvt lvt rep_lvt_x8
xlvt_wire lvt_out lvt_far wire_met3_1mm
xlvt_receive lvt_far lvt_receive_out 0 0 lvt_drive lvt_drive rep_lvt_x8
xlvt_wire_receive lvt_receive_out lvt_end wire_met3_1mm

vhvt_drive hvt_drive 0 {vdd}
vhvt hvt 0 {vdd}
xhvt_drive in hvt_drive_out 0 0 hvt_drive hvt_drive rep_hvt_x8
xhvt_wire_drive hvt_drive_out hvt_in wire_met3_1mm
xhvt hvt_in hvt_out 0 0 hvt hvt rep_hvt_x8
xhvt_wire hvt_out hvt_far wire_met3_1mm
xhvt_receive hvt_far hvt_receive_out 0 0 hvt_drive hvt_drive rep_hvt_x8
xhvt_wire_receive hvt_receive_out hvt_end wire_met3_1mm

* the kit inverter extracted with resistance, as the repeaters are (build/kit, from make lib)
vkit_drive kit_drive 0 {vdd}
vkit kit 0 {vdd}
xkit_drive in 0 0 kit_drive kit_drive kit_drive_out kit_inv_8_rc
xkit_wire_drive kit_drive_out kit_in wire_met3_1mm
xkit kit_in 0 0 kit kit kit_out kit_inv_8_rc
xkit_wire kit_out kit_far wire_met3_1mm
xkit_receive kit_far 0 0 kit_drive kit_drive kit_receive_out kit_inv_8_rc
xkit_wire_receive kit_receive_out kit_end wire_met3_1mm

* the kit inverter as signoff supplies it
vkit_c_drive kit_c_drive 0 {vdd}
vkit_c kit_c 0 {vdd}
xkit_c_drive in 0 0 kit_c_drive kit_c_drive kit_c_drive_out sky130_fd_sc_hd__inv_8
xkit_c_wire_drive kit_c_drive_out kit_c_in wire_met3_1mm
xkit_c kit_c_in 0 0 kit_c kit_c kit_c_out sky130_fd_sc_hd__inv_8
xkit_c_wire kit_c_out kit_c_far wire_met3_1mm
xkit_c_receive kit_c_far 0 0 kit_c_drive kit_c_drive kit_c_receive_out sky130_fd_sc_hd__inv_8
xkit_c_wire_receive kit_c_receive_out kit_c_end wire_met3_1mm

.control
set num_threads=1

* delays, and the charge from each middle cell's supply over each output edge
tran 5p $&t_end
foreach chain cell lvt hvt kit kit_c
  meas tran rise_$chain trig v({$chain}_in) val=$&half fall=1 targ v({$chain}_far) val=$&half rise=1
  meas tran fall_$chain trig v({$chain}_in) val=$&half rise=1 targ v({$chain}_far) val=$&half fall=1
  meas tran charge_rise_$chain integ i(v$chain) from=$&t_rise to=$&t_fall
  meas tran charge_fall_$chain integ i(v$chain) from=$&t_fall to=$&t_stop
  let {$chain}_tplh_ps = 1e12 * rise_$chain
  let {$chain}_tphl_ps = 1e12 * fall_$chain
  let {$chain}_energy_rise_fj = -1e15 * vdd * charge_rise_$chain
  let {$chain}_energy_fall_fj = -1e15 * vdd * charge_fall_$chain
end
let tplh_ps = cell_tplh_ps
let tphl_ps = cell_tphl_ps
let energy_rise_fj = cell_energy_rise_fj
let energy_fall_fj = cell_energy_fall_fj
print tplh_ps tphl_ps energy_rise_fj energy_fall_fj
foreach chain lvt hvt kit kit_c
  print {$chain}_tplh_ps {$chain}_tphl_ps {$chain}_energy_rise_fj {$chain}_energy_fall_fj
end

* Leakage is taken at the DC operating point of each input state, the middle inputs at 1 and then at 0,
* with gmin lowered from ngspice's 1e-12 S, which across every junction adds more than an HVt cell leaks.
option gmin=1e-15
foreach state 1 0
  op
  foreach chain cell lvt hvt kit kit_c
    let {$chain}_leak_in{$state}_nw = -1e9 * vdd * i(v$chain)
  end
  let leak_in{$state}_nw = cell_leak_in{$state}_nw
  print leak_in{$state}_nw lvt_leak_in{$state}_nw hvt_leak_in{$state}_nw kit_leak_in{$state}_nw kit_c_leak_in{$state}_nw
  alter vhold dc = $&vdd
end
echo "hop done"
.endc
.end
