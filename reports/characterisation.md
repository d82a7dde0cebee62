# oxrail characterisation

Written by `tclsh char/report.tcl` from its own ngspice runs (sky130 models from
`libs.tech/combined/sky130.lib.spice`). oxrail cells: extracted R+C netlists `build/cells/<cell>.rc.spice`;
kit cells: `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, on the same benches (`char/charlib.tcl`).

## Full rails (PC = VDD, NC = 0; kit VPWR = VDD, VGND = 0)

Input ramp linear, slew 0.05 ns (20-80 %), load 5.0 fF. Delays 50 % -> 50 %, transitions 20-80 %.
Cin: charge the input source gives during its 0-100 % ramp / VDD (mean of rise and fall). Energy: from the supply
(PC / VPWR) over one input cycle (rise and fall) with the load. Leakage: mean over input vectors of the power
delivered by every source (supply, ground, bias, inputs), `.op` with gmin 1e-18.

### tt_025C_1v80 (tt, 25 C, 1.80 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | 8.446 | A->Y | 86.1 | 48.2 | 78.8 | 33.9 | 2.513 | 24.10 | 1.456 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 69.8 | 40.4 | 58.5 | 26.9 | 1.801 | 19.37 | 1.473 |

### ss_100C_1v60 (ss, 100 C, 1.60 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | 8.446 | A->Y | 112.8 | 65.2 | 107.6 | 49.0 | 2.438 | 19.49 | 5.280 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 90.4 | 54.0 | 80.3 | 36.9 | 1.720 | 15.55 | 2.814 |

### ff_n40C_1v95 (ff, -40 C, 1.95 V)

| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | 8.446 | A->Y | 75.3 | 37.2 | 69.3 | 27.8 | 2.597 | 27.70 | 4.725 |
| sky130_fd_sc_hd__inv_1 | 3.754 | A->Y | 61.6 | 30.0 | 52.7 | 23.4 | 1.899 | 22.47 | 4.744 |

## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)

Inputs held at full levels, 5.0 fF on Y. One cycle: PC and NC rest at 0.9 V, ramp out to 1.80 V / 0 V
over the ramp time, hold 10.0 ns, ramp back, rest 10.0 ns. Two cycles simulated, gmin 1e-18;
the energy is that delivered over the second cycle (rest to rest, so stored energy cancels and what remains is
dissipated) by all sources: PC and NC, plus the VDD bias and the input sources, which feed the cell too (both shown).
Residual: V(Y) at the end of the second cycle's rest (clocks back at 0.9 V); it is measured, not judged.
Gate: the dissipated energy falls at every step up to 300 ns (tech/signoff.tcl); past it, leakage over the
longer cycle may win, and the minimum-energy ramp below says where.

| cell | vector | quantity | 1 ns | 3 ns | 10 ns | 30 ns | 100 ns | 300 ns | 1000 ns |
|---|---|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | A=0 | dissipated fJ | 1.042 | 0.4575 | 0.1783 | 0.07101 | 0.02405 | 0.008502 | 0.002633 |
| oxrail__inv_1 | A=0 | of it PC + NC fJ | 1.042 | 0.4575 | 0.1783 | 0.07101 | 0.02406 | 0.008506 | 0.002629 |
| oxrail__inv_1 | A=0 | residual V(Y) V | 0.901 | 0.901 | 0.901 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__inv_1 | A=1 | dissipated fJ | 0.2985 | 0.1083 | 0.03423 | 0.0117 | 0.003631 | 0.001432 | 0.001128 |
| oxrail__inv_1 | A=1 | of it PC + NC fJ | 0.2985 | 0.1083 | 0.03418 | 0.01164 | 0.003522 | 0.001165 | 0.0003011 |
| oxrail__inv_1 | A=1 | residual V(Y) V | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| oxrail__inv_1 | mean | dissipated fJ | 0.6703 | 0.2829 | 0.1062 | 0.04135 | 0.01384 | 0.004967 | 0.00188 |

- oxrail__inv_1 A=0: falls at every step up to 300 ns
- oxrail__inv_1 A=1: falls at every step up to 300 ns
- oxrail__inv_1 mean over vectors: falls at every step up to 300 ns

### Minimum-energy ramp per vector

The coarse sweep refined in up to 5 rounds of 12 ramps evenly spaced in log: over the decade past the lowest
energy while it is at the longest (or shortest) ramp sampled, then once between the sampled ramps either side of it.
The ramp of the lowest energy found, with its sampled neighbours ("none": not bracketed on that side).

| cell | vector | minimum-energy ramp ns | energy fJ | neighbours sampled ns |
|---|---|---|---|---|
| oxrail__inv_1 | A=0 | 1.313e+04 | 0.000412 | 1.278e+04, 1.35e+04 |
| oxrail__inv_1 | A=1 | 701.8 | 0.001054 | 631.1, 780.5 |

## Leakage with both clocks parked at VDD/2 (tt)

oxrail cells: PC = NC = 0.9 V, VDD = 1.80 V, VSS = 0, inputs at full levels; kit cells at full rails.
Power delivered by every source (clocks or supplies, bias, inputs), `.op` with gmin 1e-18, per input vector.

| cell | supplies | vector | leakage pW |
|---|---|---|---|
| oxrail__inv_1 | PC = NC = 0.9 V | A=0 | 0.002456 |
| oxrail__inv_1 | PC = NC = 0.9 V | A=1 | 0.002453 |
| oxrail__inv_1 | full rails | A=0 | 0.205 |
| oxrail__inv_1 | full rails | A=1 | 2.708 |
| sky130_fd_sc_hd__inv_1 | full rails | A=0 | 0.2217 |
| sky130_fd_sc_hd__inv_1 | full rails | A=1 | 2.725 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=0,B=0 | 0.05862 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=0,B=1 | 0.2216 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=1,B=0 | 0.2082 |
| sky130_fd_sc_hd__nand2_1 | full rails | A=1,B=1 | 5.449 |

### What leaks (oxrail cells, tt)

From the transistors' own currents at the same operating points: the power of gate-induced drain and source
leakage (BSIM4 igidl and igisl times the drain or source to body voltage), of the channel current (id times vds)
and of the source/drain junctions to the body (ibd and ibs times their voltage), summed over the cell's transistors.
The largest names what dominates. The extracted netlist has no n-well to substrate diode: that junction's leakage is
a cost of the bias supplies, not counted here.

| cell | supplies | vector | leakage pW | GIDL/GISL pW | channel pW | junction pW | dominates |
|---|---|---|---|---|---|---|---|
| oxrail__inv_1 | PC = NC = 0.9 V | A=0 | 0.002456 | 0 | 1.04e-07 | 0.002426 | junction |
| oxrail__inv_1 | PC = NC = 0.9 V | A=1 | 0.002453 | 3.638e-05 | 2.748e-17 | 0.002426 | junction |
| oxrail__inv_1 | full rails | A=0 | 0.205 | 0 | 0.2036 | 0.001206 | channel |
| oxrail__inv_1 | full rails | A=1 | 2.708 | 2.698 | 0.008228 | 0.001234 | GIDL |
