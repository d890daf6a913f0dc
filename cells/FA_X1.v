// FA_X1: full adder
`timescale 1ns / 1ps
module FA_X1 (A, B, CIN, SUM, COUT);
  input A;
  input B;
  input CIN;
  output SUM;
  output COUT;

  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (CIN & (A | B));

  // delays in ns at the typical corner, 0.0531329 ns input slew and 3.3953 fF load
  specify
    (A +=> SUM) = (0.1563, 0.2523);
    (A -=> SUM) = (0.2881, 0.2319);
    (B +=> SUM) = (0.1583, 0.2177);
    (B -=> SUM) = (0.3117, 0.2476);
    (CIN +=> SUM) = (0.1590, 0.2463);
    (CIN -=> SUM) = (0.2784, 0.2380);
    (A +=> COUT) = (0.1501, 0.2002);
    (B +=> COUT) = (0.1477, 0.2129);
    (CIN +=> COUT) = (0.1388, 0.1798);
  endspecify
endmodule
