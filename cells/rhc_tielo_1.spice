* rhc_tielo_1: constant 0 through an nmos held on by a diode-connected pmos
.subckt rhc_tielo_1 LO VGND VNB VPB VPWR
XMN LO gate VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP gate gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends rhc_tielo_1
