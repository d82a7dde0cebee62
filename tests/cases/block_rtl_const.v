// Synthesis gate case (tests/stage_block.tcl): the block's ports, with co tied to 0.
// yosys can only write it as a constant: the oxrail library has no tie cell, so synthesis must fail.
module oxrail_addsub2 (a0, a1, b0, b1, sub, s0, s1, co);
  input a0, a1, b0, b1, sub;
  output s0, s1, co;
  assign s0 = ~(a0 & b0);
  assign s1 = ~(a1 | b1 | sub);
  assign co = 1'b0;
endmodule
