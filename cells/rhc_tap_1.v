// rhc_tap_1: well and substrate tap, also the row endcap; no logic
`timescale 1ns / 1ps
`celldefine
module rhc_tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
