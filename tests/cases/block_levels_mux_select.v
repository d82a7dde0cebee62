// Levels gate case (tests/stage_block.tcl): a TG multiplexer whose select S_N (x2, level 1) comes
// from the level of its data A0 (x1, level 1), not strictly below it: ox_blk_levels must fail,
// naming the instance, the select and the data. (block_levels.v has the case just inside:
// selects from levels 0 and 1, data from levels 2 and 3.)
module lvm (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1;
  wire n2;
  wire n3;
  oxrail__nand2_1 x1 (.A(a), .B(b), .Y(n1));
  oxrail__inv_1 x2 (.A(c), .Y(n2));
  oxrail__nor2_1 x3 (.A(n1), .B(b), .Y(n3));
  oxrail__mux2_1 m1 (.A0(n1), .A1(n3), .S(c), .S_N(n2), .Y(y));
endmodule
