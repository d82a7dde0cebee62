# Figures not yet met

One row per figure that does not yet meet its target. CI prints this file on every run;
no release is cut while it holds a row. Each cell and planted fault of the roster
(../shared/spec/library.tcl) not built yet is one row, its name alone in backticks, with the reason
"not built yet" (stage spec checks it; what "built" means: docs/tests.md, The roster).

| figure | target | measured | why |
|---|---|---|---|
| `oxrail__nand2_1 Bennett energy, ramps >= 8000 ns` (reports/characterisation.md: the minimum-energy ramps of A=0,B=0, A=0,B=1 and A=1,B=0, 10 to 100 us, and the bench's 0.8 T and 1.25 T beside them) | each figure reproduced by the independent bench (tests/bench) within its gate (1 % + 0.02 aJ), and the bench's own halved-step re-run within half of it | minima -0.3988 aJ (A=0,B=0, 100 us: below zero, the floor itself) against 11.43 simulated by the bench, 21.07 against 21.87 (A=1,B=0, 100 us); a one-off halved-step re-run of every Bennett deck of the bench moved A=0,B=0 at 100 us from 11.43 to 13.30 aJ (28 x half the gate), A=0,B=1 at 10 us from 0.4172 to 0.4657 (4.0 x) and at 8 us from 0.4855 to 0.4529 (2.6 x), nothing below 8000 ns past half the gate (the 300 and 1000 ns columns and A=1,B=1's minimum at 733.6 ns agree and settle) | at microsecond cycles the dissipated energy is aJ, of the order of the sources' current rounding (a few fA in the R+C netlist, measured in `.op`) integrated over the cycle, and of what the series stack's inner node holds between the nfets; char/ and the bench integrate it in decks of different copies. The bench lists these entries under UNMET.md instead of failing them (tests/bench/compare.tcl `bn_unmet`); without this row they fail again. Next: a C-only extraction (no sub-ohm resistors) or the devices' own currents for the energy, then the same comparison |
| `oxrail__nor2_1 Bennett energy, ramps >= 3000 ns` (reports/characterisation.md: the minimum-energy ramps of 11 and 39 us) | the bench's halved-step re-run of those entries within half its gate (0.5 % + 0.01 aJ) | a one-off halved-step re-run of every Bennett deck of the bench: A=0,B=0 at 8872 ns (0.8 T of its 11.09 us minimum) 1.0256 aJ, 1.0416 with the step halved (1.6 %, 1.07 x half the gate); the stage's own re-run (the slowest deck, A=1,B=0 at 31 to 49 us) and the comparison with the report are within their gates | the same floor as the NAND2 row: about 1 aJ of dissipation over an 18 to 28 us cycle (A=0,B=0), of the order of the sources' current rounding integrated over it. Listed by the bench instead of failed (`bn_unmet`), failed again without this row |
| `oxrail__cinv_1 count budget` | its ngspice work over `make test` (time points x circuit equations, the stages' ledgers) within tests/budget.tcl, 125583374: the share at which the roster's 19 cells fit 50 minutes on 2 cores (tests/calibrate_budget.tcl, from a whole measured 2-core run) | 1065311533: the characterisation 599 M, the bench 433 M, the rest 33 M (stage liberty's off-grid and history decks 27 M) | every arc state of its two inputs (two each) is simulated: in char/ a deck a slew and load of 12 x 9 tables (the grid the interpolation needs: docs/design.md, How the Liberty figures are measured) at 3 corners, each arc state a rising and a falling edge from the operating point in instances of their own (648 decks; the A deck at tt solves 519 circuit equations over 3169 time points, the inverter's 53); in the bench a copy a state and point at 3 corners, stepped for the fastest copy of a deck, its ff decks re-run at half the step (the hardest two-level cell: 136 M). Listed by stage budget instead of failed (`ox_budget_verdict`), failed again without this row. Next: a grid of its own for each table, dense only where that table bends (Liberty allows one per table; the bend is measured by stage liberty's `lib_bend_cells`); the bench's slowest-load copies in decks of their own at a coarser step |
| `oxrail__mux2_1 count budget` | as above | 683472665: the characterisation 386 M (with its limits' confirming decks), the bench 281 M, the rest 17 M | its four inputs have two arc states each, simulated as the cinv's; the bench re-runs its ff decks at half the step (the level-0 cell). Listed, not failed, as above. Next: as above |
| `oxrail__nor2_1 count budget` | as above | 286807622: the characterisation 157 M, the bench 120 M (its ff decks re-run at half the step, the hardest one-level cell), the rest 10 M | one arc state an input, but 12 x 9 tables at 3 corners (its A deck 137 circuit equations), and the bench's decks as above. Listed, not failed, as above. Next: as above |
| `oxrail__nand2_1 count budget` | as above | 158057213: the characterisation 104 M, the bench 47 M, the rest 7 M | one arc state an input, 12 x 9 tables at 3 corners (its A deck 91 circuit equations over 3169 time points); on the 7 x 7 grid with an edge 10 ns after the other in one instance it was within the budget. Listed, not failed, as above. Next: as above |
| `oxrail__inv_4` | the roster's cell built (../shared/spec/library.tcl): lab 06, labs/06_*/ with its schematic, layout source, function.txt and check.tcl; LEF, Liberty at every corner, Verilog; every stage testing it | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__nand3_1` | as above, lab 07 | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__nand4_1` | as above, lab 08 | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__nand8_1` | as above, lab 09 | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__and2_1` | as above, lab 10 (with oxrail__or2_1), two rows high | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__or2_1` | as above, lab 10 (with oxrail__and2_1), two rows high | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__xor2_1` | as above, lab 11, two rows high | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__ecrl_buf_1` | as above, lab 12 (with oxrail__pfal_buf_1), ECRL on a 4-phase clock | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__pfal_buf_1` | as above, lab 12 (with oxrail__ecrl_buf_1), PFAL on a 4-phase clock | not in the project: no lab folder, no views (stage spec, roster) | not built yet |
| `oxrail__dff_1` | the roster's cell built: cells/oxrail__dff_1/ with its schematic and layout source; LEF, Liberty at every corner with its sequential arcs, Verilog; every stage testing it | not in the project: no cell folder, no views (stage spec, roster) | not built yet |
| `oxrail__dlat_1` | as oxrail__dff_1, cells/oxrail__dlat_1/ | not in the project: no cell folder, no views (stage spec, roster) | not built yet |
| `oxrail__tie_1` | the roster's physical cell built: cells/oxrail__tie_1/ with its schematic and layout source; LEF, Liberty at every corner (no timing arcs), Verilog; a stated DC test | not in the project: no cell folder, no views (stage spec, roster) | not built yet |
| `oxrail__fill_1` | as oxrail__tie_1, cells/oxrail__fill_1/ (rails and power clock stripes continue) | not in the project: no cell folder, no views (stage spec, roster) | not built yet |
