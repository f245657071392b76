// alrow__dfxtp_1: D flip-flop, Q takes D on the rising edge of CK
module alrow__dfxtp_1 (input wire CK, input wire D, output reg Q);
  always @(posedge CK) Q <= D;
endmodule
