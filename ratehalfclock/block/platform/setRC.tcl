# per-layer parasitics of the kit's sky130hd platform, where they lie
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
