* rhc_detff_1: an extracted netlist cut short inside its .subckt line, for the characteriser's tests
.subckt rhc_detff_1 D CLK Q VG
