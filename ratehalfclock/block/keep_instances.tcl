# keep every netlist instance as written
set_dont_touch [get_cells *]
