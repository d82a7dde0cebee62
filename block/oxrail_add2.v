// oxrail Bennett block: a 2-bit adder with carry in, {co, s1, s0} = {a1, a0} + {b1, b0} + ci.
// RTL written by the project; yosys maps it onto the oxrail Liberty (block/synth.tcl).
// Scalar ports, so that every net keeps one plain name from RTL to the extracted SPICE netlist.
module oxrail_add2 (a0, a1, b0, b1, ci, s0, s1, co);
  input a0, a1, b0, b1, ci;
  output s0, s1, co;
  assign {co, s1, s0} = {1'b0, a1, a0} + {1'b0, b1, b0} + {2'b00, ci};
endmodule
