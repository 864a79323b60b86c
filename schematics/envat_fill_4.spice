* envat_fill_4: filler of 4 sites, rails and wells only
.subckt envat_fill_4 VGND VNB VPB VPWR
.ends
