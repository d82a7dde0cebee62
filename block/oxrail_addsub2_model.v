// Behavioural model of the block block/oxrail_addsub2.v, written independently of its structure:
// a 2-bit add (sub = 0, co the carry) or subtract (sub = 1, co the borrow) as one 3-bit result.
// Module <top>_model: block/block_lib.tcl (ox_blk_sim) checks the RTL and the mapped netlist against it
// on every input vector, and block/bennett.tcl takes each vector's expected outputs from it.
module oxrail_addsub2_model (a0, a1, b0, b1, sub, s0, s1, co);
  input a0, a1, b0, b1, sub;
  output s0, s1, co;
  assign {co, s1, s0} = sub ? {1'b0, a1, a0} - {1'b0, b1, b0} : {1'b0, a1, a0} + {1'b0, b1, b0};
endmodule
