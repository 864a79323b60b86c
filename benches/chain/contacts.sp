Envat chain, the diffusion contacts and gate poly of rep_hvt_x8 as resistors in each finger of its schematic

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Magic's extraction takes 185 ohm for a licon on n-diffusion and 585 ohm on p-diffusion.
* rep_hvt_x8 has 14 licons on VGND and six on Y in its 0.50 um pull-down strips (one column at
* each end of a strip, three in each source contact between two gates and one in each drain) for
* its ten pull-down gates, and seven in each band column, 42 on VPWR and 35 on Y. Each finger takes
* a tenth of them, so its resistors are ten times the cell's.
* The same extraction puts 115.7 ohm of poly between a pull-down gate and its bar, and 448.3 ohm
* between a band gate and each of the two bars, 224 ohm with the two in parallel.
* Point 0 has no resistor, point 1 the contacts, point 2 the contacts and the gate poly.
.param wn=0.50 wp=2.37 contacts=1 gates=1
.param source_n={contacts*1850/14+1m} drain_n={contacts*1850/6+1m}
.param source_p={contacts*5850/42+1m} drain_p={contacts*5850/35+1m}
.param gate_n={gates*115.7+1m} gate_p={gates*448.3/2+1m}

* diffusion areas follow the kit's xschem symbols for one unshared gate
.subckt finger a vgnd vnb vpb vpwr y
rgn a gn {gate_n}
xn yn gn sn vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
rsn sn vgnd {source_n}
rdn yn y {drain_n}
rgp a gp {gate_p}
xp yp gp sp vpb sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
rsp sp vpwr {source_p}
rdp yp y {drain_p}
.ends

.include ../sizing/cell.sp
.include ../sizing/chain.sp

.control
set num_threads=1
foreach point 0 1 2
  if $point = 0
    alterparam contacts=0
    alterparam gates=0
  end
  if $point = 1
    alterparam contacts=1
    alterparam gates=0
  end
  if $point = 2
    alterparam contacts=1
    alterparam gates=1
  end
  reset
  destroy all
  echo "point $point"
  tran 1p 2.2n
end
echo "contact chain complete"
quit
.endc

.end
