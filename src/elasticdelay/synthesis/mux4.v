// elasticdelay: a 4-bit 4:1 multiplexer (sel picks d0, d1, d2 or d3 -> y) for the
// mapped-path check of the calculator against OpenSTA through MUX2 select pins.
// Mapped by yosys_map onto a library holding MUX2_X1 it is a tree of MUX2 per bit,
// sel[0] and sel[1] each driving the S pins of one level, so a path from either
// select input crosses a non_unate S->Y arc (tests/test_synthesis_mux.py).
module mux4 (d0, d1, d2, d3, sel, y);
  input [3:0] d0;
  input [3:0] d1;
  input [3:0] d2;
  input [3:0] d3;
  input [1:0] sel;
  output [3:0] y;
  assign y = sel[1] ? (sel[0] ? d3 : d2) : (sel[0] ? d1 : d0);
endmodule
