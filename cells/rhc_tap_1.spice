* rhc_tap_1: well and substrate tap, also the row endcap
.subckt rhc_tap_1 VGND VPWR
.ends rhc_tap_1
