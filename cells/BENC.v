// BENC: radix-4 Booth encoder
module BENC (B2, B1, B0, NEG, X, X2, Z, ZN);
  input B2, B1, B0;
  output NEG, X, X2, Z, ZN;

  assign NEG = B2;
  assign X = B1 ^ B0;
  assign X2 = (B2 ^ B1) & ~(B1 ^ B0);
  assign Z = X | X2;
  assign ZN = ~Z;
endmodule
