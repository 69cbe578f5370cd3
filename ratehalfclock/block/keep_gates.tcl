# The floorplan's dead-logic removal does not follow a clock pin back to a clock gate's output,
# so it drops every gate, then its enable register and the clock driver. The gates are kept
# through the floorplan and released after it (release_gates.tcl), because the clock tree builder
# must reconnect their clock pins.
if {![info exists ::env(RHC_CLOCK_GATES)]} {
  error "RHC_CLOCK_GATES is not set: the block's config.mk names the clock gate cells"
}
foreach master $::env(RHC_CLOCK_GATES) {
  set_dont_touch [get_cells -quiet -filter "ref_name == $master" *]
}
