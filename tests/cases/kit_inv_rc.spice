* sky130_fd_sc_hd__inv_8, extracted by Magic
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
X0 VPWR__label11xt1 A__label0xt12 Y__label6xt2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X1 Y__label6xt12 A__label0xt3 VGND__label10xt5 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Rw0 A A__label0xt12 12.5
Rw1 A A__label0xt3 14.1
Rw2 Y Y__label6xt2 3.2
Rw3 Y Y__label6xt12 2.9
Rw4 VPWR VPWR__label11xt1 0.8
Rw5 VGND VGND__label10xt5 0.7
Cw0 A VGND 1.2e-15
Cw1 Y VPWR 0.9e-15
.ends sky130_fd_sc_hd__inv_8
