// elasticdelay test input: a small combinational design for the Yosys/ABC mapping
// test; it needs more than an inverter.
module small_logic (a, b, c, y, z);
  input a, b, c;
  output y, z;
  assign y = ~(a & b) | c;
  assign z = ~(a | c);
endmodule
