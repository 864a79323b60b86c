* rep_case: finger 2's pull-up 0.05 um narrower than the plan
.subckt rep_case A Y VGND VNB VPB VPWR
* finger 0
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35
* finger 1
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.37 l=0.15
* finger 2
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.91 l=0.35
.ends
