* staggered pairs in both input orders and two rep_lvt_x8 stages, each on a supply of its own

* rep_svtdn_x8 then rep_svtup_x8, input 0 then 1
vdnup01 dnup01_vdd 0 {vdd}
vdnup01_a dnup01_a 0 pwl(0 0 50n 0 50.1n {vdd})
xdnup01_1 dnup01_a dnup01_m 0 0 dnup01_vdd dnup01_vdd rep_svtdn_x8
xdnup01_2 dnup01_m dnup01_y 0 0 dnup01_vdd dnup01_vdd rep_svtup_x8

* the same, input 1 then 0
vdnup10 dnup10_vdd 0 {vdd}
vdnup10_a dnup10_a 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xdnup10_1 dnup10_a dnup10_m 0 0 dnup10_vdd dnup10_vdd rep_svtdn_x8
xdnup10_2 dnup10_m dnup10_y 0 0 dnup10_vdd dnup10_vdd rep_svtup_x8

* rep_svtup_x8 then rep_svtdn_x8, input 0 then 1
vupdn01 updn01_vdd 0 {vdd}
vupdn01_a updn01_a 0 pwl(0 0 50n 0 50.1n {vdd})
xupdn01_1 updn01_a updn01_m 0 0 updn01_vdd updn01_vdd rep_svtup_x8
xupdn01_2 updn01_m updn01_y 0 0 updn01_vdd updn01_vdd rep_svtdn_x8

* the same, input 1 then 0
vupdn10 updn10_vdd 0 {vdd}
vupdn10_a updn10_a 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xupdn10_1 updn10_a updn10_m 0 0 updn10_vdd updn10_vdd rep_svtup_x8
xupdn10_2 updn10_m updn10_y 0 0 updn10_vdd updn10_vdd rep_svtdn_x8

* two rep_lvt_x8 stages, input 0 then 1
vlvt lvt_vdd 0 {vdd}
vlvt_a lvt_a 0 pwl(0 0 50n 0 50.1n {vdd})
xlvt_1 lvt_a lvt_m 0 0 lvt_vdd lvt_vdd rep_lvt_x8
xlvt_2 lvt_m lvt_y 0 0 lvt_vdd lvt_vdd rep_lvt_x8

.control
set num_threads=1

* The default gmin of 1e-12 S across every junction adds more than the low state leaks, and the
* trapezoidal default rings on the supply current long after an edge, so gear is used.
option gmin=1e-15 method=gear

* Each state is held 50 ns. The slowest tail after an edge has a time constant of about 70 ps, so the
* current is within 0.1 pA of its end value 2 ns after the edge, and it is also read halfway through.
tran 1n 100n

let dnup01_pa = -1e12 * i(vdnup01)
let dnup10_pa = -1e12 * i(vdnup10)
let updn01_pa = -1e12 * i(vupdn01)
let updn10_pa = -1e12 * i(vupdn10)
let lvt_pa = -1e12 * i(vlvt)

meas tran dnup01_in0_pa find dnup01_pa at=49n
meas tran dnup01_in1_pa find dnup01_pa at=99n
meas tran dnup01_in0_half_pa find dnup01_pa at=25n
meas tran dnup01_in1_half_pa find dnup01_pa at=75n

meas tran dnup10_in1_pa find dnup10_pa at=49n
meas tran dnup10_in0_pa find dnup10_pa at=99n
meas tran dnup10_in1_half_pa find dnup10_pa at=25n
meas tran dnup10_in0_half_pa find dnup10_pa at=75n

meas tran updn01_in0_pa find updn01_pa at=49n
meas tran updn01_in1_pa find updn01_pa at=99n
meas tran updn01_in0_half_pa find updn01_pa at=25n
meas tran updn01_in1_half_pa find updn01_pa at=75n

meas tran updn10_in1_pa find updn10_pa at=49n
meas tran updn10_in0_pa find updn10_pa at=99n
meas tran updn10_in1_half_pa find updn10_pa at=25n
meas tran updn10_in0_half_pa find updn10_pa at=75n

meas tran lvt_in0_pa find lvt_pa at=49n
meas tran lvt_in1_pa find lvt_pa at=99n
meas tran lvt_in0_half_pa find lvt_pa at=25n
meas tran lvt_in1_half_pa find lvt_pa at=75n

.endc
.end
