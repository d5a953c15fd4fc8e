// elasticdelay: a 4-bit ripple-carry adder (a + b + cin -> sum, cout) for the
// mapped-path check of the calculator against OpenSTA.  Its XORs and carries need
// more than an inverter, and its carry ripples through every bit, so the longest
// path crosses many gates; mapped by yosys_map onto INV, NAND2, NOR2 and AOI21 it
// uses several cell kinds (tests/test_synthesis.py).
module rca4 (a, b, cin, sum, cout);
  input [3:0] a;
  input [3:0] b;
  input cin;
  output [3:0] sum;
  output cout;
  wire [4:0] c;
  assign c[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      assign sum[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
    end
  endgenerate
  assign cout = c[4];
endmodule
