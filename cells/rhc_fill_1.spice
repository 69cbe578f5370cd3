* rhc_fill_1: filler, 1 site
.subckt rhc_fill_1 VGND VNB VPB VPWR
.ends rhc_fill_1
