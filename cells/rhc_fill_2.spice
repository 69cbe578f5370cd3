* rhc_fill_2: filler, 2 sites
.subckt rhc_fill_2 VGND VNB VPB VPWR
.ends rhc_fill_2
