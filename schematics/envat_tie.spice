* envat_tie: a diode-connected nfet holds the pull-up's gate low, and HI holds the pull-down's gate
.subckt envat_tie HI LO VGND VNB VPB VPWR
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 DIODE DIODE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI DIODE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
