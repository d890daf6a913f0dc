// INV_T: inverter
module INV_T (A, Y);
  input A;
  output Y;

  assign Y = !A;

  specify
    (A -=> Y) = (1.0, 1.0);
  endspecify
endmodule
