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

  specify
    // written by alrow char from alrow__tt_025C_0v50.lib at CK slew 15 ns and load 4 fF, and for setup and hold at D slew 15 ns and CK slew 15 ns
    // a negative limit stands as in the Liberty; without negative timing checks a simulator takes it as 0
    (posedge CK => (Q +: D)) = (134.603, 196.233);
    $setuphold(posedge CK, posedge D, 216.163, 4.599);
    $setuphold(posedge CK, negedge D, 273.071, -94.131);
    $width(posedge CK, 58.697);
    $width(negedge CK, 224.269);
  endspecify

endmodule

`default_nettype wire
