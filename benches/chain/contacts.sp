Envat chain, the diffusion contacts of rep_hvt_x8 as resistors in each finger of its schematic

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Magic's extraction takes 185 ohm for a licon on n-diffusion and 585 ohm on p-diffusion.
* rep_hvt_x8 has one licon a contact in its 0.50 um pull-down strips, six on VGND and six on Y
* for its ten pull-down gates, and seven in each band column, 42 on VPWR and 35 on Y. Each
* finger takes a tenth of them, so its resistors are ten times the cell's.
.param wn=0.50 wp=2.37 on=1
.param source_n={on*1850/6+1m} drain_n={on*1850/6+1m} source_p={on*5850/42+1m} drain_p={on*5850/35+1m}

* diffusion areas follow the kit's xschem symbols for one unshared gate
.subckt finger a vgnd vnb vpb vpwr y
xn yn a sn vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
rsn sn vgnd {source_n}
rdn yn y {drain_n}
xp yp a sp vpb sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
rsp sp vpwr {source_p}
rdp yp y {drain_p}
.ends

.include ../sizing/cell.sp
.include ../sizing/chain.sp

.control
set num_threads=1
foreach point 0 1
  alterparam on=$point
  reset
  destroy all
  echo "point on=$point"
  tran 1p 2.2n
end
echo "contact chain complete"
quit
.endc

.end
