* envat_tie: HI and LO held by two devices whose gates take the other output
.subckt envat_tie HI LO VGND VNB VPB VPWR
XN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
