"""The proof block: its netlist for the flow, and the check that the routed block holds every row cell."""
