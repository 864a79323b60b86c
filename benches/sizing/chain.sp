* included by the sizing decks, each of which defines the subcircuit cell

.param vdd=1.8
.temp 25

* supply and input ramp
vvdd vpwr 0 {vdd}
vvgnd vgnd 0 0
vin a 0 pwl(0 0 100p 0 162.5p {vdd} 1.1n {vdd} 1.1625n 0)

* 1 mm of minimum-width met3, 156.7 ohm and 85.7 fF in ten pi sections
.subckt hop near far
r1 near w1 15.67
r2 w1 w2 15.67
r3 w2 w3 15.67
r4 w3 w4 15.67
r5 w4 w5 15.67
r6 w5 w6 15.67
r7 w6 w7 15.67
r8 w7 w8 15.67
r9 w8 w9 15.67
r10 w9 far 15.67
c0 near 0 4.285f
c1 w1 0 8.57f
c2 w2 0 8.57f
c3 w3 0 8.57f
c4 w4 0 8.57f
c5 w5 0 8.57f
c6 w6 0 8.57f
c7 w7 0 8.57f
c8 w8 0 8.57f
c9 w9 0 8.57f
c10 far 0 4.285f
.ends

* driver, cell under test, receiver
xdrv a vgnd vgnd vpwr vpwr drv_out cell
xhop_drv drv_out dut_in hop
xdut dut_in vgnd vgnd vpwr vpwr dut_out cell
xhop_dut dut_out dut_far hop
xrcv dut_far vgnd vgnd vpwr vpwr rcv_out cell
xhop_rcv rcv_out rcv_far hop

* the ramp rises first, so the first edge at dut_far rises
.meas tran tplh trig v(dut_in) val={vdd/2} fall=1 targ v(dut_far) val={vdd/2} rise=1
.meas tran tphl trig v(dut_in) val={vdd/2} rise=1 targ v(dut_far) val={vdd/2} fall=1
.meas tran tf_in trig v(dut_in) val={0.9*vdd} fall=1 targ v(dut_in) val={0.1*vdd} fall=1
.meas tran tr_in trig v(dut_in) val={0.1*vdd} rise=1 targ v(dut_in) val={0.9*vdd} rise=1
