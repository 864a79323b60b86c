* envat_fill_2: filler of 2 sites, rails and wells only
.subckt envat_fill_2 VGND VNB VPB VPWR
.ends
