# Figures not yet met

One row per figure that does not yet meet its target. CI prints this file on every run;
no release is cut while it holds a row.

| figure | target | measured | why |
|---|---|---|---|
| `oxrail__nand2_1 Bennett energy, ramps >= 8000 ns` (reports/characterisation.md: the minimum-energy ramps of A=0,B=0, A=0,B=1 and A=1,B=0, 10 to 100 us, and the bench's 0.8 T and 1.25 T beside them) | each figure reproduced by the independent bench (tests/bench) within its gate (1 % + 0.02 aJ), and the bench's own halved-step re-run within half of it | minima -0.3988 aJ (A=0,B=0, 100 us: below zero, the floor itself) against 11.43 simulated by the bench, 21.07 against 21.87 (A=1,B=0, 100 us); a one-off halved-step re-run of every Bennett deck of the bench moved A=0,B=0 at 100 us from 11.43 to 13.30 aJ (28 x half the gate), A=0,B=1 at 10 us from 0.4172 to 0.4657 (4.0 x) and at 8 us from 0.4855 to 0.4529 (2.6 x), nothing below 8000 ns past half the gate (the 300 and 1000 ns columns and A=1,B=1's minimum at 733.6 ns agree and settle) | at microsecond cycles the dissipated energy is aJ, of the order of the sources' current rounding (a few fA in the R+C netlist, measured in `.op`) integrated over the cycle, and of what the series stack's inner node holds between the nfets; char/ and the bench integrate it in decks of different copies. The bench lists these entries under UNMET.md instead of failing them (tests/bench/bench.tcl `bn_unmet`); without this row they fail again. Next: a C-only extraction (no sub-ohm resistors) or the devices' own currents for the energy, then the same comparison |
| `oxrail__nor2_1 Bennett energy, ramps >= 3000 ns` (reports/characterisation.md: the minimum-energy ramps of 11 and 39 us) | the bench's halved-step re-run of those entries within half its gate (0.5 % + 0.01 aJ) | a one-off halved-step re-run of every Bennett deck of the bench: A=0,B=0 at 8872 ns (0.8 T of its 11.09 us minimum) 1.0256 aJ, 1.0416 with the step halved (1.6 %, 1.07 x half the gate); the stage's own re-run (the slowest deck, A=1,B=0 at 31 to 49 us) and the comparison with the report are within their gates | the same floor as the NAND2 row: about 1 aJ of dissipation over an 18 to 28 us cycle (A=0,B=0), of the order of the sources' current rounding integrated over it. Listed by the bench instead of failed (`bn_unmet`), failed again without this row |
| `oxrail__mux2_1 Y transition at max_transition and max_capacitance` | Y's 20-80 % transition at input slew 1.5 ns (max_transition) and load 0.05 pF (max_capacitance) within 1.5 ns, every corner (the bench's limits gate) | A0->Y and A1->Y rise_transition 1.846 ns at tt, 1.971 at ss, 1.782 at ff | a transmission gate passes its data input's edge: Y can never be faster than the 1.5 ns input slew, and its on-resistance into 50 fF slows it more. Next: the data pins' own max_transition in the Liberty (below the library's), and the gate reading each pin's limit; or a buffered mux. Listed by the bench instead of failed, failed again without this row |
| `oxrail__cinv_1 Y transition at max_transition and max_capacitance` | as above | at ss: A->Y rise_transition 1.514 ns, C->Y 1.603 ns (tt and ff within 1.5 ns) | its output leaves through the level-2 transmission gate (an x1 inverter's pfet in series with the TG's): at ss into 50 fF it is just past the limit. Next: a larger level-2 stage or a lower max_capacitance on Y with the gate reading it. Listed by the bench instead of failed, failed again without this row |
