// Levels case (tests/stage_block.tcl): a netlist whose levels are worked out below, independently of ox_blk_levels.
// x1 and x2 read inputs only (level 1); x3 reads x1 (2); x4 reads x3 and input c (3);
// x5 reads x1 and x4 (4: a driver two levels down does not lower it); x6 reads x2 (2).
// Conditional inverters (two rows, the lower one R0: rows 1, 3, 5 ... are R0):
//   c1 reads inputs a and c: rows 1-2, level 2;
//   c2 reads x1 (level 1): row 2 is MX, pushed up to rows 3-4, level 4;
//   c3 reads x3 and x6 (level 2): rows 3-4, level 4.
// TG multiplexers (level 0: the level of their data, selects from strictly lower levels):
//   m1 data x4 (3) and c1 (2), selects c (input, 0) and x2 (1): level 3;
//   m2 data m1 (3) and x4 (3), the same selects: level 3 (a mux after a mux stays in its row);
//   x7 reads m1: level 4.
module lv (a, b, c, y, z, w, v, u, t);
  input a;
  input b;
  input c;
  output y;
  output z;
  output w;
  output v;
  output u;
  output t;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire k1;
  wire q1;
  oxrail__nand2_1 x1 (.A(a), .B(b), .Y(n1));
  oxrail__inv_1 x2 (.A(c), .Y(n2));
  oxrail__inv_1 x3 (.A(n1), .Y(n3));
  oxrail__nor2_1 x4 (.A(n3), .B(c), .Y(n4));
  oxrail__nand2_1 x5 (.A(n1), .B(n4), .Y(y));
  oxrail__inv_1 x6 (.A(n2), .Y(z));
  oxrail__cinv_1 c1 (.A(a), .C(c), .Y(k1));
  oxrail__cinv_1 c2 (.A(n1), .C(c), .Y(w));
  oxrail__cinv_1 c3 (.A(n3), .C(z), .Y(v));
  oxrail__mux2_1 m1 (.A0(n4), .A1(k1), .S(c), .S_N(n2), .Y(q1));
  oxrail__mux2_1 m2 (.A0(q1), .A1(n4), .S(c), .S_N(n2), .Y(t));
  oxrail__inv_1 x7 (.A(q1), .Y(u));
endmodule
