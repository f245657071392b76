// alrow__nand2_1: Y = !(A & B)
`timescale 1ns / 1ps
`default_nettype none

module alrow__nand2_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    input  wire B,
    output wire Y
);

  nand (Y, A, B);

  specify
    // written by alrow char from alrow__tt_025C_0v50.lib at input slew 50 ns and load 4 fF
    (A => Y) = (67.080, 47.674);
    (B => Y) = (71.840, 50.105);
  endspecify

endmodule

`default_nettype wire
