// alrow__dfxtp_1: D flip-flop, Q takes D on the rising edge of CK
`timescale 1ns / 1ps
`default_nettype none

module alrow__dfxtp_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire CK,
    input  wire D,
    output reg  Q
);

  always @(posedge CK) Q <= D;

endmodule

`default_nettype wire
