Envat sizing, rep_mix30_x8 (three lvt fingers and seven hvt fingers at the equal-edge widths of each)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wn=0.50 wp_lvt=1.44 wp_hvt=2.37

* diffusion areas follow the kit's xschem symbols for one unshared gate
.subckt finger_lvt a vgnd vnb vpb vpwr y
xn y a vgnd vnb sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp0 y a vpwr vpb sky130_fd_pr__pfet_01v8_lvt w={wp_lvt/2} l=0.35
+ ad={0.145*wp_lvt} as={0.145*wp_lvt} pd={wp_lvt+0.58} ps={wp_lvt+0.58} nrd={0.58/wp_lvt} nrs={0.58/wp_lvt}
xp1 y a vpwr vpb sky130_fd_pr__pfet_01v8_lvt w={wp_lvt/2} l=0.35
+ ad={0.145*wp_lvt} as={0.145*wp_lvt} pd={wp_lvt+0.58} ps={wp_lvt+0.58} nrd={0.58/wp_lvt} nrs={0.58/wp_lvt}
.ends

.subckt finger_hvt a vgnd vnb vpb vpwr y
xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp0 y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w={wp_hvt/2} l=0.15
+ ad={0.145*wp_hvt} as={0.145*wp_hvt} pd={wp_hvt+0.58} ps={wp_hvt+0.58} nrd={0.58/wp_hvt} nrs={0.58/wp_hvt}
xp1 y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w={wp_hvt/2} l=0.15
+ ad={0.145*wp_hvt} as={0.145*wp_hvt} pd={wp_hvt+0.58} ps={wp_hvt+0.58} nrd={0.58/wp_hvt} nrs={0.58/wp_hvt}
.ends

.subckt cell a vgnd vnb vpb vpwr y
x0 a vgnd vnb vpb vpwr y finger_lvt
x1 a vgnd vnb vpb vpwr y finger_lvt
x2 a vgnd vnb vpb vpwr y finger_lvt
x3 a vgnd vnb vpb vpwr y finger_hvt
x4 a vgnd vnb vpb vpwr y finger_hvt
x5 a vgnd vnb vpb vpwr y finger_hvt
x6 a vgnd vnb vpb vpwr y finger_hvt
x7 a vgnd vnb vpb vpwr y finger_hvt
x8 a vgnd vnb vpb vpwr y finger_hvt
x9 a vgnd vnb vpb vpwr y finger_hvt
.ends

.include chain.sp

.control
set num_threads=1
echo "point wn=0.50 wp=0"
tran 1p 2.2n
echo "sizing sweep complete"
quit
.endc

.end
