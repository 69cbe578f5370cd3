# Keep every netlist instance as written. The registers are left free, because the clock tree
# builder reconnects their clock pins to the buffers it inserts.
set_dont_touch [delete_from_list [get_cells *] [all_registers -cells]]
