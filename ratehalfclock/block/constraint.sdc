# CLK on its port at 50 MHz, the rate at which the dual-edge registers carry 100 Mbit/s.
# No generated clock goes on a gate output: the tree builder stops on one.
create_clock -name CLK -period 20.0 [get_ports CLK]
set_input_delay 2.0 -clock CLK [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 2.0 -clock CLK [all_outputs]
