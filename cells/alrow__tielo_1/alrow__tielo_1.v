// alrow__tielo_1: LO = 0
`timescale 1ns / 1ps
`default_nettype none

module alrow__tielo_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    output wire LO
);

  assign LO = 1'b0;

endmodule

`default_nettype wire
