// INV_T and BUF_T
module INV_T (A, Y);
  input A;
  output Y;
  assign Y = !A;
endmodule

module BUF_T (A, X);
  input A;
  output X;
  assign X = A;
endmodule
