// elasticdelay: a small combinational design for the Yosys mapping check, mappable
// onto a library holding an inverter.
module inv_bank (a, y);
  input [3:0] a;
  output [3:0] y;
  assign y = ~a;
endmodule
