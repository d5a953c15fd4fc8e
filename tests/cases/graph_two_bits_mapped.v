/* elasticdelay test input: a netlist in the form Yosys's `write_verilog -noattr
   -noexpr` writes (ports as vectors, one declaration a line, instances with named
   connections, an assign joining two output ports), for the mapped-netlist parser
   and the timing graph.  Written for the tests, not produced by a tool. */

module two_bits(a, b, s, t, u);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output [1:0] s;
  wire [1:0] s;
  output t;
  wire t;
  output u;
  wire u;
  wire _0_;
  wire _1_;
  // a comment line
  INV_X1 _2_ (
    .A(a[0]),
    .Y(_0_)
  );
  NAND2_X1 _3_ (
    .A(_0_),
    .B(b),
    .Y(_1_)
  );
  NOR2_X1 _4_ (
    .A(_1_),
    .B(a[1]),
    .Y(s[0])
  );
  AOI21_X1 _5_ (
    .A1(a[0]),
    .A2(_1_),
    .B1(a[1]),
    .Y(s[1])
  );
  assign t = s[1];
  assign u = b;
endmodule
