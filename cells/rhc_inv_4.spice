* rhc_inv_4: inverter, drive 4 (four fingers)
.subckt rhc_inv_4 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=4
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=4
.ends rhc_inv_4
