// elasticdelay test input: outputs that Yosys writes as `assign` in the mapped
// netlist: z and w are one function (one net, two output ports), y is the input a.
module shared_outputs (a, b, c, y, z, w, v);
  input a, b, c;
  output y, z, w, v;
  assign y = a;
  assign z = ~((a & b) | c);
  assign w = ~((a & b) | c);
  assign v = ~(a | c);
endmodule
