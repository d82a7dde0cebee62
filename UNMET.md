# Figures not yet met

One row per figure that does not yet meet its target. CI prints this file on every run;
no release is cut while it holds a row. Each cell and planted fault of the roster
(../shared/spec/library.tcl) not built yet is one row, its name alone in backticks, with the reason
"not built yet" (stage spec checks it; what "built" means: docs/tests.md, The roster).

| figure | target | measured | why |
|---|---|---|---|
| `oxrail__nand2_1 Bennett energy, ramps >= 300 ns` (reports/characterisation.md: the Bennett sweep at 300 and 1000 ns and the minimum-energy ramps, 9.6 to 93 us) | each figure reproduced by the independent bench (tests/bench) within its gate (1 % + 0.02 aJ), and the bench's own halved-step re-run within half of it | A=0,B=0: 5.079 aJ against 5.153 at 300 ns, 1.556 against 1.809 at 1000 ns; minima 0.2477 aJ against 2.823 (A=0,B=0, 11 us), 0.5197 against 0.5577 (A=0,B=1, 9.6 us), 22.41 against 22.84 (A=1,B=0, 93 us); the bench's halved step moves A=1,B=0 at 93 us by 3 % | at microsecond cycles the dissipated energy is aJ, of the order of the sources' current rounding (a few fA in the R+C netlist, measured in `.op`) integrated over the cycle, and of what the series stack's inner node holds between the nfets; char/ and the bench integrate it in decks of different copies. The bench lists these entries under UNMET.md instead of failing them (tests/bench/bench.tcl `bn_unmet`); without this row they fail again. Next: a C-only extraction (no sub-ohm resistors) or the devices' own currents for the energy, then the same comparison |
| `oxrail__nor2_1 Bennett energy, ramps >= 3000 ns` (reports/characterisation.md: the minimum-energy ramps of 9 to 12 us) | the bench's halved-step re-run of those entries within half its gate (0.5 % + 0.01 aJ) | A=0,B=0 at 9168 ns: 1.0261 aJ, 1.0109 with the step halved (1.5 %); at 11460 ns: 1.0037, 0.9860 (1.8 %) | the same floor as the NAND2 row: about 1 aJ of dissipation over a 37 to 46 us cycle; the step-halved run integrates the sources' rounding over twice as many steps. Listed by the bench instead of failed (`bn_unmet`), failed again without this row |
| `oxrail__cinv_1 Bennett energy, ramps >= 1000 ns` (reports/characterisation.md: the Bennett sweep at 1000 ns and the minimum-energy ramps of 1.2 and 1.4 us) | the bench's halved-step re-run of those entries within half its gate (0.5 % + 0.01 aJ) | A=0,C=0 at 1757.5 ns: of it PC + NC 4.634 aJ, 4.581 with the step halved (1.1 %); A=1,C=1 at 1000 ns: 3.423, 3.390 (0.95 %); one copy alone at 1757.5 ns dissipates 7.498, 7.457, 7.489, 7.490 aJ at max step 0.25, 0.125, 0.0625, 0.031 ns: it does not settle as the step shrinks | the same floor as the NAND2 and NOR2 rows: a few aJ dissipated over a 4 to 7 us cycle of four ramps, of the order of the sources' current rounding integrated over it (the same copy moves 0.2 % with the other copies of its deck). Listed by the bench instead of failed (`bn_unmet`), failed again without this row |
| `oxrail__mux2_1 Y transition at max_transition and max_capacitance` | Y's 20-80 % transition at input slew 1.5 ns (max_transition) and load 0.05 pF (max_capacitance) within 1.5 ns, every corner (the bench's limits gate) | A0->Y and A1->Y rise_transition 1.846 ns at tt, 1.971 at ss, 1.782 at ff | a transmission gate passes its data input's edge: Y can never be faster than the 1.5 ns input slew, and its on-resistance into 50 fF slows it more. Next: the data pins' own max_transition in the Liberty (below the library's), and the gate reading each pin's limit; or a buffered mux. Listed by the bench instead of failed, failed again without this row |
| `oxrail__cinv_1 Y transition at max_transition and max_capacitance` | as above | at ss: A->Y rise_transition 1.514 ns, C->Y 1.603 ns (tt and ff within 1.5 ns) | its output leaves through the level-2 transmission gate (an x1 inverter's pfet in series with the TG's): at ss into 50 fF it is just past the limit. Next: a larger level-2 stage or a lower max_capacitance on Y with the gate reading it. Listed by the bench instead of failed, failed again without this row |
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
