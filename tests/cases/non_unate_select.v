// elasticdelay test case: two MUX2 select pins in a row (tests/test_calc_non_unate.py).
// s reaches u1's S through an inverter (INV_X1; the tests put in a skewed
// inverter by replacing the name), u1's output is u2's select, so a path from s
// crosses two non_unate arcs and either edge may follow each.
module select_path (s, a0, a1, y);
  input s;
  input a0;
  input a1;
  output y;
  wire sn;
  wire m1;
  INV_X1 u0 (.A(s), .Y(sn));
  MUX2_X1 u1 (.A0(a0), .A1(a1), .S(sn), .Y(m1));
  MUX2_X1 u2 (.A0(a1), .A1(a0), .S(m1), .Y(y));
endmodule
