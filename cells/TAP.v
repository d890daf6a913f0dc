// TAP: well and substrate ties
module TAP ();
endmodule
