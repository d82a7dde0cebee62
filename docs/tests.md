# oxrail: tests

Every check of the project, stage by stage, and every pass/fail gate with the cases that probe it.
The [README](../README.md) gives the short overview; the conventions the tests hold are in
[design.md](design.md), the lab grading in [labs.md](labs.md).

## Running the tests

`make test` runs `tests/run.tcl` after the target `tools` (the Debian packages the run uses, then
`scripts/check_env.tcl`: the kit, the tools on PATH, PYTHON_EXE and the project's path; see the
README's Set-up). CI runs the same through `.ci/run`. It prints, in this order:
- UNMET.md;
- one `PASS`/`FAIL` line per test;
- the wall time of each stage, and of all stages;
- after a stage that ran ngspice, a line `-- stage S ngspice:` with its ngspice runs (and those
  reused), the work of the runs that ran (time points x circuit equations), and the same per cell (see
  the ledger below);
- the names of the failed tests, if any;
- the closing line `N passed, N failed`.

It exits non-zero on any failure. With an unknown kit (PDK not sky130A, or `$PDK_ROOT` missing)
it prints `nokit` and fails. When HOME is unset, not a folder or not writable, the tools' settings
go to build/home and a note says so.

**The ledger.** Every ngspice run is recorded. Both runners (scripts/sim.tcl's `ox_spice_run` and
`ox_spice_parallel`, used by char/, stage sim, the labs' check.tcl and block/bennett.tcl; and the
bench's own `bn_run`) add `.options acct` after a deck's title line (and `rusage everything` before
the `.endc` of a control section, which acct leaves silent), so ngspice prints its "Transient
timepoints" (0 for an `.op`), "Circuit Equations" and "Total elapsed time". When `OX_SPICE_LEDGER`
names a file, each run appends one line to it, a Tcl list: the deck, the cell its path names (`-` for
the kit's and the block's decks), its work (time points x circuit equations, `ox_spice_work`: a time
point of a deck of twice the copies costs about twice as much, so the count follows the time; per
time point alone the characterisation's decks cost from 71 to 1835 us, per point and equation from
0.43 to 1.02 us), `ran` or `reused`, and ngspice's elapsed seconds (`ox_ledger_add`,
scripts/oxrail.tcl). `tests/run.tcl` points it at `build/tests/ledger/<stage>.txt`, emptied when the
stage starts, while each stage runs; the processes a stage starts (char/characterize.tcl, a lab's
check.tcl) inherit it. A run of chosen stages leaves the other stages' last ledgers in place.

**No run twice.** `tests/run.tcl` also sets `OX_SPICE_CACHE` to `build/tests/spice_cache`, emptied at
its start: sim.tcl's runner then keeps the log of every run and reuses it for a deck of the same key, the
deck's text and its `.spiceinit` with the path of each file an `.include`/`.lib` line names replaced by
the digest of that file's content less its comment lines (the files it names digested too). So the
lab's reference gradings reuse stage sim's runs at tt and ss, the lab's planted faults stage damaged's
at tt, the class of 8's copies of the reference the same runs (its hierarchical GDS the flat GDS
grading's), and stage sim's wrong-model control the cell's tt run (the model only judges). A grading run alone (no `OX_SPICE_CACHE`) runs every
deck as before.

To run chosen stages only, name them: `tclsh tests/run.tcl drc lvs`. Stage kit always runs first,
named or not. Every stage after `build` reads build/'s cells and views, so on a fresh clone name
build too, `tclsh tests/run.tcl build drc lvs` (or run `make test` once); without build/views the
run prints a note saying so.

## Stages (tests/)

`tests/run.tcl` runs the stages below in order. Each stage is a file `tests/stage_<name>.tcl`.

| stage | checks |
|---|---|
| kit | the kit, the tools on PATH, PYTHON_EXE and the project's path are usable (else the run stops naming each problem); an unknown kit (PDK=nokit), a missing tool or PYTHON_EXE stop the entry points with exit 3 |
| build | cells, GDS, netlists, LEF, Liberty and Verilog are rebuilt from source into build/ |
| spec | tech/signoff.tcl, block/oxrail.sdc and views/oxrail__<corner>.lib carry every value of ../shared/spec/signoff.tcl (numbers compared numerically): the library's and the design's values equal (default_max_transition, default_max_capacitance, default_max_fanout, the SDC's set_max_transition, set_max_capacitance, set_max_fanout among them); each mismatch names the file, the key and both values. A pin's own limit is a ceiling, not a value to equal (the spec lets a pin of a cell that cannot meet the library's limits carry a tighter one, never a looser): every input pin carries a max_transition and every output pin a max_capacitance, and each max_transition, max_capacitance or max_fanout of a pin lies in (0, the spec's value]; a looser one, 0, a negative, a word or a missing one fails naming the cell, the pin and the value (`ox_spec_check_pin_limits`). The roster ../shared/spec/library.tcl: every cell and planted fault is built or is one row of UNMET.md whose reason is `not built yet` (see [The roster](#the-roster)) |
| template | size, rails, clock stripes, SITE, SYMMETRY and pins of every cell follow the template (its single or double-height form, by the schematic's phase pairs) |
| drc | Magic drc(full) and KLayout sky130A_mr.drc report 0 on tap \| cell \| tap and on the abutment array: every cell beside every cell (the tap and each cell itself included), left and right, in three stacked rows R0/MX/R0, and, with a double-height cell, two R0+MX bands of every cell between the MX row and the last R0 row (single cells R0 with themselves MX on top, double cells across both rows; the upper band runs reversed, so double cells also stand on double cells; tap \| cell \| tap of a double cell has taps R0 with taps MX on top). The rows run an Euler circuit of all ordered pairs (`ox_pair_sequence`), so the array grows by itself as cells are added; a run of cells longer than 2 x `ox(tap_dist)` (28 um) gets a tap, with the cell before it repeated so that every pair stays (`ox_tap_runs`, latch-up); a check reads the array back and fails on any pair missing in R0 or MX. The array's GDS is assembled by KLayout from the cells' own GDS |
| lvs | netgen: each cell against its xschem netlist, its layout's ports in the schematic's order |
| tap | tap DC test: in the tap's own extraction the n-well is on VDD and the substrate on VSS |
| sim | extracted R+C simulation at every corner (tt, ss, ff): full-rail vectors match the Verilog model run in iverilog; the Bennett-clocked swing reaches 95 % of the rail; the residual is reported. Each corner's models and temperature decide a verdict: ../shared/cases/c-9-slow-corner-models (the inverter's pull-up 5.5 um long) passes at tt and fails at ss, and passes with the tt models at ss's 100 C and 1.6 V; the inverter with its pull-up 5.36 um long passes at ss and fails with the ss models at 25 C. The Bennett energy sweep of reports/characterisation.md falls at every step up to 300 ns. A deck run with an empty `.spiceinit`, or one cut before its last line, fails (`ox_spice_check_log`); with the whole file it passes. A deck run before in the test run is reused (its netlist at another path, with other comments), a netlist one value apart or a run without the cache runs |
| lef | the regenerated LEF equals the committed one; every port of the layout is a pin with at least one shape, and every pin shape lies on its layout shape |
| liberty | Liberty (every corner) and Verilog regenerated vs committed; off the grid, at every corner: the 4 grid cells of every input where its committed tables bend most (each interval's midpoint error of the straight line against the parabolas through its neighbours, `lib_bend`, over the gate's limit) re-simulated at their geometric midpoints in every arc state vs the bilinear interpolation of the table of its `when` (5 % or 2 ps); the points of ../shared/cases/c-6-between-grid-points the same way; the NOR2's A->Y rise after A was high 10, 100 and 1000 ns and from the operating point, at each point of ../shared/cases/c-3-nor2-stack-history, no slower than the committed cell_rise beyond the bench's delay gate (a table holds the slowest history); the form of every cell (`ox_lib_form`); the Verilog's specify paths against the Liberty's arcs, and iverilog taking each state's delay; the limits' reading and steps (char/limits.tcl) |
| bench | independent SPICE benches (tests/bench/simulate.tcl: its own decks, ngspice runner, `.meas`/`.op` measurements and output parser; tests/bench/compare.tcl: the plan read from the files under test, its own Liberty and markdown readers and the comparisons; neither shares code with char/ or scripts/sim.tcl) re-simulate every simulated figure of the committed Liberty views (every corner: every arc state of every input, i.e. every valid side state in which it switches Y with its own sense, at each table's corner, its middle point, the 0.05 ns / 5 fF reference, the library's limits point and the pin's own limits point; every other side state at the reference point for its input charge alone; capacitances, internal power, leakage per `when`, timing_sense, the limits) and of reports/characterisation.md (full-rail rows, one per arc state, beside the kit twin, the whole Bennett sweep and residuals, the minimum-energy ramps at T, 0.8 T and 1.25 T, parked and full-rail leakage, and the "What leaks" break-down: GIDL/GISL, channel and junction power from the transistors' own BSIM4 currents at the operating point, and the part that dominates). Each arc state is compared with the entry that covers it: the timing group (and internal_power groups) of the pin whose `when` names the state's other inputs (timing_sense the state's own, tables that state's), or the pin's one group without a `when`, which covers every arc state of the pin and must equal the worst (largest) of them within the gate; a `when` naming no arc state, a state covered twice or by nothing fail. Pin capacitance: rise and fall the largest over every side state, capacitance the largest of the states' means. Limits: each input's max_transition and Y's max_capacitance above 0 and no looser than the library's; the limits gate reads them from each corner's Liberty and simulates there. Decks of one cell (timing per corner, 4 copies a deck, with the step of the smallest slew, every side state a copy; leakage per corner and mode, Bennett per group of ramps within a factor 1.6, every vector in it: each sweep ramp a deck, each minimum with its 0.8 T and 1.25 T neighbours a deck, the step from the deck's own shortest ramp (its 1/400; past 100 ns its 1/800, with PWL points graded from every clock corner in place of a 0.25 ns step over the whole cycle)), so that decks stay small and run side by side; a halved-step re-run proves its own convergence on the hardest cell of each kind (single-level, two-level, level-0: the most vectors, then the largest netlist): its ff timing decks (and the kit twins'), its fastest and its slowest Bennett deck. An UNMET.md row whose figure opens with `CELL Bennett energy, ramps >= T ns` makes the bench list that cell's Bennett-sweep, minimum-energy and convergence entries at T ns and longer ramps as unmet instead of failing them (`bn_unmet`); without the row they fail. Results go to build/tests/bench/results.tcl, which the damaged stage reads |
| block | the Bennett block block/oxrail_addsub2.v (2-bit adder/subtractor with a conditional inverter a b bit and the TG multiplexer for carry or borrow) from RTL: yosys maps it onto the tt Liberty (block/synth.tcl) using every logic cell, the mux and cinv only as the RTL's instances, with no assign and no constant; the mapped netlist and the RTL equal the behavioural model on all 32 vectors (iverilog); its logic levels (`ox_blk_levels`) give one row each, level 1 at the bottom, row k on its own power clocks PC_k/NC_k, the conditional inverter over rows k-1 (R0) and k, the mux in the row of its data; OpenROAD places every cell in its rows (checked on the placed and routed DEF) and routes with 0 violations; check_power_grid connects VDD, VSS and every PC_k/NC_k; the merged GDS passes both DRCs; netgen LVS matches it against the mapped netlist expanded with the cells' xschem netlists (ports a0 a1 b0 b1 sub s0 s1 co PC_k NC_k VDD VSS), property errors included; OpenRCX writes one SPEF per RC corner; KLayout draws the merged GDS as a PNG (build/block/oxrail_addsub2.png from `make block`) |
| bennett | the merged GDS of the block (synthesised, placed, routed and merged in build/tests/bennett). The independent bench tests/bench/block.tcl, which shares no code with block/bennett.tcl (its own Magic extraction with parasitic C, expected outputs from its own iverilog testbench, its own yosys mapping of the kit twin, decks with one power integral a source and operation, report reader and comparison), simulates it as reports/block.md says it was simulated (every corner and ramp of its tables, the vectors in its decks and warm-ups): every operation's outputs match the behavioural model at the spec's swing, the kit twin's at full rails; the block's mean energy per operation falls at every ramp step up to 300 ns; every figure of the report's two Bennett sections (operations judged, verdict, worst margin and residuals a corner and ramp; operation length, Bennett mean, its PC+NC part, min, max, the kit's and the ratio a ramp) agrees with it within the tolerances of the Gates table. The project's own flow (block/bennett.tcl, the report's decks) at tt and 10 ns: its outputs match the RTL, the kit twin in iverilog and ngspice, and its Bennett and kit energies equal the report's within 1 % (the committed report is what the committed code gives; a check of consistency, not of the figures) |
| sta | OpenSTA reads every corner's Liberty without error or warning; the routed block is timed per corner (tt+nom, ss+max, ff+min) with its OpenRCX SPEF and block/oxrail.sdc: setup and hold slack >= 0, no max_transition, max_capacitance or max_fanout violation, each pin against the tighter of the SDC's limit and its own in the Liberty; all_inputs/all_outputs take the signal ports only, never a supply or phase net; the worst setup path of each corner names the timing arc at each cell (block/sta_arcs.tcl): its state (the `when`, - for none) a timing group of the corner's Liberty for that cell, pin and related pin whose timing_sense allows the path's transitions, and the path's cell delay the SDC's late derate times that arc's delay; the same path and arcs on a second run; the worst paths of reports/block.md name states of each corner's Liberty |
| xor | no oxrail cell equals a same-width sky130_fd_sc_hd cell on diff/tap, poly, li1, met1 |
| pictures | scripts/pictures.tcl draws every lab cell's layout (scripts/layout_png.py, from build/cells/<cell>.gds of stage build) and its Bennett energy vs ramp (scripts/energy_png.tcl, from reports/characterisation.md) as real PNGs of the expected size, the energy curves equal to the report's rows; markers from a box file (both DRC tools' error areas, as the lab check writes them) are drawn in the marker colour, and none without them; bad input (a truncated GDS, a malformed marker line, a cell or table missing from the report) is refused with exit 2 and a message naming the file and the problem |
| gates | every pass/fail gate below fed the project's own checks with cases just past its limit (each must fail, its message naming the rule or key) and just inside it (each must pass); see Gates |
| damaged | damaged copies are each caught: a spacing cut (both DRCs); every planted fault of tests/cases/*.edits by each check its `# fails:` lines name (LVS, the extracted simulation at tt), such as the inverter's removed poly contact (LVS) and cut drain link (LVS and simulation); a removed n-tap contact (tap DC), a moved LEF pin (LEF checks), a halved Liberty delay (Liberty check); mutated copies of the tt Liberty (a table x2 and x0.5, cell_rise <-> cell_fall, rise_transition <-> fall_transition, rise_power <-> fall_power, timing_sense flipped, capacitance set to the smaller of rise/fall, a leakage `when` swapped) and of the report (a Bennett value x2, a delay x0.5, a parked leakage x2) each fail the bench comparison on the mutated entry, and the unmutated files pass |
| lab | each lab's check.tcl passes its reference (.mag and GDS); fails each planted fault naming the device or check; grades ../shared/cases/c-2-pins-shorted (LVS names the short) and ../shared/cases/c-10-port-order-mag (only LVS fails, with the very line docs/labs.md shows, Magic's `port NAME index N` commands in it; a copy mended with those commands passes every check); a class of 8 gradings with hostile names (spaces, ; [ ] and leading dots, two sharing a base name, one named reference.mag, one lying where an old run folder was) run at once, each graded correctly in its own folder, inputs unchanged, earlier results kept; refuses malformed, truncated, unreadable and missing input (exit 2) naming the file; flattens hierarchical .mag and GDS |
| models | the model include of every deck (build/models/sky130_<section>.spice, scripts/spice_models.tcl) holds every nfet_01v8* and pfet_01v8* of the kit's models_fet.spice at every corner, is made again when a file it was made from changed (its stamp) and when missing, kept when current, and is refused with PDK=nokit naming nokit; the smallest deck of each kind the stages wrote (characterisation leakage and timing, sim, the off-grid re-simulation, the bench's leakage and kit timing, the Bennett block's kit deck, a damaged cell, the lab's planted pfet_01v8 layout) runs with the include and with the kit's full library, and every value it prints (.meas results, printed vectors, OXV lines) is the same text; a deck calling a device the include does not hold (the kit's conb_1, its poly resistors) runs with the full library under both runners (scripts/sim.tcl, the bench's) and gives its values; a deck including the kit's whole sky130_fd_sc_hd.spice but calling only its inverter keeps the include |
| budget | a count budget, not a clock: each cell's ngspice work (transient time points x circuit equations), summed over the stages' ledgers (build/tests/ledger/, the runs that ran), within tests/budget.tcl, or listed (not failed) while UNMET.md holds a row `CELL count budget`; that file is written by `tclsh tests/calibrate_budget.tcl RUN.LOG` from a whole measured run (the fit of seconds per unit of work through the origin over the cells' decks, a run's start-up left in the other time a cell, the fixed stages, the projection of the roster of ../shared/spec/library.tcl onto 2 cores, stated beside the numbers); its roster equals the specification's cell count; the calibration recovers a known cost a unit of work from synthetic decks, its budget fills the target while one unit more passes it, and a run log missing a stage is refused |

### The roster

`../shared/spec/library.tcl` lists every cell (`spec_cell`: lab, kind, levels, function), view
(`spec_view`) and planted fault (`spec_fault`) the library must have. Stage spec reads it and fails
unless each is built or is one row of UNMET.md naming it alone in backticks, with the reason
`not built yet`: `` | `oxrail__inv_4` | target | measured | not built yet | ``. From the spec's words:
- a **cell** is built when its folder is where its lab puts it: lab NN, the one lab folder
  `labs/NN_*/` (one folder a lab number; a lab may hold two cells, as labs 10 and 12 do) holding the
  cell's schematic `<cell>.sch`, reference layout source `<cell>.tcl`, `function.txt` and `check.tcl`;
  lab `-`, `cells/<cell>/` holding `<cell>.sch` and `<cell>.tcl`; when the project's cell list
  (`ox_cells`) finds it there, so that every stage running over the cells tests it and stage lab grades
  its lab's check.tcl; and when its views exist: a MACRO in views/oxrail.lef as many rows high as its
  levels (when it has any), a cell in the Liberty of every corner with timing arcs (none needed for a
  physical cell; a sequential cell also with its ff or latch group), a module in views/oxrail.v;
- a **planted fault** is built when one case `tests/cases/<cell>_<fault>.edits` of the spec's cell
  names it (`# spec: NAME`) and its `# fails:` lines name every check the spec lists (lvs: `LVS`,
  simulation: `sim`); stages damaged and lab run every case.

The check also fails on a built item that still has a row, two rows of one item, a row naming no
roster item, and a cell of the project that the roster lacks. A view the spec adds that the check
does not know stops it, naming the view.

Test inputs the project writes itself are in `tests/cases/` (tests/cases/README.md lists them).
Files taken from elsewhere go in `tests/fixtures/`.

## Gates

Every pass/fail gate of the project, its limit, the code that judges it, and the cases that
probe it. A "past" case sits one step beyond the limit and must fail, its message naming the rule
or key; an "inside" case sits on or just within the limit and must pass. The cases named
`gates ...` are `ox_test` lines of `tests/stage_gates.tcl`; their inputs are
`tests/cases/gates/drc_shapes.tcl` and copies of the built cell, LEF, netlist and Liberty edited in
`build/tests/gates/`.

| gate | limit | file: proc | past (must fail) | inside (must pass) |
|---|---|---|---|---|
| DRC zero, Magic | 0 errors, drc(full), tap \| cell \| tap | scripts/checks.tcl: `ox_chk_magic_drc` | `gates DRC past: li1 gap 0.165 (gate_drc_li3_short): Magic flags li.3 only`; `... li1 width 0.165 (gate_drc_li1_narrow): Magic flags li.1 only`; `... met1 past mcon top 0.025 (gate_drc_m14_short): Magic flags met1.4 only`; each message names the rule, what it asks, how many areas and the first three as (x1, y1)-(x2, y2) in um | `gates DRC inside: ...(all at rule): Magic passes` (gate_drc_at_rule: li1 gap 0.170, width 0.170, met1 0.030 past the mcon) |
| DRC style, Magic | drc(full) (scripts/checks.tcl `ox_magic_drc_style`), the only style, and of the two tools the only one, that checks the latch-up and well-tap rules LU.2, LU.3 and nwell.4 (Magic starts in drc(fast)); scripts/magic_drc.tcl writes the style Magic says it ran, and the report is refused in any other | scripts/checks.tcl: `ox_magic_drc`, `ox_magic_drc_read` (every Magic DRC: `ox_chk_magic_drc`, the block's `ox_blk_magic_drc`) | `gates DRC style past:` the row of ../shared/cases/c-7-drc-full-style (tap, 24 inverters, tap), tap \| 22 inverters \| tap (31.28 um): LU.2 and LU.3 only; the inverter alone: LU.2, LU.3 and nwell.4 only; `gates DRC style:` a report that says drc(fast), one without its style line, one without its count line: refused naming it; `block gate: the merged GDS's Magic DRC flags LU.2 and LU.3 on the row of ../shared/cases/c-7-drc-full-style` (flattened under the block's name) | `gates DRC style inside: tap \| 21 inverters \| tap (29.90 um): Magic passes` |
| DRC zero, KLayout | 0 errors, kit sky130A_mr.drc (feol, beol, offgrid, floating_met), tap \| cell \| tap | scripts/checks.tcl: `ox_chk_klayout_drc` | the same three cells, `...: KLayout flags li.3 only`, li.1 only, 791_m1.4 only, each message as Magic's: the rule, what it asks, the count and the first three areas | `gates DRC inside: ...: KLayout passes` |
| abutment pairs | every ordered pair of cells (tap included, each cell beside itself) side by side in an R0 row and in an MX row of the array | scripts/checks.tcl: `ox_pairs_missing` (stage drc) | `array pair check`: the R0 row without its only tap\|tap pair (exactly that pair reported missing); the R0+MX band of every cell without its double cell's only pair with itself (exactly that pair reported missing, in R0 and MX) | `array: every ordered pair ...`: the array as built |
| LVS match | netgen "Circuits match uniquely" with no property errors; W and L within the kit's 0.01, which netgen applies as 2\|a-b\|/(a+b) <= 1 % (measured); the ports of the layout's .subckt line in the schematic's order (netgen pairs pins by name) | scripts/checks.tcl: `ox_chk_lvs`, `ox_port_order_problem` | `gates LVS past:` ../shared/cases/c-1-ports-swapped (inv_1 A and Y, PC and NC; nand2_1 A and B; mux2_1 S and S_N swapped on the .subckt line): each fails naming the two; nfet W 0.65 -> 0.65654 and -> 0.64353; pfet W 1 -> 1.01006 and -> 0.99004; nfet and pfet L 0.15 -> 0.151508 and -> 0.148507 | `gates LVS inside:` the netlist unchanged (inv_1, nand2_1, mux2_1); the inverter's .subckt line over a continuation line; nfet W -> 0.65653, 0.64354; pfet W -> 1.01005, 0.99005; L -> 0.151507, 0.148508 |
| template | height 6.12, or 12.24 for a cell with PC1 NC1 PC2 NC2 (within 0.0005); width a whole number of 0.46 sites (within 0.001 site); SITE oxrail_site and SYMMETRY X Y, or oxrail_site_dbl and Y; VDD/VSS met1 rails and PC/NC (PC1 NC1 PC2 NC2) met2 stripes exactly where tech/template.tcl puts them (within 0.0005); pins as the schematic's | scripts/checks.tcl: `ox_chk_template` | `gates template past:` height 6.125, 6.115; width 1.385, 1.375; each of VDD VSS PC NC moved up, down, top or bottom edge in, left or right end in by 0.005; oxrail__inv_1 with SITE oxrail_site_dbl, with SYMMETRY Y; oxrail__cinv_1 height 12.245, 12.235; each of its PC1 NC1 PC2 NC2 VDD and both VSS rails moved or cut in the same six ways; with SITE oxrail_site, with SYMMETRY X Y | `gates template inside:` oxrail__inv_1.lef as built; width 1.840 (4 sites); oxrail__cinv_1.lef as built |
| pin grid | each signal pin covers a point (0.23 + 0.46 i, 0.17 + 0.34 j), edges inclusive | scripts/checks.tcl: `ox_chk_template` | `gates pin grid: A's left / right / bottom / top edge ...`: the edge 0.005 short of the grid point | the same tests: the edge exactly on the grid point |
| full-rail logic levels | Y=1 above 90 % of VDD, Y=0 below 10 % (strict) | scripts/sim.tcl: `ox_sim_judge` (in `ox_sim_check`) | `gates sim levels past: full rails` Y=1 at 89 %, Y=0 at 11 %; `at the limit` Y=1 at 90 %, Y=0 at 10 % | `gates sim levels inside: full rails` Y=1 at 91 %, Y=0 at 9 % |
| Bennett swing | Y=1 at least 95 % of VDD, Y=0 at most 5 % (inclusive; tech/signoff.tcl swing_min_fraction) | scripts/sim.tcl: `ox_sim_judge` (in `ox_sim_check`) | `gates sim levels past: Bennett` Y=1 at 94 %, Y=0 at 6 % | `gates sim levels inside: Bennett` Y=1 at 96 %, Y=0 at 4 %; `at the limit` 95 %, 5 % |
| function check corner | the extracted simulation at a corner runs that corner's models, temperature and VDD (tech/signoff.tcl, `ox_spice_header`) | scripts/sim.tcl: `ox_sim_check` (stage sim, every lab's check) | `sim corner:` ../shared/cases/c-9-slow-corner-models at ss fails on A=0's swing (1.514 V against 1.52 V); with the ss models at 25 C the inverter with a 5.36 um pull-up fails | c-9 at tt passes; c-9 with the tt models at 100 C and 1.6 V passes (the models decide); the 5.36 um pull-up at ss (100 C) passes (the temperature decides) |
| Liberty vs committed | numbers within 1 %; times in cell_rise/cell_fall/rise_transition/fall_transition within 1 % or 0.5 ps, the larger; text equal | char/libcheck.tcl: `ox_lib_compare` | `gates Liberty past:` A capacitance 0.002887 pF +1.1 %, -1.1 %; Y cell_rise values[6] 0.426 ns +1.1 %, -1.1 %; Y fall_transition values[0] 0.0118 ns +0.6 ps, -0.6 ps | `gates Liberty inside:` identical copy; the same values +0.9 %, -0.9 %, and +0.4 ps, -0.4 ps |
| Liberty form | per cell: a voltage_map and a pg_pin per power clock (PCk primary_power, NCk primary_ground), VDD nwell, VSS pwell; inputs related to level 1's pair, Y to the last level's; one leakage `when` per valid vector and none other; a timing group per arc state of each input (a valid side state in which it switches Y, a complement pin switching with its partner) with that state's sense, and, for an input of several, its `when` (any literal order) and `sdf_cond`; one internal_power per power clock per arc | char/libcheck.tcl: `ox_lib_form` (stage liberty) | `liberty form past:` the mux with a leakage `when` where S_N == S added, a valid one dropped; its A0 arc of the first state: sense flipped, dropped, its `when` made the other state's (one twice, one missing), its sdf_cond the other state's, its internal_power dropped; the cinv without A's PC2 internal_power, Y related to PC1, A related to NC2, NC2 primary_power, PC2's voltage_map dropped | `liberty form inside:` a leakage `when` and an arc's `when` written in another literal order; `liberty form: every cell of` each corner's Liberty as built |
| Verilog specify paths | one path per Liberty timing group of Y, a conditional arc's as `if (<its sdf_cond>) (P => Y)`; iverilog's delays the state's | tests/stage_liberty.tcl: `lib_paths_bad` | `liberty oxrail.v past:` the mux's first conditional A0 path dropped; made unconditional | `liberty oxrail.v: one specify path per Liberty arc`; iverilog timing the cinv's A->Y in each C state (0.195/0.177 and 0.168/0.093 ns, the tables') |
| cell limits (char/limits.tcl) | Y's worst transition at a cell's own limits <= max_transition (the confirming decks); limits read off the tables at the crossing, rounded down to 0.01 ns / 1 fF | char/limits.tcl: `ox_limit_met`, `ox_limit_crossing`, `ox_limit_step` | `liberty limits gate`: 1.0001 x max_transition; a curve past the limit at its first point gives none | 1.0 x and 0.9999 x; a curve reaching exactly 1.5 at the last point keeps it |
| table and input history | the cell's delay after each history of ../shared/cases/c-3-nor2-stack-history (the input held 10, 100, 1000 ns, for ever) no more than 0.5 % + 0.05 ps (+ the table's rounding) above the committed cell_rise | tests/stage_liberty.tcl: `lib_past_table` | `liberty gate history`: 1.1 x the gate above the table | the same test: 0.9 x above, and 1.1 x below |
| operating point of a timing deck | a timing log in which ngspice fell back to a transient op (its note "Transient op started": the edges would not start from the operating point) is refused, naming the deck or log, by char/ and by the bench | char/charlib.tcl: `ox_parse_timing` (stage liberty); tests/bench/simulate.tcl: `bn_result_timing` (stage bench) | `liberty gate operating point`, `bench gate operating point`: a log as run with the note added | the same tests: the log as run |
| re-simulation | every input's 4 most bending grid cells (every corner) and the points of ../shared/cases/c-6-between-grid-points re-simulated within 5 % or 2 ps (the larger) of the table's interpolation | tests/stage_liberty.tcl: `ox_resim_judge` | `liberty re-simulation gate`: 100 ps simulated against 105.1 and 94.9 ps; 20 ps against 22.1 and 17.9 ps | the same test: 104.9 and 95.1 ps; 21.9 and 18.1 ps |
| LEF equality | regenerated LEF (and Verilog) line for line equal to the committed one | scripts/checks.tcl: `ox_chk_same_file` | `gates LEF equality past:` one character changed; one newline added, one dropped at the end | `gates LEF equality inside:` an identical copy of views/oxrail.lef |
| LEF pin on shape | every port of the layout a LEF pin, every pin at least one shape (RECT), each pin rectangle on its layer's layout paint (no more than 1e-6 um2 off) | scripts/checks.tcl: `ox_chk_lef_pins` | `gates LEF pins past:` A 0.005 past its shape on the left, right, bottom, top; PC 0.005 past on the top; `gates input LEF pins:` pin A without its RECT (../shared/cases/c-4-gate-inputs-garbled), every RECT left out (each pin named), pin A left out | `gates LEF pins inside:` views/oxrail.lef as committed (pins exactly on the shapes' edges); `gates input LEF pins inside:` the inverter's LEF as built |
| gate inputs removed or garbled | each check refuses an input that is missing, empty, cut short or not what it claims, its message naming the input and the problem | scripts/checks.tcl: `ox_chk_klayout_drc`, `ox_chk_magic_drc` (Magic's read errors, `ox_magic_read_errors`), `ox_chk_lvs` (`ox_netlist_problem`), `ox_chk_template` and `ox_chk_lef_pins` (both through scripts/lef.tcl, `ox_lef_macro`, which reads every statement of the LEF against its grammar and refuses the first it cannot take, naming the line), `ox_chk_tap_dc` | `gates input KLayout DRC:` the case's row GDS cut at 3000 bytes, a text file named .gds, no GDS; `gates input Magic DRC:` no layout of the cell, the cut GDS, a .mag cut short; `gates input LVS:` the case's empty schematic netlist, its .subckt without .ends, no schematic netlist, one of another cell, one without devices, the case's empty layout netlist; `gates input template:` an empty LEF, no LEF, another cell's LEF, a MACRO without SIZE; `gates input LEF pins:` no layout; `gates input LEF line (template check)` and `(pins check)`: the two files of ../shared/cases/c-8-lef-unparsed-line (a RECT of three numbers, a RECT with a letter O, line 19), and the built LEF with a RECT of five numbers in PIN A's PORT, a RECT with a letter in OBS, a misspelt keyword in PIN A, a SIZE without BY, a second SIZE, a RECT without its ';', a RECT before any LAYER in PIN A's PORT and in OBS, an unknown keyword outside the MACRO, the file cut inside PIN Y's PORT, PIN A closed by END B, a line after END LIBRARY, each naming the file and the line; `gates input tap DC:` no layout, an empty .mag, a garbled rect line | the inputs as built (the gates' inside cases); `gates input LEF line inside`: the built LEF with a comment line and a RECT over two lines reads as the LEF as built |
| XOR not equal to a kit cell | no oxrail cell has an empty XOR (diff/tap, poly, li1, met1) with a same-width sky130_fd_sc_hd cell | scripts/kit_xor.py (stage xor) | stage xor `xor self-test: kit inv_1 as a fake oxrail cell is equal` (an exact copy: reported equal) | `gates XOR past: kit inv_1 with its li1 input pad 0.005 wider is not equal, XOR 0.0012 um2` (one step from the copy: reported not equal, XOR 0.005 x 0.240) |
| tap DC | in the tap's own extraction the n-well is node VDD and the substrate VSS | scripts/checks.tcl: `ox_chk_tap_dc` | (stage damaged: n-tap contact removed) | (stage tap) |
| lab input: a whole .mag | a `<< end >>` line, a `magic` header, `tech sky130A`; Magic reads every line | scripts/lab_check.tcl: `ox_lab_input`, `ox_lab_take` (stage lab) | tests/cases/oxrail__inv_1_truncated.mag (no `<< end >>`), an empty .mag, `tech nokit`, one `rect` line malformed: each refused, exit 2, naming the file | every .mag of the class of 8 (the reference's own lines): graded |
| lab input: a whole GDS | KLayout reads every record up to ENDLIB | scripts/gds_flatten.py (via `ox_lab_take`, stage lab) | the built GDS one record short (its ENDLIB left out), cut in the middle of a record, empty, a text file: each refused, exit 2, naming the file and KLayout's reason | the built GDS whole: `GDS of the reference passes every check` |
| lab environment: HOME | a writable folder, else build/home with a note | scripts/oxrail.tcl: `ox_env_home` (stages kit and lab) | HOME unset, HOME a file: build/home, said (check_env.tcl, and a grading of the class of 8 each) | a writable HOME: used as it is (the class's other gradings) |
| energy falling | energy per cycle strictly falls at every ramp step up to 300 ns (tech/signoff.tcl falls_through_ns) | scripts/checks.tcl: `ox_energy_falls` (stage sim, char/report.tcl) | `sim: energy-falls gate`: one step (at 3 ns, at 300 ns) rising 1 %; one step equal | the same test: that step falling 1 %; a 50 % rise from 300 to 1000 ns (past the gate) |
| block synthesis | no assign (buffer) and no constant (tie cell) left by yosys; no unmapped gate; a mux or cinv only as the RTL's own instances | block/synth.tcl (`ox_blk_synth`) | `block gate: synthesis of an RTL that needs an assign / a constant fails` (tests/cases/block_rtl_assign.v, block_rtl_const.v); ABC allowed every logic cell (it maps XORs onto cinv): fails | block/oxrail_addsub2.v |
| block levels | a multiplexer's selects from levels strictly below its data | block/block_lib.tcl: `ox_blk_levels` | tests/cases/block_levels_mux_select.v (S_N from the level of data A0) | tests/cases/block_levels.v (selects from levels 0 and 1, data from 2 and 3) |
| block mapped vs model | every one of the 32 input vectors equal, the mapped netlist and the RTL against the behavioural model (iverilog, cell models build/views/oxrail.v) | block/block_lib.tcl: `ox_blk_sim` | the mapped netlist with one NAND2 swapped for a NOR2, or the mux's data swapped: fails naming the vector | the mapped netlist |
| block row per level | every cell of level k in row k (bottom-up) with the row's orientation; a cinv R0 over rows k-1 (R0) and k; placed and routed DEF | `ox_blk_row_check` | a copy of the DEF with a one-row cell, the mux, the cinv moved one row; the cinv mirrored (MX) in place | each moved one site along its row |
| block power grid | check_power_grid -net N passes (PSM-0040) for VDD, VSS and every PC_k, NC_k | `ox_blk_power_grid` | PC_1's met2 rail cut 1 dbu wide between its block pin and the core: PC_1 fails, only it; a cinv's PC2 connected to its lower row's PC net: that net fails | the rail cut into two abutting pieces (0 gap): all pass; the PC2 on its own row's net |
| block LVS | netgen "Circuits match uniquely", no property error, layout ports = the block's | `ox_blk_lvs` | a copy of the merged GDS with a met2 bar across the PC_1 and PC_2 block pins; a reference with a cinv's PC2 on its lower row's phase net | the merged GDS |
| STA ports | all_inputs/all_outputs hold no VDD, VSS, PC_k, NC_k | `ox_blk_sta_problems` (stage sta) | the STA netlist with PC_1 added as an input port | the routed block's netlist |
| block router violations | 0 detailed-route violations (the router's log and drt.rpt must agree) | block/block_lib.tcl: `ox_blk_drt_problem` (stage block) | a synthetic log and drt.rpt with 1 violation; log and report disagreeing | 0 violations after 3 iterations |
| Bennett block vectors | every output of every operation at the end of the hold: 1 at least 95 % of VDD, 0 at most 5 % (inclusive; tech/signoff.tcl swing_min_fraction), as the RTL gives; the project's flow at tt 10 ns | block/bennett.tcl: `ox_bn_judge`, `ox_bn_judge_ops` (stage bennett) | the tt outputs against the RTL with s1 inverted (every operation fails, naming vector, output, level, voltage); the worst sample 1 mV past its limit; a 1 at 94.99 %, a 0 at 5.01 % of VDD | the RTL; the worst sample 1 mV inside; a 1 at 95 % and 95.01 %, a 0 at 5 % and 4.99 % |
| Bennett block worst margin named | the lowest margin at the printed 0.01 mV, then the lowest vector, then the output first in port order, whatever the samples' order | block/bennett.tcl: `ox_bn_worst` (stage bennett) | vector 0 at 90.0051 mV against 90.00 elsewhere: not named; 0.01 mV lower at vector 31: named | vector 0 at 90.0049 mV: named (a tie, the lowest vector); 0.0049 mV lower at vector 31: not named; the tied samples in either order: the same one |
| Bennett block energies, project flow | the report's Bennett and kit energy per operation at 10 ns within 1 % (+ half the printed last digit) of block/bennett.tcl's own run (consistency of the report with the code) | `ox_bn_energy_compare` (stage bennett) | one value 1.1 x the tolerance above or below | 0.9 x the tolerance above and below |
| bench: block energies | \|figure - simulated\| <= 1 % for a mean over the vectors (Bennett, PC+NC, kit, their ratio, and the operation's length), 2 % for one operation's (min, max), + half the last printed digit | tests/bench/block.tcl: `bb_compare` (stage bennett) | `bennett bench gate:` each figure at the first ramp 1.1 x its limit above and below (fails on it alone) and x2; the figures recomputed with the NC_k, the PC_k or the input sources left out; min and max swapped | 0.9 x the limit above and below; the report rewritten from the bench's own figures |
| bench: block judged table | operations judged equal; the verdict "all match" exactly when the bench finds every output right; worst margin within 0.05 mV, and the sample named one of the bench's worst (within 0.05 mV of it); residual min and max within 1 mV; + rounding | the same | the worst margin and each residual 1.1 x the limit above and below; one operation more; a verdict FAIL | 0.9 x the limit |
| bench: block outputs | every operation of every deck at every corner and ramp the report names: 1 at least 95 % of VDD, 0 at most 5 %; the kit twin 1 above 90 %, 0 below 10 % | `bb_figures` (stage bennett) | the bench's worst sample 1 mV past its limit (fails alone); the expected outputs with s1 inverted (every operation fails) | the worst sample 1 mV inside |
| bench: block against a separate simulation | each vector energy, mean, min and max of ../shared/cases/c-5-block-energy and its kit figure within 3 % of the bench's | tests/stage_bennett.tcl: `bt_case_compare` (stage bennett) | `bennett bench gate: the c-5 comparison`: one vector energy, and the kit's, 1.001 x the tolerance above and below the bench (each fails alone) | 0.999 x the tolerance above and below; every figure at the bench's own |
| bench: block inputs | the report states its decks, operation, load, kit cells and edge and holds both tables with numbers; the GDS exists | `bb_plan`, `bb_extract` | the report without its energy table, with a word for a figure, without the statement of its decks; a missing GDS: each refused naming the file | reports/block.md as committed |
| STA setup slack | >= 0 at every corner | block/block_lib.tcl: `ox_blk_sta_problems` (stage sta) | -0.001 ns (the clock period moved) | +0.001 ns |
| STA hold slack | >= 0 at every corner | `ox_blk_sta_problems` (stage sta) | -0.001 ns (the min output delay moved) | +0.001 ns |
| STA worst path states | each state named on the worst setup path is the `when` of a timing group of the corner's Liberty for that cell, output pin and related pin ("-": a group without `when`), of a timing_sense that allows the path's transitions | block/block_lib.tcl: `ox_blk_path_state_problems` (stage sta, run_block) | on the tt path's first conditional arc: a made-up `when` (its own pin added), another pin's state, no `when`, its output transition flipped; on its first unconditional arc: a `when`, its output transition flipped; in reports/block.md, a made-up `when` on the tt path: each one problem naming it | the path as timed; each state of that pin with the transitions its sense allows |
| STA worst path delays | each cell delay of the worst setup path within 1e-6 ns (`ox_blk(arc_delay_tol)`) of the SDC's late derate times the named arc's delay | `ox_blk_path_delay_problems` (stage sta, run_block) | on the tt path's conditional arc with the most states of its transition: its cell delay 1e-6 + 1e-9 ns above and below; another state of the same transition named in its place (unless its arc ties) | 1e-6 - 1e-9 ns above and below |
| STA limits | every pin's transition, capacitance and fanout within the tighter of block/oxrail.sdc's limit and the pin's own in the Liberty | `ox_blk_sta_problems` (stage sta) | the SDC's limit set 0.001 ns, 0.0001 pF, 0.001 below the largest value on any pin (measured first with a probe limit below every limit of the Liberty, `ox_sta_largest`: the pin of least slack need not hold the largest value once pins carry limits of their own); the Liberty's own max_transition of the input pin of the largest transition (`ox_sta_pin_figures`), and max_capacitance of the output pin of the largest capacitance, in a copy of the tt Liberty, 0.001 ns / 0.0001 pF below its value | the limit that far above it |
| spec: tech/signoff.tcl | every value equal (numeric) to ../shared/spec/signoff.tcl | tests/stage_spec.tcl | ff temperature -39, -41; gmin 1.1e-18, 0.9e-18; the ff corner removed | -40.0; 1.0e-18 |
| spec: block/oxrail.sdc | equal (numeric) | tests/stage_spec.tcl | derate late 1.051, 1.049; output delay 0.501, 0.499; set_max_transition 1.501, 1.499; set_max_capacitance 0.0501, 0.0499; set_max_fanout 8.001, 7.999 | 1.050; 0.50; 1.50; 0.050; 8.0 |
| spec: views/*.lib | the library's values equal (numeric) | tests/stage_spec.tcl: `ox_spec_check_lib` | default_max_transition 1.501, 1.499; default_max_capacitance 0.0501, 0.0499; default_max_fanout 8.001, 7.999; a corner's Liberty missing | 1.50; 0.050; 8.0 |
| spec: a pin's own limit | in (0, the spec's value]; every input pin a max_transition, every output pin a max_capacitance | tests/stage_spec.tcl: `ox_spec_check_pin_limits` | inv_1 A max_transition 1.501, 0, -1.5; inv_1 Y max_capacitance 0.0501, 0, -0.05; a max_fanout 8.001, 0 added to inv_1 Y; inv_1 A without max_transition, Y without max_capacitance, either a word; every pin tighter (1.2 ns, 0.04 pF) but mux2_1 A1 at 1.501 or cinv_1 Y at 0.0501: one problem, naming that cell, pin and value | 1.5, 1.2; 0.05, 0.04; 8, 4; every pin at 1.2 ns and 0.04 pF |
| spec: the roster | every cell and planted fault of ../shared/spec/library.tcl built, or one UNMET.md row `` | `NAME` | ... | not built yet | `` | tests/stage_spec.tcl: `ox_roster_problems` | `spec roster gate past:` a built cell also a row; a roster cell neither built nor a row; a row with another reason; two rows of one cell; a row naming no roster item; a cell of the project the roster lacks; the cinv's spec lab 06, its levels 1; the tap's lab 05; the cinv's Verilog module, its tt Liberty cell gone; the mux fault's case without `# spec:`, without `# fails: sim`; a second folder of a two-cell lab: each exactly one new problem naming the item | `spec roster gate inside:` a row written with other spacing; one lab folder holding two cells (lab 10) |
| bench: Liberty delay | \|figure - simulated\| <= 0.5 % + 0.05 ps + half the last printed digit | tests/bench/compare.tcl (stage bench) | `damaged bench gate delay`: 1.1 x the limit above and below | 0.9 x the limit above and below |
| bench: Liberty transition | 1 % + 0.05 ps + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: input capacitance (rise, fall, mean) | 0.5 % + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: internal power | 1 % + 5 aJ + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: Liberty leakage | 0.2 % + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: report tp, tr, tf / Cin / energy per cycle / leakage | 0.5 % / 0.5 % / 0.5 % / 0.2 %, + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: Bennett energy | 1 % + 0.02 aJ + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: Bennett residual | 0.5 mV + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: minimum energy | 1 % + 0.02 aJ; at 0.8 T and 1.25 T not lower than the minimum by more | the same | 1.1 x, both sides; a neighbour 1.1 x the limit below | 0.9 x; a neighbour 0.9 x below, or above |
| bench: what leaks | GIDL/GISL, channel and junction power each within 0.2 % + rounding of the bench's own (the transistors' BSIM4 igidl/igisl, id, ibd/ibs at the operating point); the part named dominant the bench's largest | tests/bench/compare.tcl: `bn_cmp_leak_parts` (stage bench) | `bench gate report (what leaks):` every GIDL/GISL figure x 2; the GIDL and channel columns swapped (each fails on those entries alone); the inverter's full-rail A=1 GIDL 1.1 x the limit, both sides | 0.9 x the limit, both sides |
| bench: parked leakage | 1 % + rounding | the same | 1.1 x, both sides | 0.9 x, both sides |
| bench: step convergence | each value of the halved-step re-run (the hardest cell of each kind, `bn_conv_cells`: its ff timing decks, its fastest and slowest Bennett decks) moves by at most half its gate's limit | tests/stage_bench.tcl: `bn_conv_judge` | `bench gate step convergence:` a delay and a Bennett energy moved 1.01 x half the limit, up and down | the same moved 0.99 x; the cells taken are one of each kind, none with fewer vectors than another of its kind |
| bench: rise/fall swap seen | every timing group's cell_rise/cell_fall and rise_transition/fall_transition differ beyond their gate (either table against the other) at one compared point at least, every corner | tests/bench/compare.tcl: `bn_swap_points` (stage bench) | `bench gate swap seen`: the inverter's cell_fall set to its cell_rise at every compared point; the same with one point 0.9 x the delay limit apart: each fails on that group alone | the same with one point 1.1 x the delay limit apart |
| bench: limits | Y transitions, every arc state, at the pin's own max_transition input slew and Y's own max_capacitance load (each corner's Liberty) <= the library's max_transition | tests/bench/compare.tcl: `bn_check_limits` | `damaged bench gate limits`: 1.001 x max_transition; `bench gate Liberty (side states): a cell's limits loosened to the library's ...` (a cell whose own limits are tighter, where Y's transition at the library's exceeds it): fails on that cell's limits-gate entries only | 0.999 x max_transition; the views as committed |
| bench: Liberty limit attributes | each input's max_transition and Y's max_capacitance a number above 0 and <= tech/signoff.tcl's | tests/bench/compare.tcl: `bn_rec_le` | `damaged bench gate Liberty limit attributes`: 1.001 x, 0, below 0, empty; `bench gate Liberty (side states): a pin's max_transition and a Y max_capacitance 1.001 x the library's`: each fails on that attribute only | the library's value, 0.999 x |
| bench: side states | each arc state covered by exactly one timing group (and one internal_power group per power clock): its `when`, or the pin's group without one, which holds the worst (largest) of the states within the gate; pin capacitance the largest over every side state | tests/bench/compare.tcl: `bn_cover`, `bn_cmp_table`, `bn_cmp_pin_caps` | `bench gate Liberty (side states):` the tables of the pin's two `when` groups swapped (the input whose states differ most in speed): fails on those groups' tables only; its `when` groups replaced by one unconditional group holding the faster state's tables: fails on that group's tables only; a rise_capacitance set to the smaller side state's: fails on it only; a `when` naming a side state in which the pin does not switch Y, a `when` group given twice, one dropped (the first input with `when` groups and a state in which it does not switch Y): each fails on that pin's timing coverage only | the same unconditional group holding the slower (worst) state's tables, point by point: passes; a `when` written in another literal order: passes |
| model include | every value a deck prints the same text with build/models/sky130_<section>.spice as with the kit's full library | tests/stage_models.tcl: `md_judge`, `md_diff` | `models planted: one value one digit off` (the last digit of one value's mantissa, +1): fails naming that value and only it; an include without sky130_fd_pr__pfet_01v8_hvt: the inverter's sim deck fails naming it (and `ox_spice_models_fit` swaps the full library in for it) | the sample decks of stage models, each run with both |
| count budget | a cell's work (time points x circuit equations) <= `ox_budget(work)` (tests/budget.tcl), summed over the stages' ledgers, runs that ran only; a cell of an UNMET.md row `CELL count budget` listed instead of failed | tests/stage_budget.tcl: `ox_budget_judge`, `ox_budget_verdict` | `budget gate:` work one past; a cell one unit past among two cells within (only it fails); two stages' ledgers whose work sums to one past; another cell past beside a row for inv_1, and inv_1 past without the row; a ledger line without ngspice's counts (refused naming the file and line) | `budget gate:` work at the budget and one inside; 500 runs within the work; reused runs and decks of no cell past the budget (not counted); inv_1 past with its row (listed) |

The bench tolerances sit above the agreement measured between the characteriser and the independent
bench (tests/stage_bench.tcl's header lists each with where it was measured: delays within 0.056 %,
transitions 0.29 %, capacitances 0.09 %, internal power 0.48 %, Liberty leakage 0.00036 %, Bennett
energies 0.64 % above 1 aJ (1.6 % on a 0.72 aJ clock energy, within the 0.02 aJ), the minimum energies
0.33 %, parked leakage at fW 0.58 %), and every one is tight enough to catch a factor of 2, a flipped
timing_sense, the capacitance set to the smaller of rise and fall (2.7 % from the mean for
oxrail__inv_1) and a swapped `when`. A swap of a timing group's rise and fall tables is caught where
rise and fall differ by more than the gate at a compared point. On the committed views (4 compared
points a table, every corner) they do at every point but one: ss, oxrail__cinv_1 A->Y when !C at
0.01 ns / 0.5 fF, cell_rise 0.199244 against cell_fall 0.19869 ns, 0.28 % apart, inside the 0.5 %
delay gate; so every table pair is seen swapped at 3 of its 4 points or more. Stage bench checks that
a swap of every timing group would be seen at one compared point at least (`bn_swap_points`, with its
gate cases `bench gate swap seen`).

Measured with these cases: netgen judges W and L by their difference relative to the mean of the
two values (nfet W 0.65 against 0.65653 passes at 0.99959 %, against 0.65654 fails at 1.00112 %;
against 0.64354 passes, 0.64353 fails), so a one-grid-step (0.005 um) change of the 0.65 um nfet,
0.77 %, is inside LVS; DRC flags the one-step-short li1 spacing, li1 width and met1 enclosure in
both tools, each on its own rule only.
