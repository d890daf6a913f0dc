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
    (A +=> PP) = (0.4437, 0.3724);
    (A -=> PP) = (0.4308, 0.3530);
    (AM +=> PP) = (0.4107, 0.3407);
    (AM -=> PP) = (0.3992, 0.3192);
    (X +=> PP) = (0.4267, 0.3612);
    (X -=> PP) = (0.4189, 0.3355);
    (X2 +=> PP) = (0.4189, 0.3355);
    (X2 -=> PP) = (0.4267, 0.3612);
    (Z +=> PP) = (0.1746, 0.1218);
    (ZN -=> PP) = (0.1746, 0.1218);
    (NEG +=> PP) = (0.2133, 0.1867);
    (NEG -=> PP) = (0.3666, 0.2393);
  endspecify
endmodule
