// alrow__inv_1: Y = !A
`timescale 1ns / 1ps
`default_nettype none

module alrow__inv_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    output wire Y
);

  not (Y, A);

  specify
    // written by alrow char from alrow__tt_025C_0v50.lib at input slew 50 ns and load 4 fF
    (A => Y) = (63.979, 41.400);
  endspecify

endmodule

`default_nettype wire
