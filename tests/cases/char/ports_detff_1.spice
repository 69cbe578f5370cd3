* rhc_detff_1: a netlist whose subcircuit has another name, for the characteriser's tests
.subckt rhc_detff_2 D CLK Q VGND VNB VPB VPWR
.ends rhc_detff_2
