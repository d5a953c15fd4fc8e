// elasticdelay test input: a design with a wire driven twice.  Yosys 0.69 only warns
// ("Warning: multiple conflicting drivers for ...") and maps one of the drivers, so
// yosys_map must fail on the warning.
module wire_driven_twice (a, b, c, y);
  input a, b, c;
  output y;
  wire n;
  assign n = ~(a & b);
  assign n = ~(a | c);
  assign y = ~n;
endmodule
