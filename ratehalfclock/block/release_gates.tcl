# clock gates kept through the floorplan (keep_gates.tcl)
if {![info exists ::env(RHC_CLOCK_GATES)]} {
  error "RHC_CLOCK_GATES is not set: the block's config.mk names the clock gate cells"
}
foreach master $::env(RHC_CLOCK_GATES) {
  unset_dont_touch [get_cells -quiet -filter "ref_name == $master" *]
}
