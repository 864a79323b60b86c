Envat sizing, lvt fingers (nfet_01v8_lvt and pfet_01v8_lvt)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* the sweep moves both
.param wn=0.50 wp=1.44

* diffusion areas follow the kit's xschem symbols for one unshared gate
.subckt finger a vgnd vnb vpb vpwr y
xn y a vgnd vnb sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp0 y a vpwr vpb sky130_fd_pr__pfet_01v8_lvt w={wp/2} l=0.35
+ ad={0.145*wp} as={0.145*wp} pd={wp+0.58} ps={wp+0.58} nrd={0.58/wp} nrs={0.58/wp}
xp1 y a vpwr vpb sky130_fd_pr__pfet_01v8_lvt w={wp/2} l=0.35
+ ad={0.145*wp} as={0.145*wp} pd={wp+0.58} ps={wp+0.58} nrd={0.58/wp} nrs={0.58/wp}
.ends

.include cell.sp
.include chain.sp
.include sweep.sp
.end
