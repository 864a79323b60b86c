* hop of sky130_fd_sc_hd__inv_16 on 1 mm of met3, extracted with resistance and as signoff supplies it

.include ../../benches/wire_met3_1mm.sp

* one ramp drives both chains, and vhold sets the input level of the leakage operating points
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
vkit_drive kit_drive 0 {vdd}
vkit kit 0 {vdd}
xkit_drive in 0 0 kit_drive kit_drive kit_drive_out kit_inv_16_rc
xkit_wire_drive kit_drive_out kit_in wire_met3_1mm
xkit kit_in 0 0 kit kit kit_out kit_inv_16_rc
xkit_wire kit_out kit_far wire_met3_1mm
xkit_receive kit_far 0 0 kit_drive kit_drive kit_receive_out kit_inv_16_rc
xkit_wire_receive kit_receive_out kit_end wire_met3_1mm

vkit_c_drive kit_c_drive 0 {vdd}
vkit_c kit_c 0 {vdd}
xkit_c_drive in 0 0 kit_c_drive kit_c_drive kit_c_drive_out sky130_fd_sc_hd__inv_16
xkit_c_wire_drive kit_c_drive_out kit_c_in wire_met3_1mm
xkit_c kit_c_in 0 0 kit_c kit_c kit_c_out sky130_fd_sc_hd__inv_16
xkit_c_wire kit_c_out kit_c_far wire_met3_1mm
xkit_c_receive kit_c_far 0 0 kit_c_drive kit_c_drive kit_c_receive_out sky130_fd_sc_hd__inv_16
xkit_c_wire_receive kit_c_receive_out kit_c_end wire_met3_1mm

.control
set num_threads=1

* delays, and the charge from each middle cell's supply over each output edge
tran 5p $&t_end
foreach chain kit kit_c
  meas tran rise_$chain trig v({$chain}_in) val=$&half fall=1 targ v({$chain}_far) val=$&half rise=1
  meas tran fall_$chain trig v({$chain}_in) val=$&half rise=1 targ v({$chain}_far) val=$&half fall=1
  meas tran charge_rise_$chain integ i(v$chain) from=$&t_rise to=$&t_fall
  meas tran charge_fall_$chain integ i(v$chain) from=$&t_fall to=$&t_stop
  let {$chain}_tplh_ps = 1e12 * rise_$chain
  let {$chain}_tphl_ps = 1e12 * fall_$chain
  let {$chain}_energy_rise_fj = -1e15 * vdd * charge_rise_$chain
  let {$chain}_energy_fall_fj = -1e15 * vdd * charge_fall_$chain
  print {$chain}_tplh_ps {$chain}_tphl_ps {$chain}_energy_rise_fj {$chain}_energy_fall_fj
end

* settled leakage of each input state at gmin 1e-15 S, as in the hop decks
option gmin=1e-15
foreach state 1 0
  op
  foreach chain kit kit_c
    let {$chain}_leak_in{$state}_nw = -1e9 * vdd * i(v$chain)
  end
  print kit_leak_in{$state}_nw kit_c_leak_in{$state}_nw
  alter vhold dc = $&vdd
end
echo "hop done"
.endc
.end
