// alrow__inv_1: Y = !A
module alrow__inv_1 (input wire A, output wire Y);
  not (Y, A);
endmodule
