// Levels case (tests/stage_block.tcl): a netlist whose levels are known by hand.
// x1 and x2 read inputs only (level 1); x3 reads x1 (2); x4 reads x3 and input c (3);
// x5 reads x1 and x4 (4: a driver two levels down does not lower it); x6 reads x2 (2).
module lv (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  oxrail__nand2_1 x1 (.A(a), .B(b), .Y(n1));
  oxrail__inv_1 x2 (.A(c), .Y(n2));
  oxrail__inv_1 x3 (.A(n1), .Y(n3));
  oxrail__nor2_1 x4 (.A(n3), .B(c), .Y(n4));
  oxrail__nand2_1 x5 (.A(n1), .B(n4), .Y(y));
  oxrail__inv_1 x6 (.A(n2), .Y(z));
endmodule
