// FA_X1: full adder
module FA_X1 (A, B, CIN, SUM, COUT);
  input A;
  input B;
  input CIN;
  output SUM;
  output COUT;

  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (CIN & (A | B));
endmodule
