* rhc_inv_1: inverter, drive 1
.subckt rhc_inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends rhc_inv_1
