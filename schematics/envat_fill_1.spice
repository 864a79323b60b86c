* envat_fill_1: filler of 1 site, rails and wells only
.subckt envat_fill_1 VGND VNB VPB VPWR
.ends
