* drive currents and switched capacitance of rep_lvt_x8, rep_hvt_x8 and sky130_fd_sc_hd__inv_8 in the hop

.include ../../benches/wire_met3_1mm.sp

* the ramp and chains of the hop decks, with a 0 V probe at the middle cell's input and at the receiver's
.param t_rise=0.1n t_fall=1.6n edge=125p
.csparam vdd={vdd}
.csparam half={vdd / 2}
.csparam low={0.1 * vdd}
.csparam high={0.9 * vdd}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={2 * t_fall - t_rise}
.csparam t_end={2 * t_fall}
vin in 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)

vlvt_drive lvt_drive 0 {vdd}
vlvt lvt 0 {vdd}
xlvt_drive in lvt_drive_out 0 0 lvt_drive lvt_drive rep_lvt_x8
xlvt_wire_drive lvt_drive_out lvt_near wire_met3_1mm
vlvt_probe_in lvt_near lvt_in 0
xlvt lvt_in lvt_out 0 0 lvt lvt rep_lvt_x8
xlvt_wire lvt_out lvt_far wire_met3_1mm
vlvt_probe_far lvt_far lvt_receive_in 0
xlvt_receive lvt_receive_in lvt_receive_out 0 0 lvt_drive lvt_drive rep_lvt_x8
xlvt_wire_receive lvt_receive_out lvt_end wire_met3_1mm

vhvt_drive hvt_drive 0 {vdd}
vhvt hvt 0 {vdd}
xhvt_drive in hvt_drive_out 0 0 hvt_drive hvt_drive rep_hvt_x8
xhvt_wire_drive hvt_drive_out hvt_near wire_met3_1mm
vhvt_probe_in hvt_near hvt_in 0
xhvt hvt_in hvt_out 0 0 hvt hvt rep_hvt_x8
xhvt_wire hvt_out hvt_far wire_met3_1mm
vhvt_probe_far hvt_far hvt_receive_in 0
xhvt_receive hvt_receive_in hvt_receive_out 0 0 hvt_drive hvt_drive rep_hvt_x8
xhvt_wire_receive hvt_receive_out hvt_end wire_met3_1mm

vkit_drive kit_drive 0 {vdd}
vkit kit 0 {vdd}
xkit_drive in 0 0 kit_drive kit_drive kit_drive_out kit_inv_8_rc
xkit_wire_drive kit_drive_out kit_near wire_met3_1mm
vkit_probe_in kit_near kit_in 0
xkit kit_in 0 0 kit kit kit_out kit_inv_8_rc
xkit_wire kit_out kit_far wire_met3_1mm
vkit_probe_far kit_far kit_receive_in 0
xkit_receive kit_receive_in 0 0 kit_drive kit_drive kit_receive_out kit_inv_8_rc
xkit_wire_receive kit_receive_out kit_end wire_met3_1mm

* on-currents: each cell with its output held at the other rail and its input at a rail or at vdd / 2
vhigh high_in 0 {vdd}
vmid mid_in 0 {vdd / 2}
vdc dc 0 {vdd}

vlvt_pull_down lvt_down 0 {vdd}
vlvt_pull_down_mid lvt_down_mid 0 {vdd}
vlvt_pull_up lvt_up 0 0
vlvt_pull_up_mid lvt_up_mid 0 0
xlvt_down high_in lvt_down 0 0 dc dc rep_lvt_x8
xlvt_down_mid mid_in lvt_down_mid 0 0 dc dc rep_lvt_x8
xlvt_up 0 lvt_up 0 0 dc dc rep_lvt_x8
xlvt_up_mid mid_in lvt_up_mid 0 0 dc dc rep_lvt_x8

