// oxrail Bennett block: a 2-bit adder/subtractor.
//   sub = 0: {co, s1, s0} = {a1, a0} + {b1, b0}          (co the carry out)
//   sub = 1: {co, s1, s0} = {a1, a0} - {b1, b0}          ({s1, s0} the difference mod 4, co the borrow: a < b)
// Subtraction is a + (b ^ sub) + sub, two's complement (thesis chapter 5): each b bit passes a conditional
// inverter oxrail__cinv_1 (Y = A ^ C, two levels, double height) with C = sub; the carry out of a + ~b + 1 is
// the inverted borrow, so co is the TG multiplexer oxrail__mux2_1 (level 0) choosing the carry (sub = 0) or
// its complement (sub = 1), with S = sub from the input and S_N from an inverter of it.
// The two cells are instantiated here; yosys maps the rest onto inv/nand2/nor2 (block/synth.tcl: abc may use no
// other cell). block/oxrail_addsub2_model.v is the behavioural model every vector is checked against.
// Scalar ports, so that every net keeps one plain name from RTL to the extracted SPICE netlist.
module oxrail_addsub2 (a0, a1, b0, b1, sub, s0, s1, co);
  input a0, a1, b0, b1, sub;
  output s0, s1, co;
  wire bx0, bx1, c2, c2_n, sub_n;

  // b ^ sub: the second operand, inverted for a subtraction
  oxrail__cinv_1 xb0 (.A(b0), .C(sub), .Y(bx0));
  oxrail__cinv_1 xb1 (.A(b1), .C(sub), .Y(bx1));

  // a + (b ^ sub) + sub
  assign {c2, s1, s0} = {1'b0, a1, a0} + {1'b0, bx1, bx0} + {2'b00, sub};

  // carry (add) or borrow (subtract)
  assign c2_n = ~c2;
  assign sub_n = ~sub;
  oxrail__mux2_1 xco (.A0(c2), .A1(c2_n), .S(sub), .S_N(sub_n), .Y(co));
endmodule
