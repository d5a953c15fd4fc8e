// elasticdelay: a ring of five INV_X1 opened into a chain, for OpenSTA arrivals.
module chain5 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;
  INV_X1 X1 (.A(in), .Y(n1));
  INV_X1 X2 (.A(n1), .Y(n2));
  INV_X1 X3 (.A(n2), .Y(n3));
  INV_X1 X4 (.A(n3), .Y(n4));
  INV_X1 X5 (.A(n4), .Y(out));
endmodule
