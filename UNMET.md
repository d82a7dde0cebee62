# Figures not yet met

One row per figure that does not yet meet its target. CI prints this file on every run;
no release is cut while it holds a row.

| figure | target | measured | why |
|---|---|---|---|
| `oxrail__nand2_1 Bennett energy, ramps >= 300 ns` (reports/characterisation.md: the Bennett sweep at 300 and 1000 ns and the minimum-energy ramps, 9.6 to 93 us) | each figure reproduced by the independent bench (tests/bench) within its gate (1 % + 0.02 aJ), and the bench's own halved-step re-run within half of it | A=0,B=0: 5.079 aJ against 5.153 at 300 ns, 1.556 against 1.809 at 1000 ns; minima 0.2477 aJ against 2.823 (A=0,B=0, 11 us), 0.5197 against 0.5577 (A=0,B=1, 9.6 us), 22.41 against 22.84 (A=1,B=0, 93 us); the bench's halved step moves A=1,B=0 at 93 us by 3 % | at microsecond cycles the dissipated energy is aJ, of the order of the sources' current rounding (a few fA in the R+C netlist, measured in `.op`) integrated over the cycle, and of what the series stack's inner node holds between the nfets; char/ and the bench integrate it in decks of different copies. The bench lists these entries under UNMET.md instead of failing them (tests/bench/bench.tcl `bn_unmet`); without this row they fail again. Next: a C-only extraction (no sub-ohm resistors) or the devices' own currents for the energy, then the same comparison |
| `oxrail__nor2_1 Bennett energy, ramps >= 3000 ns` (reports/characterisation.md: the minimum-energy ramps of 9 to 12 us) | the bench's halved-step re-run of those entries within half its gate (0.5 % + 0.01 aJ) | A=0,B=0 at 9168 ns: 1.0261 aJ, 1.0109 with the step halved (1.5 %); at 11460 ns: 1.0037, 0.9860 (1.8 %) | the same floor as the NAND2 row: about 1 aJ of dissipation over a 37 to 46 us cycle; the step-halved run integrates the sources' rounding over twice as many steps. Listed by the bench instead of failed (`bn_unmet`), failed again without this row |
