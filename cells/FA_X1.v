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
    (A +=> SUM) = (0.1727, 0.2681);
    (A -=> SUM) = (0.3053, 0.2466);
    (B +=> SUM) = (0.1724, 0.2403);
    (B -=> SUM) = (0.3092, 0.2645);
    (CIN +=> SUM) = (0.1730, 0.2656);
    (CIN -=> SUM) = (0.2875, 0.2544);
    (A +=> COUT) = (0.1530, 0.2082);
    (B +=> COUT) = (0.1517, 0.2162);
    (CIN +=> COUT) = (0.1423, 0.1843);
  endspecify
endmodule
