// BSEL: partial-product select
`timescale 1ns / 1ps
module BSEL (A, AM, X, X2, Z, ZN, NEG, PP);
  input A;
  input AM;
  input X;
  input X2;
  input Z;
  input ZN;
  input NEG;
  output PP;

  assign PP = Z & (((X & A) | (X2 & AM)) ^ NEG);

  // delays in ns at the typical corner, 0.0531329 ns input slew and 3.3953 fF load
  specify
    (A +=> PP) = (0.2495, 0.3639);
    (A -=> PP) = (0.3311, 0.2860);
    (AM +=> PP) = (0.2285, 0.3339);
    (AM -=> PP) = (0.3010, 0.2659);
    (X +=> PP) = (0.2853, 0.3479);
    (X -=> PP) = (0.3152, 0.3181);
    (X2 +=> PP) = (0.3152, 0.3181);
    (X2 -=> PP) = (0.2853, 0.3479);
    (Z +=> PP) = (0.1180, 0.0843);
    (ZN -=> PP) = (0.1180, 0.0843);
    (NEG +=> PP) = (0.1834, 0.1957);
    (NEG -=> PP) = (0.2306, 0.2751);
  endspecify
endmodule
