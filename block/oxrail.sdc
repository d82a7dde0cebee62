# oxrail block (block/oxrail_addsub2.v): full-rail timing constraints of the routed block, written directly (not generated from the spec).
# Read by block/block_lib.tcl (ox_blk_sta) in OpenSTA with the corner's Liberty and SPEF;
# tests/stage_spec.tcl compares every value with ../shared/spec/signoff.tcl.
# Units are the Liberty's: ns and pF.

# The block has no clock port (its power clocks PC_k/NC_k are supplies, not in the timing netlist):
# the clock is virtual (no source pin), and it times every input -> output path from an external
# launch to an external capture, with the clocks held at full rails as in the Liberty.
create_clock -name clk -period 10.0

set_input_delay 0.5 -clock clk [all_inputs]
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# On-chip variation: early paths 5 % faster, late paths 5 % slower, in every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Design rules on every pin and net of the block: the library's limits. A cell's pin may carry its
# own, tighter limit in the Liberty (never a looser one); OpenSTA checks each pin against the tighter.
set_max_transition 1.5 [current_design]
set_max_capacitance 0.05 [current_design]
set_max_fanout 8 [current_design]
