// alrow__nand2_1: Y = !(A & B)
module alrow__nand2_1 (input wire A, input wire B, output wire Y);
  nand (Y, A, B);
endmodule
