* rep_lvt_x8: inverting repeater, ten fingers of one nfet_01v8_lvt gate and a 1.48 um pfet_01v8_lvt pull-up
.subckt rep_lvt_x8 A Y VGND VNB VPB VPWR
* finger 0
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 1
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 2
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 3
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 4
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 5
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 6
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 7
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 8
XN8 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
* finger 9
XN9 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP9 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
.ends