vhvt_pull_down hvt_down 0 {vdd}
vhvt_pull_down_mid hvt_down_mid 0 {vdd}
vhvt_pull_up hvt_up 0 0
vhvt_pull_up_mid hvt_up_mid 0 0
xhvt_down high_in hvt_down 0 0 dc dc rep_hvt_x8
xhvt_down_mid mid_in hvt_down_mid 0 0 dc dc rep_hvt_x8
xhvt_up 0 hvt_up 0 0 dc dc rep_hvt_x8
xhvt_up_mid mid_in hvt_up_mid 0 0 dc dc rep_hvt_x8

vkit_pull_down kit_down 0 {vdd}
vkit_pull_down_mid kit_down_mid 0 {vdd}
vkit_pull_up kit_up 0 0
vkit_pull_up_mid kit_up_mid 0 0
xkit_down high_in 0 0 dc dc kit_down kit_inv_8_rc
xkit_down_mid mid_in 0 0 dc dc kit_down_mid kit_inv_8_rc
xkit_up 0 0 0 dc dc kit_up kit_inv_8_rc
xkit_up_mid mid_in 0 0 dc dc kit_up_mid kit_inv_8_rc

.control
set num_threads=1

* the middle cell's output rises from t_rise to t_fall and falls from t_fall to t_stop
tran 5p $&t_end
foreach chain lvt hvt kit
  meas tran rise_$chain trig v({$chain}_in) val=$&half fall=1 targ v({$chain}_far) val=$&half rise=1
  meas tran fall_$chain trig v({$chain}_in) val=$&half rise=1 targ v({$chain}_far) val=$&half fall=1
  meas tran in_fall_$chain trig v({$chain}_in) val=$&high fall=1 targ v({$chain}_in) val=$&low fall=1
  meas tran in_rise_$chain trig v({$chain}_in) val=$&low rise=1 targ v({$chain}_in) val=$&high rise=1
  meas tran supply_rise_$chain integ i(v$chain) from=$&t_rise to=$&t_fall
  meas tran input_fall_$chain integ i(v{$chain}_probe_in) from=$&t_rise to=$&t_fall
  meas tran input_rise_$chain integ i(v{$chain}_probe_in) from=$&t_fall to=$&t_stop
  meas tran receiver_rise_$chain integ i(v{$chain}_probe_far) from=$&t_rise to=$&t_fall
  meas tran receiver_fall_$chain integ i(v{$chain}_probe_far) from=$&t_fall to=$&t_stop
  let {$chain}_tplh_ps = 1e12 * rise_$chain
  let {$chain}_tphl_ps = 1e12 * fall_$chain
  let {$chain}_input_fall_ps = 1e12 * in_fall_$chain
  let {$chain}_input_rise_ps = 1e12 * in_rise_$chain
  let {$chain}_switched_ff = -1e15 * supply_rise_$chain / vdd
  let {$chain}_input_fall_ff = -1e15 * input_fall_$chain / vdd
  let {$chain}_input_rise_ff = 1e15 * input_rise_$chain / vdd
  let {$chain}_receiver_rise_ff = 1e15 * receiver_rise_$chain / vdd
  let {$chain}_receiver_fall_ff = -1e15 * receiver_fall_$chain / vdd
  print {$chain}_tplh_ps {$chain}_tphl_ps {$chain}_input_fall_ps {$chain}_input_rise_ps
  print {$chain}_switched_ff {$chain}_input_fall_ff {$chain}_input_rise_ff
  print {$chain}_receiver_rise_ff {$chain}_receiver_fall_ff
end

op
foreach chain lvt hvt kit
  let {$chain}_pull_down_ua = -1e6 * i(v{$chain}_pull_down)
  let {$chain}_pull_down_mid_ua = -1e6 * i(v{$chain}_pull_down_mid)
  let {$chain}_pull_up_ua = 1e6 * i(v{$chain}_pull_up)
  let {$chain}_pull_up_mid_ua = 1e6 * i(v{$chain}_pull_up_mid)
  print {$chain}_pull_down_ua {$chain}_pull_down_mid_ua {$chain}_pull_up_ua {$chain}_pull_up_mid_ua
end
echo "devices done"
.endc
.end
