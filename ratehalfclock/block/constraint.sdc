# One clock, and no generated clock on any gate output.
# The block holds no register yet, and OpenROAD's clock tree builder crashes
# (signal 11 in separateMacroRegSinks) on a clock whose tree ends only at
# ports and unloaded gates, so CLK is timed as a virtual clock until the
# shift register's flip-flops arrive.
create_clock -name CLK -period 20.0
set_input_delay 2.0 -clock CLK [all_inputs]
set_output_delay 2.0 -clock CLK [all_outputs]
