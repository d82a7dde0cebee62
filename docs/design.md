# oxrail: design conventions

The template every cell is drawn on, the views and how their figures are measured, the sign-off
values, the block and the reports. The [README](../README.md) gives the short overview; the tests
that hold these conventions are in [tests.md](tests.md), the student's side in [labs.md](labs.md).

- [The template](#the-template-techtemplatetcl)
- [Views](#views-views)
- [Sign-off values](#sign-off-values)
- [The device models](#the-device-models-buildmodels)
- [How the Liberty figures are measured](#how-the-liberty-figures-are-measured-charcharlibtcl)
- [The Bennett energy bench](#the-bennett-energy-bench)
- [Regenerated views](#regenerated-views)
- [The block](#the-block-block)
- [Reports](#reports-reports)
- [Pictures](#pictures-buildpictures)

## The template (tech/template.tcl)

All the template's numbers live in one Tcl file, `tech/template.tcl`. The layout procs, the LEF
writer, the block script and the checks all read it:
- **Height and site:** 6.12 um (18 tracks of 0.34 um). SITE `oxrail_site` is 0.46 x 6.12 and
  is defined in `tech/oxrail_site.lef`.
- **Bias rails:** VDD on the top edge and VSS on the bottom edge, each a met1 rail 0.48 um
  wide, centred on the cell edge.
- **Power clocks:** PC on a met2 stripe in the upper (pfet) half and NC on one in the lower
  (nfet) half. Each stripe is 0.48 um wide and spans the cell's full width, so abutting cells
  make one stripe.
- **Signal pins:** on li1, each covering a point of the 0.46 x 0.34 pin grid.
- **Wells:** the n-well is VDD and the p-well/substrate is VSS. Well ties are in the separate
  tap cell.
- **Double height:** a cell of two logic levels (its schematic has the two phase pairs PC1 NC1 and
  PC2 NC2) is two rows high, 12.24 um, on SITE `oxrail_site_dbl` (0.46 x 12.24, also in
  `tech/oxrail_site.lef`). Its lower row is the single template with PC1/NC1 (level 1): VSS on the
  bottom edge, NC1 at 0.85, PC1 at 5.27, VDD on the middle line 6.12; its upper row is the lower
  row's mirror image with PC2/NC2 (level 2): PC2 at 6.97, NC2 at 11.39, VSS on the top edge. Both
  VSS rails are one port. One n-well runs from 3.40 to 8.84 around the middle rail, past both side
  edges by 0.19; p-well below and above it. The macro's SYMMETRY is Y only: placed MX it would put
  level 1 in the upper row. In Magic `ox_begin NAME SITES 2` draws this form; `ox_template_ports`
  labels PC1 NC1 PC2 NC2 VDD VSS. Every number is in `tech/template.tcl` (`ox(form,1)`,
  `ox(form,2)`), read by the layout procs, the LEF writer and the checks.
- **Implants:** each transistor row's NSDM or PSDM spans the cell's full width (a mask hint,
  `ox_row_implant` in scripts/magic_cell.tcl), so abutting cells' implants meet at the shared edge
  instead of facing each other across a gap below the 0.38 um implant spacing. With it, diffusion
  may come to 0.135 um of a side edge (0.27 um to the neighbour's), as the 3-site NAND2's does.

The single-height form's stripes lie where the double form's lower row has them: NC at 0.85, PC
at 5.27.

## Views (views/)

| view | made by | what it is |
|---|---|---|
| `views/oxrail.lef` | Magic `lef write -pinonly` per cell (scripts/write_lef.tcl) | abstract of every cell: PC/NC USE POWER/GROUND on met2, VDD/VSS on met1 |
| `tech/oxrail_site.lef` | scripts/write_lef.tcl, from the template | the SITEs: `oxrail_site` (0.46 x 6.12) and `oxrail_site_dbl` (0.46 x 12.24, double-height cells) |
| `views/oxrail__tt_025C_1v80.lib`, `views/oxrail__ss_100C_1v60.lib`, `views/oxrail__ff_n40C_1v95.lib` | char/characterize.tcl: ngspice on the R+C extracted netlists, one file per corner of tech/signoff.tcl | NLDM delay and transition tables, input capacitance, leakage and internal power. Clocks are held at full rails; PC/NC (PC1/NC1, PC2/NC2 for a two-level cell) are primary power/ground pg_pins, VDD/VSS are nwell/pwell; inputs relate to level 1's pair, Y to the last level's; one timing arc per arc state of an input (conditional where it has several, below); one internal_power per arc and power clock, naming its related_pg_pin; leakage `when` over the valid vectors only; each pin's own limits (below) |
| `views/oxrail.v` | char/write_verilog.tcl | functional model with `USE_POWER_PINS` ports; its specify delays are generated from the tt Liberty, one path per timing arc (a conditional arc: `if (<its sdf_cond>) (P => Y) = ...`) |

## Sign-off values

The project's own sign-off values are written directly in two files (not generated), and stage spec compares
every value with the sign-off spec `../shared/spec/signoff.tcl` (never generated from it):
- `tech/signoff.tcl`: the corners (tt 25 C 1.80 V with RC corner nom, ss 100 C 1.60 V with max,
  ff -40 C 1.95 V with min), the Liberty limits (max_transition 1.5 ns, max_capacitance 0.05 pF,
  max_fanout 8: the library's defaults, and the ceiling of each pin's own limit, which may be
  tighter where a cell cannot meet them, never looser), the characterisation conventions and the
  Bennett bench (rest at VDD/2, swing 95 %, ramps 1 to 1000 ns, energy falling through 300 ns,
  gmin 1e-18);
- `block/oxrail.sdc`: the block's full-rail constraints: a virtual clock clk of 10 ns, input and
  output delays, input transition, output load, derates (early 0.95, late 1.05) and the design limits.
  OpenSTA times the routed block with it.

## The device models (build/models/)

- Every deck (char/, stage sim, the labs' check.tcl, block/bennett.tcl, the bench) loads the model
  include `build/models/sky130_<section>.spice` of its corner's section (tt, ss, ff; tech/signoff.tcl),
  not the kit's combined library `libs.tech/combined/sky130.lib.spice`, which loads every device of the
  process (bipolars, diodes, resistors, capacitors, SONOS, RF and the 3.3 to 20 V FETs) in each run.
- scripts/spice_models.tcl (`ox_spice_models_include`) makes it from the kit's own files at build time;
  it is never committed. It holds the section's `.param` lines, the parameter files the section includes
  (continuous/parameters_fet_<corner>, _res_nom, _cap_nom), the options and parameters of
  continuous/models_global.spice, and from continuous/models_fet.spice the `.subckt ... .ends` blocks of
  every nfet_01v8* and pfet_01v8* the kit defines there: nfet_01v8, nfet_01v8_lvt, nfet_01v8_esd,
  pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt (a student's plain pfet_01v8 included). Read from the kit: in
  each of the three sections no other file defines these names, no top-level parameter is defined twice,
  and the only options besides models_global's are the same scale options in corners/all.spice.
- Its first lines name the files it was made from, with their sizes and times: when one differs (a
  changed kit file, another kit, a changed script) or the include is missing, it is made again, into a
  temporary file then renamed, so that processes asking at once each leave a whole file. A wrong kit
  stops it with `nokit`; a kit section it cannot read stops it with an error naming the kit file.
- The runners (`ox_spice_prepare` of scripts/sim.tcl, `bn_run` of the bench) pass each deck through
  `ox_spice_models_fit` before writing it: when the deck calls a device the include does not hold, its
  include line becomes the kit's full library (`.lib`, the same section) under a comment naming the
  devices, so that a student's odd layout is still simulated. Only what is called counts: the devices are
  followed from the deck's top level through the subcircuits it calls, in the deck and in the netlists it
  includes, so the kit's whole sky130_fd_sc_hd.spice counts for the cells the deck calls.
- Stage models runs a sample of every stage's decks with both and requires every printed value to be the
  same text.
- Measured (ngspice 45, one thread): a deck of one nfet_01v8 and one pfet_01v8_hvt at `.op` ran in
  0.05 s with the include and 3.2 to 3.9 s with the full library (tt, ss, ff); the characterisation
  (`tclsh char/characterize.tcl`, 246 decks) used 441 s of CPU instead of 1218 s, and wrote every Liberty
  file byte for byte the same.

## How the Liberty figures are measured (char/charlib.tcl)

- Delays go from 50 % of the input to 50 % of Y. Transitions are the 20-80 % time of Y. The input is a
  linear ramp whose 20-80 % time is the table's slew, so its 0-100 % ramp lasts slew / 0.6.
- History. Each input edge starts from the cell's operating point with the input at its level before
  the edge, as if it had been held there for ever (one instance of the cell for the rising edge, one for
  the falling edge). A Liberty table cannot carry the input's history, so it holds the slowest: in a
  series stack the inner node leaks toward its steady state while the input holds, and the next edge
  must move it further. The NOR2's A->Y rise (A falls, B = 0) at tt, 0.01 ns, 0.5 fF: 0.07621 ns 10 ns
  after A rose, 0.07756 after 100 ns, 0.07853 after 1000 ns, 0.08043 from the operating point
  (../shared/cases/c-3-nor2-stack-history, run by stage liberty).
- Side states. The other inputs of a timing deck are held at the levels of one side state of the
  input: a valid vector with the input at 0 (a complement partner at 1: the two switch together). An
  input that switches Y in one side state only (inv, nand2, nor2) has one arc, with no condition. One
  that switches Y in several (the mux's A0, A1, S and S_N; the cinv's A and C) has one timing arc and
  one internal_power group per power clock for each of them, with the state's `when` (the other inputs,
  the input and its partner left out: `!A1&!S&S_N`), `sdf_cond` (`A1 == 1'b0 && S == 1'b0 && S_N ==
  1'b1`) and its own timing_sense, and no unconditional arc beside them. The states differ by up to
  4.3 x in cell_rise (cinv_1 A->Y at ff, 1.5 ns input, 0.5 fF: 0.10 ns with C = 0, through two
  inverters, 0.44 ns with C = 1, through one), and each has a sense of its own where a single arc would
  be non_unate. OpenSTA times every state's arc (the worst
  wins) unless a case analysis fixes the side inputs, and then only the state it names.
- rise_capacitance and fall_capacitance are the charge the input source gives during its rising
  (falling) 0-100 % ramp, divided by VDD, at 0.05 ns and 5 fF, the largest over EVERY valid side state
  (the input switching Y in it or not: a copy of the cell per state in the deck of that point).
  `capacitance` is the largest of the states' means. (The mux's S at tt: 3.191 fF, the mean of rise and
  fall, with A0 = 1, A1 = 0; 2.397 with A0 = 0, A1 = 1, the state of the one arc it had before.)
- rise_power and fall_power are the energy from PC over the 10 ns window of the input edge, per arc
  state. For a rising Y, C_load VDD^2 is taken off. An input's edges that do not switch Y are not in
  the Liberty (no input-pin internal_power).
- Limits (char/limits.tcl). The library's limits (max_transition 1.5 ns, max_capacitance 0.05 pF) hold
  for a cell when Y's 20-80 % transition stays within 1.5 ns for every arc state of every input at every
  corner, with that input at max_transition and Y at max_capacitance. Where a cell cannot meet them, it
  carries its own, tighter ones, the same in every corner's file (the specification allows tighter, never
  looser): first Y's max_capacitance, the largest load at which Y stays within the limit with the
  table's sharpest input (0.01 ns); then each input's max_transition, the largest slew at which it
  stays within the limit at that load. Both are read off the tables by linear interpolation between grid
  points, rounded down to 0.01 ns and 1 fF, and confirmed by a deck per input and corner at exactly that
  point (a miss steps the tightened limit down by one step and runs again, at most 5 times). Measured:
  the mux's A0 and A1 1.03 ns (a transmission gate passes its input's edge: 1.85 ns out for 1.5 ns in
  at 50 fF), Y's worst transition there 1.4912 ns; the cinv's Y 0.049 pF, A 1.04 ns and C 0.86 ns, its
  worst there 1.4980 ns (on the 12 x 9 grid: the 7 x 7 one's coarser interpolation gave 1.02, 0.82 and
  0.77 ns). The Liberty tables still reach the library's limits.
- Leakage is the `.op` power of every source, per input vector, with gmin 1e-18, on the extraction
  without parasitics (build/cells/<cell>.lvs.spice: the same devices with their junction areas). The
  R+C netlist's resistors of 0.07 ohm leave the sources' `.op` currents with a rounding floor of a few
  fA, 3 % of the NAND2's 0.2 pW with A=1, B=0. Even without them a floor of about 1e-17 A remains, and it
  depends on the deck's other copies, so char/ and the bench both run one deck a cell.
- Timing decks run with gmin 1e-18 too: the default 1e-12 S pulled the inner node of the NAND2's nfet
  stack, whose DC voltage is set by pA leakages, off its state, and moved the B->Y fall 0.7 % at the
  fastest table point.
- Each (cell, corner, pin, slew, load) is one ngspice deck (few copies keep its matrix small: the cinv's
  36 instances of a slew's 9 loads in one deck took 3.5 x the time of 9 decks of 4). Its time step is
  at most 1/30 of the 0-100 % input ramp, and never more than 5 ps. This was measured at the fastest
  table corner (0.01 ns, 0.5 fF, tt):
  - with a fixed 5 ps step, fall_transition was 11.80 ps, 4 % off;
  - with 1 ps it was 11.32 ps, with 0.5 ps 11.31 ps, with 0.25 and 0.1 ps 11.31 ps;
  - the step now used there is 0.56 ps.

  That fine step is needed only near the edges: from each input edge, over its ramp and the 300 ps after
  it, then in gaps growing 1.2 times a point up to 20 ps (`ox_step_guide`: breakpoints of an unconnected
  PWL source; the deck's max step is 20 ps). Against a 4 x finer step over the whole deck (the two fastest
  slews of inv_1, mux2_1 and cinv_1 at tt and ss, every load) delays came out within 0.04 %, transitions
  0.05 %, power 0.15 % and capacitance 0.08 %, where the fine step over the whole deck was within 0.07,
  0.44, 0.24 and 0.06 %, in 3.4 x fewer time points (with a 5 ps tail; the 20 ps tail against it, on
  inv_1, nor2_1, mux2_1 and cinv_1 at four slews and 9 loads at tt and ff: delays and transitions within
  0.1 %, power 0.16 %, in 0.6 x the time points).
- The grid: 12 input slews (0.01 to 1.5 ns) by 9 loads (0.5 to 50 fF), as fine as the tables bend, for
  STA interpolates linearly between grid points: on the former 7 x 7 grid the interpolation missed the
  cell by up to 15 % between 0.6 and 1.5 ns (the inverter's, NAND2's and NOR2's cell_fall), and the
  mux's transitions by 8.8 % near 0.16 ns; on every arc state simulated at the grid's geometric midpoints
  (and quarter steps from 0.25 to 1.5 ns) at tt, ss and ff, 702 of 35088 values lay past 5 % or 2 ps on
  the 7 x 7 grid, none of 23052 on this one (char/charlib.tcl; ../shared/cases/c-6-between-grid-points).
- Magic lists the parasitic R and C of an R+C netlist in hash order, which differs between runs.
  ngspice's last digits depend on that order, so scripts/magic_out.tcl sorts the elements into one
  canonical order. That makes `make` repeat its reports digit for digit.
- Every deck runs with a `.spiceinit` in its folder (`ox_spice_init`: the kit's spinit, which sets the
  HSPICE compatibility the sky130 models need, one thread, and a line ngspice prints when it reads the
  file); a log without that line fails (`ox_spice_check_log`). Decks of one folder share the file, which is
  replaced whole, never rewritten in place (`ox_write_whole`): an ngspice starting while it was rewritten
  once read it empty and ran without the kit's settings, and the block's energies at 10 ns moved by up to
  0.15 % (the same deck with an empty `.spiceinit` gave those figures again).

## The Bennett energy bench

- The Bennett energy bench (char/report.tcl) runs with gmin 1e-18 and reltol 1e-6, its time step at most
  1/1000 of the ramp. Past 200 ns ramps, where that step is longer than 1/50 of the 10 ns hold, the clocks'
  PWL carry extra points on their own lines, graded from every corner (0.2 ns from it, then gaps doubling
  up to the step): ngspice stops at each and goes on at a tenth of the gap to the next, so the corners,
  the hold and the rest are resolved as by a 0.2 ns step while a microsecond ramp takes about 1000 steps.
  A uniform step of 1/1000 of a 14 us ramp (14 ns) without them skipped over the hold and rest, and its
  minimum energy was 14 % off the independent bench; a uniform small step costs a time point per step
  over the whole cycle (the bench's deck of a 37 us ramp ran 592131 time points at 0.25 ns, 2183 graded).
- The minimum-energy ramp of each vector is searched on log T from the coarse sweep, one ramp a round:
  half a decade on while the lowest energy is at the longest (or shortest) ramp sampled, then
  golden-section steps until the ramps sampled either side lie within a factor 1.1. Each ramp is its own
  deck (one vector), rounded to the 4 digits the report prints, so the report does not depend on the
  core count (`make` on 2 cores and `char/report.tcl -j 3` wrote the same file) and the bench
  re-simulates the very ramp printed.
- Its energy per cycle, over the spec's ramps (1 to 1000 ns), must fall at every ramp step up to
  300 ns (stage sim, [tests.md](tests.md)).
- The extracted simulation of each cell (scripts/sim.tcl: stage sim, and each lab's check.tcl at tt
  and ss) rests the power clocks at VDD/2, ramps them out to the rails, holds, ramps them back and
  rests; Y at the end of the hold must reach the swing of tech/signoff.tcl (95 % of VDD for a 1, at
  most 5 % for a 0). How a grading reports "full", "swing" and "residual" is in
  [labs.md](labs.md#simulation-lines).

## Regenerated views

The test run regenerates every view into `build/views/` and compares it with the committed one:
- the LEFs and the Verilog must be equal;
- each Liberty figure must lie within 1 % (or 0.5 ps).

`make bless` copies the regenerated views over the committed ones (views/, tech/oxrail_site.lef)
after a wanted change.

## The block (block/)

`make block` (`tclsh block/run_block.tcl build/block`) takes the Bennett-clocked block from RTL to a
signed-off GDS and writes reports/block.md:
- `block/oxrail_addsub2.v`: the RTL, a 2-bit adder/subtractor (ports a0 a1 b0 b1 sub -> s0 s1 co;
  sub = 1: {s1, s0} = a - b and co the borrow, else a + b and co the carry). It instantiates the
  conditional inverter `oxrail__cinv_1` (b ^ sub, one a bit) and the TG multiplexer `oxrail__mux2_1`
  (co: the carry or its complement, S = sub, S_N from an inverter of it); `block/oxrail_addsub2_model.v`
  is its behavioural model.
- `block/synth.tcl`: yosys maps the rest onto the tt Liberty with `abc -liberty` (ABC's `map`: its default
  `&nf` stops on a library without a buffer), every cell but inv/nand2/nor2 `-dont_use` for ABC, and
  fails on any assign or constant (no buffer, no tie cell); a mux or cinv that is not one of the RTL's
  own instances fails too. The result, renamed u1.. in level order, is `build/block/oxrail_addsub2.mapped.v`;
  its logic levels are `build/block/oxrail_addsub2.levels`, a Tcl dict instance -> level (`ox_blk_levels`,
  `ox_blk_read_levels` in block/block_lib.tcl): inputs 0; a one-pair cell 1 + the highest level of its
  drivers; the conditional inverter starts one above its inputs, pushed up to an R0 (odd) row, and
  takes the level of its upper half; the multiplexer takes the highest level of its data, its selects
  from strictly lower levels (else an error).
- `block/pnr.tcl` (OpenROAD): one row per level, level 1 at the bottom, R0/MX alternating; row k has its
  own power clocks PC_k / NC_k, a met2 rail over the cells' stripes with a block pin at the left die
  edge. The conditional inverter (SITE oxrail_site_dbl) sits R0 over rows k-1 and k on a double-height
  row; each instance's power clock pins (taps too; PC1/NC1 and PC2/NC2 of the double cell) join the
  rail their met2 shape lies on, by geometry after placement. VDD/VSS: met1 rails and met4 straps.
  Taps by tapcell, and the tap as filler.
- `block/block_lib.tcl`: every step (synthesis, simulation of the mapped netlist and the RTL against the
  model, the row-per-level check, check_power_grid, OpenRCX, OpenSTA, the Magic merge into
  `build/block/oxrail_addsub2.gds`, both DRCs, LVS against the mapped netlist with the cells' xschem
  netlists, the KLayout PNG `build/block/oxrail_addsub2.png`, drawn by scripts/layout_png.py). The
  block's ports: a0 a1 b0 b1 sub s0 s1 co, PC_1 NC_1 ... PC_n NC_n (n levels), VDD VSS
  (`ox_blk_lvs_ports`).
- `block/sta_arcs.tcl` (sourced by OpenSTA in `ox_blk_sta`): the worst setup path of each corner and the
  timing arc it takes at each cell, with the arc's state, the `when` of its Liberty timing group (a pin
  that switches Y in several states of the other inputs has one group per state). OpenSTA's Tcl API
  does not name the arc a path takes, so it is taken as OpenSTA's search takes it: of the enabled arcs
  (one timing edge per group) from the path's input pin and transition to its output pin and
  transition, the one of the largest delay; ties name every state. Checked: each state is a timing
  group of the Liberty whose sense allows the path's transitions (`ox_blk_path_state_problems`), and
  each cell delay on the path is the late derate times the named arc's delay (`ox_blk_path_delay_problems`).
- `block/bennett.tcl` (`ox_bn_run`, `ox_bn_markdown`; run_block's last step, `-jobs N` ngspice runs at
  a time): Magic extracts the merged GDS flat with parasitic C (ports kept) into
  `build/block/bennett/extract/`, and ngspice runs it Bennett-clocked. One operation, rest to rest:
  the inputs ramp from VDD/2 to their values, phase k ramps out (PC_k to VDD, NC_k to 0) right after
  phase k-1 reached the rail, all hold, the phases ramp back in reverse order, the inputs last, rest;
  ramp T, hold and rest T, 5 fF on each output, time step at most T/100. The 32 vectors run in order,
  16 back to back a deck after two warm-up operations of the vectors before (after only one, the next
  operation took 17-18 % more energy at 1000 ns ramps); the outputs at the end of
  each hold are judged against the behavioural model (iverilog) at the spec's swing, at tt for every
  ramp of the sweep and at ss for 10 ns. Energy per operation: all sources (every PC_k, NC_k, the VDD
  bias, the inputs) over the operation, mean over the 32 vectors, at tt. Beside it the same RTL (the
  cinv and mux read with their behaviour from build/views/oxrail.v) mapped by yosys onto
  sky130_fd_sc_hd (tt Liberty), checked in iverilog with the kit's models and simulated from the
  kit's SPICE netlists at 1.8 V full rails, the same vectors in the same order, one vector an
  operation of the Bennett operation's length, input edges of block/oxrail.sdc; the areas of both.
  Without a GDS (`tclsh block/bennett.tcl -mapped F`) it simulates the pre-layout netlist (the mapped
  netlist with the cells' R+C netlists); `-converge` adds the runs at half the time step.
- Every figure of the report's two Bennett sections is simulated again in CI by an independent bench,
  `tests/bench/block.tcl` (stage bennett), which shares no code with block/bennett.tcl: its own Magic
  extraction, expected outputs, kit mapping, decks (one power integral a source and operation, summed
  in Tcl) and report reader; it reads from the report what it says it simulated (corners, ramps, decks
  and warm-ups, load, the kit's edge) and compares every figure (docs/tests.md, Gates).

## Reports (reports/)

`make reports` writes these short reports, every figure measured by the run:
- `signoff.md`: DRC counts and LVS results;
- `kit_xor.md`: for each cell, the nearest kit cell by XOR;
- `characterisation.md`: characterised figures at every corner, each cell beside its kit twin
  (sky130_fd_sc_hd inv_1, nand2_1, nor2_1); the Bennett energy per cycle over the spec's ramps for
  every input vector, with each vector's minimum-energy ramp; leakage with the clocks parked, beside
  the kit twins at full rails; and what leaks, from the transistors' own currents;
- `block.md`: the Bennett block: its netlist and levels, rows and phase nets, layout figures, sign-off
  (router, check_power_grid, both DRCs, LVS), its timing per corner with OpenRCX parasitics and the worst setup path of each corner with the
  timing arc and its state at each cell, and its
  extracted Bennett-clocked simulation: vectors at tt and ss with the worst margins, energy per
  operation vs ramp beside the kit-mapped twin with the ratio, and the areas of both.

No committed report holds a wall time or a core count, and each is the same whatever the machine's
cores or the `-j`/`-jobs` given: every deck is the same deck however many run at a time (one thread
an ngspice run); OpenROAD and OpenSTA run every step of the block on one thread (`ox_blk(threads)`:
`-threads 1`, and `set_thread_count 1` in block/pnr.tcl); the Bennett decks are split in fixed chunks of
16 vectors; the block's sums run in vector order; the worst margin named is the lowest at the printed
0.01 mV, ties to the lowest vector, then the output first in port order (`ox_bn_worst`). The run times
go to the terminal (`run_block.tcl` prints each step's and the Bennett flow's, `ox_bn_run_times`).

Figures not yet met are listed in `UNMET.md`.

## Pictures (build/pictures/)

`make pictures` (part of `make`; `tclsh scripts/pictures.tcl [OUTDIR]`) draws, for every lab cell:
- `build/pictures/<cell>.png`: the reference layout (build/cells/<cell>.gds, from `make cells`),
  drawn by KLayout (scripts/layout_png.py) in the kit's layer colours (sky130A.lyp), 600 pixels wide;
- `build/pictures/<cell>_energy.png`: the dissipated energy per cycle vs ramp time, one curve per
  input vector and the mean drawn thicker, log-log, drawn by gnuplot (scripts/energy_png.tcl) from
  the Bennett table of reports/characterisation.md, 900 x 600 pixels. The curves' data and the
  gnuplot script lie beside it (`<cell>_energy.dat`, `<cell>_energy.gp`).

It prints one line a picture; `tclsh scripts/pictures.tcl /tmp/pics` printed, for the inverter,
`layout_png: /tmp/pics/oxrail__inv_1.png 600x2250, 0 markers` and
`energy_png: /tmp/pics/oxrail__inv_1_energy.png 900x600, 3 curves`. Stage pictures tests
the three scripts ([tests.md](tests.md)).
