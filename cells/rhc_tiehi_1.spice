* rhc_tiehi_1: constant 1 through a pmos held on by a diode-connected nmos
.subckt rhc_tiehi_1 HI VGND VNB VPB VPWR
XMN gate gate VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP HI gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends rhc_tiehi_1
