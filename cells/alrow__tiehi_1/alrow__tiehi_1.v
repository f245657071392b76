// alrow__tiehi_1: HI = 1
`timescale 1ns / 1ps
`default_nettype none

module alrow__tiehi_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    output wire HI
);

  assign HI = 1'b1;

endmodule

`default_nettype wire
