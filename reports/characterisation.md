# oxrail characterisation

Written by `tclsh char/report.tcl` from its own ngspice runs (sky130 models: the section's parameters and 1.8 V FET
models of the kit's `libs.tech/combined/sky130.lib.spice`, gathered by scripts/spice_models.tcl). oxrail cells: extracted R+C netlists `build/cells/<cell>.rc.spice`;
kit cells: `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, on the same benches (`char/charlib.tcl`).

## Full rails (PC = VDD, NC = 0; kit VPWR = VDD, VGND = 0)

Input ramp linear, slew 0.05 ns (20-80 %), load 5.0 fF. Delays 50 % -> 50 %, transitions 20-80 %.
One row per arc state: an input that switches the output in several states of the other inputs has a row for
each, named by its Liberty `when`, those inputs held at its levels.
Cin: charge the input source gives during its 0-100 % ramp / VDD (mean of rise and fall). Energy: from the supply
(every PC / VPWR) over one input cycle (rise and fall) with the load (a level-0 cell: from PC alone, its load is charged through its data inputs). Leakage: mean over input vectors of the power
delivered by every source (supply, ground, bias, inputs), `.op` with gmin 1e-18, oxrail cells on their
extraction without parasitics (`build/cells/<cell>.lvs.spice`, the same devices and junction areas).

### tt_025C_1v80 (tt, 25 C, 1.80 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__cinv_1 | 28.152 | A->Y when !C | 194.9 | 177.4 | 193.1 | 74.4 | 6.718 | 71.17 | 8.735 |
| oxrail__cinv_1 | 28.152 | A->Y when C | 167.5 | 92.8 | 204.0 | 73.8 | 6.679 | 71.30 | 8.735 |
| oxrail__cinv_1 | 28.152 | C->Y when !A | 129.8 | 140.3 | 188.0 | 97.8 | 5.605 | 56.16 | 8.735 |
| oxrail__cinv_1 | 28.152 | C->Y when A | 150.8 | 72.9 | 179.1 | 64.3 | 6.039 | 45.48 | 8.735 |
| oxrail__inv_1 | 8.446 | A->Y | 86.1 | 48.2 | 78.8 | 33.9 | 2.513 | 24.11 | 1.456 |
| oxrail__mux2_1 | 8.446 | A0->Y when !A1&!S&S_N | 43.5 | 39.7 | 103.3 | 46.6 | 6.406 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | A0->Y when A1&!S&S_N | 43.5 | 39.7 | 103.3 | 46.6 | 6.406 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | A1->Y when !A0&S&!S_N | 43.4 | 39.7 | 103.2 | 46.6 | 6.363 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | A1->Y when A0&S&!S_N | 43.4 | 39.7 | 103.2 | 46.6 | 6.363 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when !A0&A1 | 59.8 | 46.9 | 79.4 | 37.6 | 2.397 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when A0&!A1 | 59.6 | 46.4 | 79.5 | 37.7 | 3.191 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when !A0&A1 | 59.8 | 46.9 | 79.4 | 37.6 | 3.557 | -0.00 | 2.807 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when A0&!A1 | 59.6 | 46.4 | 79.5 | 37.7 | 2.716 | -0.00 | 2.807 |
| oxrail__nand2_1 | 8.446 | A->Y | 83.0 | 60.4 | 73.1 | 49.7 | 2.621 | 25.80 | 1.439 |
| oxrail__nand2_1 | 8.446 | B->Y | 93.2 | 64.4 | 82.1 | 49.5 | 2.672 | 29.12 | 1.439 |
| oxrail__nor2_1 | 8.446 | A->Y | 155.0 | 48.8 | 137.7 | 33.3 | 3.789 | 34.31 | 2.806 |
| oxrail__nor2_1 | 8.446 | B->Y | 124.7 | 43.8 | 137.6 | 28.1 | 3.040 | 26.17 | 2.806 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 69.8 | 40.4 | 58.5 | 26.8 | 1.801 | 19.37 | 1.473 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when !A1&!S | 115.2 | 195.7 | 61.9 | 56.8 | 0.868 | 30.23 | 6.714 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when A1&!S | 116.3 | 222.5 | 63.2 | 51.0 | 0.875 | 30.31 | 6.714 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when !A0&S | 115.3 | 195.7 | 61.9 | 56.8 | 0.868 | 30.25 | 6.714 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when A0&S | 116.4 | 222.6 | 63.2 | 51.0 | 0.875 | 30.31 | 6.714 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when !A0&A1 | 116.2 | 233.6 | 61.9 | 50.9 | 1.970 | 36.31 | 6.714 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when A0&!A1 | 165.6 | 244.2 | 62.0 | 51.0 | 1.939 | 36.79 | 6.714 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | A->Y | 72.4 | 54.6 | 61.2 | 43.4 | 1.724 | 20.43 | 1.484 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | B->Y | 80.4 | 56.7 | 68.0 | 43.0 | 1.809 | 22.87 | 1.484 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | A->Y | 133.4 | 45.3 | 126.2 | 29.9 | 1.793 | 23.88 | 1.516 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | B->Y | 119.5 | 41.8 | 126.2 | 27.3 | 1.712 | 20.57 | 1.516 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when !B | 140.2 | 132.8 | 127.3 | 36.4 | 3.646 | 34.62 | 2.484 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when B | 155.5 | 64.6 | 141.1 | 49.6 | 3.609 | 27.59 | 2.484 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when !A | 144.1 | 117.8 | 141.1 | 36.7 | 3.435 | 32.79 | 2.484 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when A | 139.1 | 62.5 | 127.2 | 49.5 | 3.055 | 24.74 | 2.484 |

### ss_100C_1v60 (ss, 100 C, 1.60 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__cinv_1 | 28.152 | A->Y when !C | 285.2 | 255.9 | 278.5 | 119.5 | 6.548 | 57.72 | 25.280 |
| oxrail__cinv_1 | 28.152 | A->Y when C | 239.0 | 136.8 | 294.6 | 120.1 | 6.540 | 57.72 | 25.280 |
| oxrail__cinv_1 | 28.152 | C->Y when !A | 189.0 | 200.7 | 273.9 | 150.0 | 5.466 | 44.58 | 25.280 |
| oxrail__cinv_1 | 28.152 | C->Y when A | 212.4 | 105.8 | 256.7 | 105.2 | 5.859 | 36.91 | 25.280 |
| oxrail__inv_1 | 8.446 | A->Y | 112.8 | 65.2 | 107.6 | 48.9 | 2.438 | 19.50 | 5.280 |
| oxrail__mux2_1 | 8.446 | A0->Y when !A1&!S&S_N | 61.4 | 52.4 | 129.7 | 59.9 | 5.510 | 0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | A0->Y when A1&!S&S_N | 61.4 | 52.4 | 129.7 | 59.9 | 5.510 | 0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | A1->Y when !A0&S&!S_N | 61.3 | 52.4 | 129.6 | 59.9 | 5.467 | 0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | A1->Y when A0&S&!S_N | 61.3 | 52.4 | 129.6 | 59.9 | 5.467 | 0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when !A0&A1 | 80.5 | 61.9 | 109.5 | 54.2 | 2.483 | -0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when A0&!A1 | 80.0 | 61.2 | 109.5 | 54.2 | 3.122 | 0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when !A0&A1 | 80.5 | 61.9 | 109.5 | 54.2 | 3.480 | -0.00 | 9.018 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when A0&!A1 | 80.0 | 61.2 | 109.5 | 54.2 | 2.809 | 0.00 | 9.018 |
| oxrail__nand2_1 | 8.446 | A->Y | 107.7 | 89.0 | 99.0 | 80.1 | 2.542 | 20.92 | 5.190 |
| oxrail__nand2_1 | 8.446 | B->Y | 121.0 | 96.8 | 110.4 | 80.1 | 2.604 | 23.52 | 5.190 |
| oxrail__nor2_1 | 8.446 | A->Y | 220.9 | 65.1 | 197.7 | 47.2 | 3.692 | 27.69 | 6.710 |
| oxrail__nor2_1 | 8.446 | B->Y | 177.4 | 57.7 | 197.7 | 38.8 | 2.944 | 21.16 | 6.710 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 90.4 | 54.0 | 80.3 | 36.9 | 1.720 | 15.55 | 2.814 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when !A1&!S | 177.6 | 323.5 | 87.6 | 89.4 | 0.817 | 23.94 | 4.410 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when A1&!S | 180.5 | 365.9 | 90.5 | 78.9 | 0.820 | 23.99 | 4.410 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when !A0&S | 177.8 | 323.4 | 87.5 | 89.4 | 0.816 | 23.95 | 4.410 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when A0&S | 180.8 | 366.0 | 90.4 | 78.9 | 0.820 | 23.99 | 4.410 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when !A0&A1 | 182.2 | 382.5 | 87.5 | 78.9 | 1.833 | 28.64 | 4.410 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when A0&!A1 | 258.1 | 405.6 | 87.6 | 79.1 | 1.801 | 28.98 | 4.410 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | A->Y | 94.3 | 81.1 | 84.1 | 71.0 | 1.653 | 16.44 | 2.706 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | B->Y | 104.7 | 86.2 | 92.8 | 71.0 | 1.746 | 18.29 | 2.706 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | A->Y | 188.1 | 61.4 | 180.2 | 43.1 | 1.723 | 19.17 | 2.852 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | B->Y | 168.0 | 56.1 | 180.2 | 38.4 | 1.645 | 16.50 | 2.852 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when !B | 202.8 | 193.0 | 181.9 | 54.6 | 3.487 | 27.69 | 7.702 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when B | 219.6 | 99.2 | 200.2 | 82.0 | 3.494 | 22.14 | 7.702 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when !A | 209.5 | 171.1 | 200.3 | 55.0 | 3.285 | 26.21 | 7.702 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when A | 197.3 | 94.3 | 181.8 | 81.9 | 2.975 | 19.90 | 7.702 |

### ff_n40C_1v95 (ff, -40 C, 1.95 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__cinv_1 | 28.152 | A->Y when !C | 153.2 | 138.9 | 158.4 | 51.5 | 6.908 | 81.49 | 28.350 |
| oxrail__cinv_1 | 28.152 | A->Y when C | 136.6 | 68.5 | 167.0 | 50.1 | 6.829 | 81.73 | 28.350 |
| oxrail__cinv_1 | 28.152 | C->Y when !A | 101.0 | 112.0 | 151.9 | 72.1 | 5.760 | 65.70 | 28.350 |
| oxrail__cinv_1 | 28.152 | C->Y when A | 123.5 | 54.8 | 146.3 | 44.7 | 6.241 | 52.10 | 28.350 |
| oxrail__inv_1 | 8.446 | A->Y | 75.3 | 37.2 | 69.3 | 27.7 | 2.597 | 27.71 | 4.725 |
| oxrail__mux2_1 | 8.446 | A0->Y when !A1&!S&S_N | 32.1 | 31.4 | 92.5 | 39.9 | 7.196 | -0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | A0->Y when A1&!S&S_N | 32.1 | 31.4 | 92.5 | 39.9 | 7.196 | -0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | A1->Y when !A0&S&!S_N | 32.0 | 31.4 | 92.5 | 39.9 | 7.152 | 0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | A1->Y when A0&S&!S_N | 32.0 | 31.4 | 92.5 | 39.9 | 7.152 | 0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when !A0&A1 | 49.3 | 37.0 | 69.2 | 30.3 | 2.306 | -0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | S (and !S on S_N)->Y when A0&!A1 | 49.1 | 36.6 | 69.2 | 30.4 | 3.264 | -0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when !A0&A1 | 49.3 | 37.0 | 69.2 | 30.3 | 3.638 | -0.00 | 9.447 |
| oxrail__mux2_1 | 8.446 | S_N (and !S_N on S)->Y when A0&!A1 | 49.1 | 36.6 | 69.2 | 30.4 | 2.620 | -0.00 | 9.447 |
| oxrail__nand2_1 | 8.446 | A->Y | 72.6 | 44.9 | 63.8 | 36.1 | 2.708 | 29.55 | 4.526 |
| oxrail__nand2_1 | 8.446 | B->Y | 81.6 | 47.1 | 72.1 | 34.9 | 2.738 | 33.42 | 4.526 |
| oxrail__nor2_1 | 8.446 | A->Y | 117.7 | 39.0 | 105.9 | 27.7 | 3.891 | 39.05 | 7.574 |
| oxrail__nor2_1 | 8.446 | B->Y | 96.0 | 34.5 | 105.7 | 24.1 | 3.142 | 30.10 | 7.574 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 61.6 | 30.1 | 52.6 | 23.3 | 1.900 | 22.47 | 4.744 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when !A1&!S | 88.8 | 136.6 | 53.9 | 40.8 | 0.928 | 35.36 | 16.497 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A0->X when A1&!S | 88.8 | 155.8 | 54.5 | 37.9 | 0.929 | 35.43 | 16.497 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when !A0&S | 88.8 | 136.6 | 53.9 | 40.8 | 0.928 | 35.37 | 16.497 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | A1->X when A0&S | 88.8 | 155.8 | 54.5 | 38.0 | 0.929 | 35.43 | 16.497 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when !A0&A1 | 88.2 | 163.2 | 53.9 | 37.9 | 2.063 | 42.65 | 16.497 |
| sky130_fd_sc_hd__mux2_1 | 11.261 | S->X when A0&!A1 | 126.9 | 166.1 | 53.9 | 37.9 | 2.025 | 43.25 | 16.497 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | A->Y | 63.7 | 39.8 | 54.7 | 31.6 | 1.805 | 23.61 | 4.760 |
| sky130_fd_sc_hd__nand2_1 | 3.754 | B->Y | 71.1 | 40.7 | 61.0 | 30.0 | 1.871 | 26.52 | 4.760 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | A->Y | 109.3 | 34.5 | 104.3 | 25.0 | 1.859 | 27.58 | 4.815 |
| sky130_fd_sc_hd__nor2_1 | 3.754 | B->Y | 98.1 | 31.4 | 104.2 | 23.4 | 1.794 | 23.86 | 4.815 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when !B | 109.5 | 102.9 | 105.0 | 27.4 | 3.765 | 40.09 | 7.335 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | A->X when B | 127.1 | 45.9 | 117.1 | 33.9 | 3.690 | 31.85 | 7.335 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when !A | 111.5 | 91.1 | 117.1 | 27.7 | 3.489 | 38.02 | 7.335 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | B->X when A | 113.2 | 45.0 | 105.0 | 34.9 | 3.123 | 28.47 | 7.335 |

## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)

Inputs held at full levels, 5.0 fF on Y. One cycle: PC and NC rest at 0.9 V, ramp out to 1.80 V / 0 V
over the ramp time, hold 10.0 ns, ramp back, rest 10.0 ns. Two cycles simulated, gmin 1e-18;
the energy is that delivered over the second cycle (rest to rest, so stored energy cancels and what remains is
dissipated) by all sources: PC and NC, plus the VDD bias and the input sources, which feed the cell too (both shown).
Max time step: the ramp / 1000; where that exceeds 0.2 ns, PWL points on the clocks graded from every corner
(0.2 ns from it, then gaps doubling up to the max step) resolve the corners, the hold and the rest.
Residual: V(Y) at the end of the second cycle's rest (clocks back at 0.9 V); it is measured, not judged.
Gate: the dissipated energy falls at every step up to 300 ns (tech/signoff.tcl); past it, leakage over the
longer cycle may win, and the minimum-energy ramp below says where.

- oxrail__mux2_1 is a level-0 cell (no device on its clocks): its selects (S_N S) are held at full levels, its data inputs are driven as a Bennett-clocked upstream output (from 0.9 V out to their level and back with the clocks), each from its own source; "of it PC + NC" counts those data-input sources too
- oxrail__cinv_1 has 2 clock pairs (PC1/NC1, PC2/NC2): each ramps out over the ramp time after the one before it, all hold, and they ramp back in reverse order, so its cycle holds twice as many ramps; "of it PC + NC" is every pair
Vectors: the valid ones (a complement pair of function.txt is never equal).

| cell | vector | quantity | 1 ns | 3 ns | 10 ns | 30 ns | 100 ns | 300 ns | 1000 ns |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | A=0 | dissipated fJ | 1.042 | 0.4575 | 0.1783 | 0.07101 | 0.02405 | 0.008488 | 0.002624 |
| oxrail__inv_1 | A=0 | of it PC + NC fJ | 1.042 | 0.4575 | 0.1783 | 0.07101 | 0.02406 | 0.008489 | 0.00262 |
| oxrail__inv_1 | A=0 | residual V(Y) V | 0.901 | 0.901 | 0.901 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__inv_1 | A=1 | dissipated fJ | 0.2985 | 0.1083 | 0.03423 | 0.0117 | 0.003631 | 0.001432 | 0.001127 |
| oxrail__inv_1 | A=1 | of it PC + NC fJ | 0.2985 | 0.1083 | 0.03418 | 0.01164 | 0.003522 | 0.001165 | 0.0003018 |
| oxrail__inv_1 | A=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__inv_1 | mean | dissipated fJ | 0.6703 | 0.2829 | 0.1062 | 0.04135 | 0.01384 | 0.00496 | 0.001875 |
| oxrail__nand2_1 | A=0,B=0 | dissipated fJ | 0.7393 | 0.3169 | 0.1186 | 0.04524 | 0.01473 | 0.005065 | 0.001545 |
| oxrail__nand2_1 | A=0,B=0 | of it PC + NC fJ | 0.7393 | 0.3169 | 0.1186 | 0.04524 | 0.01474 | 0.005064 | 0.00154 |
| oxrail__nand2_1 | A=0,B=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nand2_1 | A=0,B=1 | dissipated fJ | 1.049 | 0.4612 | 0.1801 | 0.07187 | 0.02438 | 0.008601 | 0.002666 |
| oxrail__nand2_1 | A=0,B=1 | of it PC + NC fJ | 1.049 | 0.4612 | 0.1801 | 0.07188 | 0.02439 | 0.008602 | 0.002661 |
| oxrail__nand2_1 | A=0,B=1 | residual V(Y) V | 0.901 | 0.901 | 0.901 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nand2_1 | A=1,B=0 | dissipated fJ | 1.259 | 0.6237 | 0.2898 | 0.1413 | 0.07121 | 0.04552 | 0.03378 |
| oxrail__nand2_1 | A=1,B=0 | of it PC + NC fJ | 1.259 | 0.6237 | 0.2898 | 0.1413 | 0.07123 | 0.04552 | 0.03379 |
| oxrail__nand2_1 | A=1,B=0 | residual V(Y) V | 0.902 | 0.902 | 0.901 | 0.901 | 0.900 | 0.900 | 0.900 |
| oxrail__nand2_1 | A=1,B=1 | dissipated fJ | 0.6479 | 0.2404 | 0.07749 | 0.02675 | 0.008318 | 0.003208 | 0.002323 |
| oxrail__nand2_1 | A=1,B=1 | of it PC + NC fJ | 0.6479 | 0.2404 | 0.07741 | 0.02664 | 0.008108 | 0.002691 | 0.0007207 |
| oxrail__nand2_1 | A=1,B=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nand2_1 | mean | dissipated fJ | 0.924 | 0.4106 | 0.1665 | 0.07129 | 0.02966 | 0.0156 | 0.01008 |
| oxrail__nor2_1 | A=0,B=0 | dissipated fJ | 2.473 | 1.06 | 0.397 | 0.1543 | 0.05161 | 0.01815 | 0.005614 |
| oxrail__nor2_1 | A=0,B=0 | of it PC + NC fJ | 2.473 | 1.06 | 0.397 | 0.1543 | 0.05164 | 0.01816 | 0.005605 |
| oxrail__nor2_1 | A=0,B=0 | residual V(Y) V | 0.902 | 0.902 | 0.901 | 0.901 | 0.900 | 0.900 | 0.900 |
| oxrail__nor2_1 | A=0,B=1 | dissipated fJ | 0.4019 | 0.1486 | 0.0479 | 0.01657 | 0.005214 | 0.00216 | 0.00198 |
| oxrail__nor2_1 | A=0,B=1 | of it PC + NC fJ | 0.4018 | 0.1486 | 0.04784 | 0.01648 | 0.00502 | 0.001651 | 0.0004031 |
| oxrail__nor2_1 | A=0,B=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nor2_1 | A=1,B=0 | dissipated fJ | 0.6195 | 0.3904 | 0.2567 | 0.1869 | 0.1334 | 0.1027 | 0.08194 |
| oxrail__nor2_1 | A=1,B=0 | of it PC + NC fJ | 0.6195 | 0.3904 | 0.2567 | 0.1869 | 0.1334 | 0.1027 | 0.08185 |
| oxrail__nor2_1 | A=1,B=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nor2_1 | A=1,B=1 | dissipated fJ | 0.1559 | 0.05458 | 0.01684 | 0.005739 | 0.001895 | 0.001048 | 0.001645 |
| oxrail__nor2_1 | A=1,B=1 | of it PC + NC fJ | 0.1558 | 0.0545 | 0.01678 | 0.005645 | 0.001687 | 0.0005298 | 6.441e-05 |
| oxrail__nor2_1 | A=1,B=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__nor2_1 | mean | dissipated fJ | 0.9125 | 0.4135 | 0.1796 | 0.09089 | 0.04804 | 0.03102 | 0.02279 |
| oxrail__mux2_1 | A0=0,A1=0,S=0,S_N=1 | dissipated fJ | 0.3343 | 0.1221 | 0.03883 | 0.01334 | 0.004217 | 0.001843 | 0.001946 |
| oxrail__mux2_1 | A0=0,A1=0,S=0,S_N=1 | of it PC + NC fJ | 0.3342 | 0.1221 | 0.03875 | 0.01323 | 0.004003 | 0.001311 | 0.0002991 |
| oxrail__mux2_1 | A0=0,A1=0,S=0,S_N=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=0,A1=0,S=1,S_N=0 | dissipated fJ | 0.3342 | 0.1221 | 0.03883 | 0.01334 | 0.004217 | 0.001843 | 0.001946 |
| oxrail__mux2_1 | A0=0,A1=0,S=1,S_N=0 | of it PC + NC fJ | 0.3342 | 0.1221 | 0.03875 | 0.01323 | 0.004003 | 0.001311 | 0.0002991 |
| oxrail__mux2_1 | A0=0,A1=0,S=1,S_N=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=0,A1=1,S=0,S_N=1 | dissipated fJ | 0.361 | 0.1318 | 0.04187 | 0.01434 | 0.004437 | 0.001706 | 0.001225 |
| oxrail__mux2_1 | A0=0,A1=1,S=0,S_N=1 | of it PC + NC fJ | 0.361 | 0.1318 | 0.04183 | 0.01428 | 0.004329 | 0.001439 | 0.0003984 |
| oxrail__mux2_1 | A0=0,A1=1,S=0,S_N=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=0,A1=1,S=1,S_N=0 | dissipated fJ | 1.183 | 0.4835 | 0.1623 | 0.0556 | 0.01689 | 0.005862 | 0.002473 |
| oxrail__mux2_1 | A0=0,A1=1,S=1,S_N=0 | of it PC + NC fJ | 1.183 | 0.4835 | 0.1623 | 0.05556 | 0.01678 | 0.005596 | 0.001646 |
| oxrail__mux2_1 | A0=0,A1=1,S=1,S_N=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=1,A1=0,S=0,S_N=1 | dissipated fJ | 1.186 | 0.4845 | 0.1627 | 0.05572 | 0.01692 | 0.005874 | 0.002476 |
| oxrail__mux2_1 | A0=1,A1=0,S=0,S_N=1 | of it PC + NC fJ | 1.185 | 0.4845 | 0.1626 | 0.05567 | 0.01682 | 0.005607 | 0.001649 |
| oxrail__mux2_1 | A0=1,A1=0,S=0,S_N=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=1,A1=0,S=1,S_N=0 | dissipated fJ | 0.3603 | 0.1316 | 0.04179 | 0.01431 | 0.004429 | 0.001703 | 0.001224 |
| oxrail__mux2_1 | A0=1,A1=0,S=1,S_N=0 | of it PC + NC fJ | 0.3603 | 0.1315 | 0.04174 | 0.01426 | 0.004321 | 0.001437 | 0.0003976 |
| oxrail__mux2_1 | A0=1,A1=0,S=1,S_N=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=1,A1=1,S=0,S_N=1 | dissipated fJ | 1.101 | 0.4502 | 0.151 | 0.05168 | 0.01562 | 0.005216 | 0.001572 |
| oxrail__mux2_1 | A0=1,A1=1,S=0,S_N=1 | of it PC + NC fJ | 1.101 | 0.4502 | 0.151 | 0.05168 | 0.01561 | 0.005214 | 0.001566 |
| oxrail__mux2_1 | A0=1,A1=1,S=0,S_N=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | A0=1,A1=1,S=1,S_N=0 | dissipated fJ | 1.101 | 0.4501 | 0.151 | 0.05167 | 0.01561 | 0.005215 | 0.001571 |
| oxrail__mux2_1 | A0=1,A1=1,S=1,S_N=0 | of it PC + NC fJ | 1.101 | 0.4501 | 0.151 | 0.05167 | 0.01561 | 0.005213 | 0.001565 |
| oxrail__mux2_1 | A0=1,A1=1,S=1,S_N=0 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__mux2_1 | mean | dissipated fJ | 0.7451 | 0.297 | 0.09854 | 0.03375 | 0.01029 | 0.003658 | 0.001804 |
| oxrail__cinv_1 | A=0,C=0 | dissipated fJ | 2.422 | 1.033 | 0.3804 | 0.1418 | 0.04612 | 0.01691 | 0.007723 |
| oxrail__cinv_1 | A=0,C=0 | of it PC + NC fJ | 2.422 | 1.033 | 0.3803 | 0.1417 | 0.04597 | 0.01638 | 0.006062 |
| oxrail__cinv_1 | A=0,C=0 | residual V(Y) V | 0.762 | 0.803 | 0.828 | 0.838 | 0.843 | 0.848 | 0.852 |
| oxrail__cinv_1 | A=0,C=1 | dissipated fJ | 4.569 | 2.069 | 0.8061 | 0.3155 | 0.1061 | 0.03943 | 0.01958 |
| oxrail__cinv_1 | A=0,C=1 | of it PC + NC fJ | 4.568 | 2.069 | 0.806 | 0.3152 | 0.1052 | 0.03702 | 0.0117 |
| oxrail__cinv_1 | A=0,C=1 | residual V(Y) V | 0.911 | 0.905 | 0.901 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__cinv_1 | A=1,C=0 | dissipated fJ | 3.229 | 1.524 | 0.6473 | 0.2854 | 0.1036 | 0.03943 | 0.01973 |
| oxrail__cinv_1 | A=1,C=0 | of it PC + NC fJ | 3.229 | 1.524 | 0.6471 | 0.2851 | 0.1027 | 0.03701 | 0.01186 |
| oxrail__cinv_1 | A=1,C=0 | residual V(Y) V | 1.113 | 1.025 | 0.955 | 0.908 | 0.882 | 0.879 | 0.881 |
| oxrail__cinv_1 | A=1,C=1 | dissipated fJ | 1.642 | 0.6554 | 0.2314 | 0.08518 | 0.0286 | 0.01411 | 0.0175 |
| oxrail__cinv_1 | A=1,C=1 | of it PC + NC fJ | 1.642 | 0.6552 | 0.2311 | 0.08463 | 0.02709 | 0.00981 | 0.003398 |
| oxrail__cinv_1 | A=1,C=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__cinv_1 | mean | dissipated fJ | 2.965 | 1.32 | 0.5163 | 0.207 | 0.0711 | 0.02747 | 0.01613 |

- oxrail__inv_1 A=0: falls at every step up to 300 ns
- oxrail__inv_1 A=1: falls at every step up to 300 ns
- oxrail__inv_1 mean over vectors: falls at every step up to 300 ns
- oxrail__nand2_1 A=0,B=0: falls at every step up to 300 ns
- oxrail__nand2_1 A=0,B=1: falls at every step up to 300 ns
- oxrail__nand2_1 A=1,B=0: falls at every step up to 300 ns
- oxrail__nand2_1 A=1,B=1: falls at every step up to 300 ns
- oxrail__nand2_1 mean over vectors: falls at every step up to 300 ns
- oxrail__nor2_1 A=0,B=0: falls at every step up to 300 ns
- oxrail__nor2_1 A=0,B=1: falls at every step up to 300 ns
- oxrail__nor2_1 A=1,B=0: falls at every step up to 300 ns
- oxrail__nor2_1 A=1,B=1: falls at every step up to 300 ns
- oxrail__nor2_1 mean over vectors: falls at every step up to 300 ns
- oxrail__mux2_1 A0=0,A1=0,S=0,S_N=1: falls at every step up to 300 ns
- oxrail__mux2_1 A0=0,A1=0,S=1,S_N=0: falls at every step up to 300 ns
- oxrail__mux2_1 A0=0,A1=1,S=0,S_N=1: falls at every step up to 300 ns
- oxrail__mux2_1 A0=0,A1=1,S=1,S_N=0: falls at every step up to 300 ns
- oxrail__mux2_1 A0=1,A1=0,S=0,S_N=1: falls at every step up to 300 ns
- oxrail__mux2_1 A0=1,A1=0,S=1,S_N=0: falls at every step up to 300 ns
- oxrail__mux2_1 A0=1,A1=1,S=0,S_N=1: falls at every step up to 300 ns
- oxrail__mux2_1 A0=1,A1=1,S=1,S_N=0: falls at every step up to 300 ns
- oxrail__mux2_1 mean over vectors: falls at every step up to 300 ns
- oxrail__cinv_1 A=0,C=0: falls at every step up to 300 ns
- oxrail__cinv_1 A=0,C=1: falls at every step up to 300 ns
- oxrail__cinv_1 A=1,C=0: falls at every step up to 300 ns
- oxrail__cinv_1 A=1,C=1: falls at every step up to 300 ns
- oxrail__cinv_1 mean over vectors: falls at every step up to 300 ns

### Minimum-energy ramp per vector

A search on log T from the coarse sweep, one ramp a round (at most 16 rounds): while the lowest energy is at
the longest (or shortest) ramp sampled, the next ramp is 3.162 times longer (shorter); once it is bracketed,
golden-section steps until the sampled ramps either side lie within a factor 1.1 of each other. Ramps of 4
significant digits. The ramp of the lowest energy found, with its sampled neighbours ("none": not bracketed on
that side).

| cell | vector | minimum-energy ramp ns | energy fJ | neighbours sampled ns |
|---|---|---|---|---|
| oxrail__inv_1 | A=0 | 1.231e+04 | 0.0004126 | 1.183e+04, 1.261e+04 |
| oxrail__inv_1 | A=1 | 675.2 | 0.001057 | 658.1, 703.8 |
| oxrail__nand2_1 | A=0,B=0 | 1e+05 | -0.0003988 | 9.758e+04, 1.066e+05 |
| oxrail__nand2_1 | A=0,B=1 | 1e+04 | 0.0004241 | 9758, 1.066e+04 |
| oxrail__nand2_1 | A=1,B=0 | 1e+05 | 0.02107 | 9.758e+04, 1.066e+05 |
| oxrail__nand2_1 | A=1,B=1 | 733.6 | 0.002226 | 703.8, 752.6 |
| oxrail__nor2_1 | A=0,B=0 | 1.109e+04 | 0.0009932 | 1.066e+04, 1.137e+04 |
| oxrail__nor2_1 | A=0,B=1 | 590.4 | 0.001746 | 566.4, 605.7 |
| oxrail__nor2_1 | A=1,B=0 | 3.891e+04 | 0.05731 | 3.74e+04, 3.988e+04 |
| oxrail__nor2_1 | A=1,B=1 | 343.1 | 0.001034 | 334.4, 357.6 |
| oxrail__mux2_1 | A0=0,A1=0,S=0,S_N=1 | 529.7 | 0.001603 | 508.2, 543.5 |
| oxrail__mux2_1 | A0=0,A1=0,S=1,S_N=0 | 508.2 | 0.001604 | 495.3, 529.7 |
| oxrail__mux2_1 | A0=0,A1=1,S=0,S_N=1 | 752.6 | 0.00118 | 733.6, 784.5 |
| oxrail__mux2_1 | A0=0,A1=1,S=1,S_N=0 | 1492 | 0.002293 | 1456, 1552 |
| oxrail__mux2_1 | A0=1,A1=0,S=0,S_N=1 | 1492 | 0.002295 | 1456, 1552 |
| oxrail__mux2_1 | A0=1,A1=0,S=1,S_N=0 | 752.6 | 0.001179 | 733.6, 784.5 |
| oxrail__mux2_1 | A0=1,A1=1,S=0,S_N=1 | 1.722e+04 | 0.0001947 | 1.655e+04, 1.765e+04 |
| oxrail__mux2_1 | A0=1,A1=1,S=1,S_N=0 | 1.722e+04 | 0.0001952 | 1.655e+04, 1.765e+04 |
| oxrail__cinv_1 | A=0,C=0 | 1399 | 0.007313 | 1365, 1456 |
| oxrail__cinv_1 | A=0,C=1 | 1231 | 0.01933 | 1183, 1261 |
| oxrail__cinv_1 | A=1,C=0 | 1231 | 0.01947 | 1183, 1261 |
| oxrail__cinv_1 | A=1,C=1 | 455.9 | 0.01322 | 444.3, 475.2 |

## Leakage with both clocks parked at VDD/2 (tt)

oxrail cells: PC = NC = 0.9 V, VDD = 1.80 V, VSS = 0, inputs at full levels; kit cells at full rails.
Power delivered by every source (clocks or supplies, bias, inputs), `.op` with gmin 1e-18, per input vector.

| cell | supplies | vector | leakage pW |
|---|---|---|---|
| oxrail__inv_1 | PC = NC = 0.9 V | A=0 | 0.002443 |
| oxrail__inv_1 | PC = NC = 0.9 V | A=1 | 0.002457 |
| oxrail__inv_1 | full rails | A=0 | 0.205 |
| oxrail__inv_1 | full rails | A=1 | 2.708 |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=0,B=0 | 0.003223 |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=0,B=1 | 0.003332 |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=1,B=0 | 0.003356 |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=1,B=1 | 0.003408 |
| oxrail__nand2_1 | full rails | A=0,B=0 | 0.02269 |
| oxrail__nand2_1 | full rails | A=0,B=1 | 0.2634 |
| oxrail__nand2_1 | full rails | A=1,B=0 | 0.2023 |
| oxrail__nand2_1 | full rails | A=1,B=1 | 5.268 |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=0,B=0 | 0.004146 |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=0,B=1 | 0.004176 |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=1,B=0 | 0.004311 |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=1,B=1 | 0.003763 |
| oxrail__nor2_1 | full rails | A=0,B=0 | 0.6213 |
| oxrail__nor2_1 | full rails | A=0,B=1 | 5.173 |
| oxrail__nor2_1 | full rails | A=1,B=0 | 0.2748 |
| oxrail__nor2_1 | full rails | A=1,B=1 | 5.156 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=0,S=0,S_N=1 | 5.4 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=0,S=1,S_N=0 | 5.4 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=1,S=0,S_N=1 | 2.913 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=1,S=1,S_N=0 | 2.913 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=0,S=0,S_N=1 | 2.913 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=0,S=1,S_N=0 | 2.913 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=1,S=0,S_N=1 | 0.003079 |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=1,S=1,S_N=0 | 0.00308 |
| oxrail__mux2_1 | full rails | A0=0,A1=0,S=0,S_N=1 | 5.4 |
| oxrail__mux2_1 | full rails | A0=0,A1=0,S=1,S_N=0 | 5.4 |
| oxrail__mux2_1 | full rails | A0=0,A1=1,S=0,S_N=1 | 2.913 |
| oxrail__mux2_1 | full rails | A0=0,A1=1,S=1,S_N=0 | 2.913 |
| oxrail__mux2_1 | full rails | A0=1,A1=0,S=0,S_N=1 | 2.913 |
| oxrail__mux2_1 | full rails | A0=1,A1=0,S=1,S_N=0 | 2.913 |
| oxrail__mux2_1 | full rails | A0=1,A1=1,S=0,S_N=1 | 0.003079 |
| oxrail__mux2_1 | full rails | A0=1,A1=1,S=1,S_N=0 | 0.00308 |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=0,C=0 | 0.007248 |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=0,C=1 | 0.007201 |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=1,C=0 | 0.007378 |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=1,C=1 | 0.00753 |
| oxrail__cinv_1 | full rails | A=0,C=0 | 6.232 |
| oxrail__cinv_1 | full rails | A=0,C=1 | 8.735 |
| oxrail__cinv_1 | full rails | A=1,C=0 | 8.735 |
| oxrail__cinv_1 | full rails | A=1,C=1 | 11.24 |
| sky130_fd_sc_hd__inv_1 | full rails | A=0 | 0.2217 |
| sky130_fd_sc_hd__inv_1 | full rails | A=1 | 2.725 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=0,A1=0,S=0 | 2.908 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=0,A1=0,S=1 | 6.906 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=0,A1=1,S=0 | 2.963 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=0,A1=1,S=1 | 8.556 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=1,A1=0,S=0 | 4.558 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=1,A1=0,S=1 | 6.96 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=1,A1=1,S=0 | 8.433 |
| sky130_fd_sc_hd__mux2_1 | full rails | A0=1,A1=1,S=1 | 12.43 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=0,B=0 | 0.05862 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=0,B=1 | 0.2216 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=1,B=0 | 0.2082 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=1,B=1 | 5.449 |
| sky130_fd_sc_hd__nor2_1 | full rails | A=0,B=0 | 0.4434 |
| sky130_fd_sc_hd__nor2_1 | full rails | A=0,B=1 | 2.725 |
| sky130_fd_sc_hd__nor2_1 | full rails | A=1,B=0 | 0.1715 |
| sky130_fd_sc_hd__nor2_1 | full rails | A=1,B=1 | 2.723 |
| sky130_fd_sc_hd__xor2_1 | full rails | A=0,B=0 | 3.168 |
| sky130_fd_sc_hd__xor2_1 | full rails | A=0,B=1 | 3.154 |
| sky130_fd_sc_hd__xor2_1 | full rails | A=1,B=0 | 0.6147 |
| sky130_fd_sc_hd__xor2_1 | full rails | A=1,B=1 | 3 |

### What leaks (oxrail cells, tt)

From the transistors' own currents at the same operating points: the power of gate-induced drain and source
leakage (BSIM4 igidl and igisl times the drain or source to body voltage), of the channel current (id times vds)
and of the source/drain junctions to the body (ibd and ibs times their voltage), summed over the cell's transistors.
The largest names what dominates. The extracted netlist has no n-well to substrate diode: that junction's leakage is
a cost of the bias supplies, not counted here.

| cell | supplies | vector | leakage pW | GIDL/GISL pW | channel pW | junction pW | dominates |
|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | PC = NC = 0.9 V | A=0 | 0.002443 | 0 | 1.367e-07 | 0.002426 | junction |
| oxrail__inv_1 | PC = NC = 0.9 V | A=1 | 0.002457 | 3.638e-05 | 2.815e-17 | 0.002426 | junction |
| oxrail__inv_1 | full rails | A=0 | 0.205 | 0 | 0.2036 | 0.001206 | channel |
| oxrail__inv_1 | full rails | A=1 | 2.708 | 2.698 | 0.008228 | 0.001234 | GIDL |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=0,B=0 | 0.003223 | 0 | 0.0003637 | 0.002892 | junction |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=0,B=1 | 0.003332 | 3.539e-05 | 6.804e-14 | 0.003261 | junction |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=1,B=0 | 0.003356 | 3.539e-05 | 2.898e-13 | 0.003261 | junction |
| oxrail__nand2_1 | PC = NC = 0.9 V | A=1,B=1 | 0.003408 | 7.079e-05 | 1.862e-14 | 0.003261 | junction |
| oxrail__nand2_1 | full rails | A=0,B=0 | 0.02269 | 0 | 0.02134 | 0.00131 | channel |
| oxrail__nand2_1 | full rails | A=0,B=1 | 0.2634 | 0 | 0.2619 | 0.001277 | channel |
| oxrail__nand2_1 | full rails | A=1,B=0 | 0.2023 | 0 | 0.2002 | 0.002023 | channel |
| oxrail__nand2_1 | full rails | A=1,B=1 | 5.268 | 5.251 | 0.01652 | 0.00045 | GIDL |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=0,B=0 | 0.004146 | 0 | 5.385e-13 | 0.004189 | junction |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=0,B=1 | 0.004176 | 6.945e-05 | 7.39e-13 | 0.004189 | junction |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=1,B=0 | 0.004311 | 6.945e-05 | 7.902e-13 | 0.004189 | junction |
| oxrail__nor2_1 | PC = NC = 0.9 V | A=1,B=1 | 0.003763 | 6.945e-05 | 0.00137 | 0.002407 | junction |
| oxrail__nor2_1 | full rails | A=0,B=0 | 0.6213 | 0 | 0.6198 | 0.0009662 | channel |
| oxrail__nor2_1 | full rails | A=0,B=1 | 5.173 | 5.151 | 0.0213 | 0.0004471 | GIDL |
| oxrail__nor2_1 | full rails | A=1,B=0 | 0.2748 | 0.2024 | 0.06889 | 0.003403 | GIDL |
| oxrail__nor2_1 | full rails | A=1,B=1 | 5.156 | 5.151 | 0.005056 | 0.0004992 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=0,S=0,S_N=1 | 5.4 | 5.397 | 2.587e-09 | 0.002854 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=0,S=1,S_N=0 | 5.4 | 5.397 | 2.587e-09 | 0.002854 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=1,S=0,S_N=1 | 2.913 | 2.698 | 0.2118 | 0.0028 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=0,A1=1,S=1,S_N=0 | 2.913 | 2.698 | 0.2118 | 0.003167 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=0,S=0,S_N=1 | 2.913 | 2.698 | 0.2118 | 0.003167 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=0,S=1,S_N=0 | 2.913 | 2.698 | 0.2118 | 0.0028 | GIDL |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=1,S=0,S_N=1 | 0.003079 | 0 | 7.47e-16 | 0.003113 | junction |
| oxrail__mux2_1 | PC = NC = 0.9 V | A0=1,A1=1,S=1,S_N=0 | 0.00308 | 0 | 7.522e-16 | 0.003113 | junction |
| oxrail__mux2_1 | full rails | A0=0,A1=0,S=0,S_N=1 | 5.4 | 5.397 | 2.587e-09 | 0.002854 | GIDL |
| oxrail__mux2_1 | full rails | A0=0,A1=0,S=1,S_N=0 | 5.4 | 5.397 | 2.587e-09 | 0.002854 | GIDL |
| oxrail__mux2_1 | full rails | A0=0,A1=1,S=0,S_N=1 | 2.913 | 2.698 | 0.2118 | 0.0028 | GIDL |
| oxrail__mux2_1 | full rails | A0=0,A1=1,S=1,S_N=0 | 2.913 | 2.698 | 0.2118 | 0.003167 | GIDL |
| oxrail__mux2_1 | full rails | A0=1,A1=0,S=0,S_N=1 | 2.913 | 2.698 | 0.2118 | 0.003167 | GIDL |
| oxrail__mux2_1 | full rails | A0=1,A1=0,S=1,S_N=0 | 2.913 | 2.698 | 0.2118 | 0.0028 | GIDL |
| oxrail__mux2_1 | full rails | A0=1,A1=1,S=0,S_N=1 | 0.003079 | 0 | 7.47e-16 | 0.003113 | junction |
| oxrail__mux2_1 | full rails | A0=1,A1=1,S=1,S_N=0 | 0.00308 | 0 | 7.522e-16 | 0.003113 | junction |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=0,C=0 | 0.007248 | 0 | 2.849e-05 | 0.007185 | junction |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=0,C=1 | 0.007201 | 9.593e-05 | 5.257e-06 | 0.007207 | junction |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=1,C=0 | 0.007378 | 7.276e-05 | 2.876e-05 | 0.007185 | junction |
| oxrail__cinv_1 | PC = NC = 0.9 V | A=1,C=1 | 0.00753 | 0.0001689 | 5.332e-06 | 0.007207 | junction |
| oxrail__cinv_1 | full rails | A=0,C=0 | 6.232 | 5.397 | 0.8308 | 0.004012 | GIDL |
| oxrail__cinv_1 | full rails | A=0,C=1 | 8.735 | 8.095 | 0.6355 | 0.004434 | GIDL |
| oxrail__cinv_1 | full rails | A=1,C=0 | 8.735 | 8.095 | 0.6355 | 0.004434 | GIDL |
| oxrail__cinv_1 | full rails | A=1,C=1 | 11.24 | 10.79 | 0.4401 | 0.00412 | GIDL |
