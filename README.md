# oxrail

Standard cells for SKY130 built for split-rail Bennett-clocked adiabatic logic, with a graded
layout lab around each cell.

The cells use plain CMOS topologies. Their sources are two power clocks instead of DC supplies:
- **PC** feeds the pull-ups (sky130_fd_pr__pfet_01v8_hvt).
- **NC** feeds the pull-downs (sky130_fd_pr__nfet_01v8).

Both clocks rest at VDD/2 = 0.9 V and ramp out to 1.8 V and 0 V. VDD and VSS only bias the
n-well and the substrate. The design follows the cell library of chapter 4, "Adiabatic
Bennett-Clocked Standard Cell Library", of the thesis "A Split-Rail Bennett-Clocked Implementation
of an 8-bit Adiabatic ALU for Use in a MIPS Microprocessor" (in `../shared/references/`, see its
INDEX.md). Each cell must:
- be clean in Magic and KLayout DRC and in netgen LVS;
- work after R+C extraction;
- abut other cells in rows and in MX rows;
- route in a real OpenROAD block.

More: [docs/labs.md](docs/labs.md) (the student's guide), [docs/design.md](docs/design.md)
(template, views, Liberty and bench conventions, the block, reports), [docs/tests.md](docs/tests.md)
(every stage and gate), [DEVELOPERS.md](DEVELOPERS.md) (the rules of the project), UNMET.md
(figures not yet met).

## Set-up

The EDA tools of [Tools](#tools) and the kit must already be installed: the project installs
neither. Then set-up takes two commands:

    make          # build every cell, view, report and picture (build/, reports/)
    make test     # rebuild from source and run every check; CI runs this (.ci/run)

Three environment variables tell the project where things are:

| variable | what | here |
|---|---|---|
| `PDK` | the kit oxrail is drawn for | `export PDK=sky130A` |
| `PDK_ROOT` | the folder holding `sky130A` | `export PDK_ROOT=/opt/pdk` |
| `PYTHON_EXE` | a Python 3 with the klayout module (the KLayout scripts run in it) | `export PYTHON_EXE=/opt/eda/bin/python3` |

Before anything else, `make` and `make test` run the target `tools`:
1. `scripts/debian_packages.sh` installs the Debian packages the run uses when their command is
   missing, without prompts (as root, or through sudo without a password): `tcl` for tclsh, `make`,
   `gnuplot-nox` for gnuplot;
2. `scripts/check_env.tcl` checks the kit, the tools on PATH, PYTHON_EXE and the project's path,
   and stops (its exit code 3, make's 2) naming each problem, e.g. `nokit: PDK is 'nokit', oxrail is drawn for sky130A`
   or `environment: not on PATH: magic, netgen, xschem, ngspice, openroad, sta, yosys (README, Tools)`.

The project's path must be plain (no space or shell character). When HOME is unset, not a folder
or not writable, the tools' settings go to build/home and a note says so; xschem's settings folder
`~/.xschem` is made when missing. `.ci/run` runs the same packages script, then `make test`; it
passes with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`).

**../shared** is the folder beside the clone. It holds:
- the specification: `spec/library.tcl`, the roster of cells, labs, views and planted faults, and
  `spec/signoff.tcl`, the corners and the other sign-off values;
- the references, `references/` (read INDEX.md first);
- notes on the kit and the tools on this machine, `kit-notes.md`.

The project's files are never generated from it: the tests compare the project's values with it.

Other targets: `make cells`, `views`, `block`, `reports`, `pictures` build one part;
`make bless` copies the regenerated views over the committed ones after a wanted change;
`make clean` removes build/.

`make test` prints UNMET.md, one `PASS`/`FAIL` line per test, the wall time of each stage (and its
ngspice runs and work, per cell) and the closing line `N passed, N failed`; it exits non-zero on any failure. With an unknown kit (PDK not
sky130A, or `$PDK_ROOT` missing) it prints `nokit` and fails. To run chosen stages only:
`tclsh tests/run.tcl drc lvs`. Stage kit always runs first; every stage after `build` reads
build/'s cells and views, so on a fresh clone run `tclsh tests/run.tcl build drc lvs` (or
`make test` once). More in [docs/tests.md](docs/tests.md).

## Tools

These tools are used where they are installed; none of their files is copied into the project.
The versions are those on this machine, as each version command printed them:

| tool | version (command) | used for |
|---|---|---|
| Magic | 8.3.629 (`magic --version`) | layout, DRC, extraction, LEF, GDS |
| KLayout | 0.30.8 (`klayout -v`); the klayout module 0.30.12 (`klayout.__version__`) in `$PYTHON_EXE`, Python 3.11.7 | the kit's DRC deck; the XOR, the array GDS, flattening and the pictures, via `$PYTHON_EXE` with the klayout module |
| netgen | 1.5.321 (`netgen -batch quit`) | LVS |
| xschem | 3.4.7 (`xschem --version`) | schematic netlists |
| ngspice | 45 (`ngspice --version`) | simulation and characterisation |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 (`iverilog -V`, `vvp -V`) | the Verilog model's expected outputs |
| OpenROAD | 26Q2 (`openroad -version`) | the block: placement, routing, OpenRCX |
| OpenSTA (`sta`) | 3.1.0 (`sta -version`) | the block's timing |
| Yosys | 0.69+post (`yosys -V`) | the block's synthesis |
| gnuplot | 6.0 patchlevel 2 (`gnuplot --version`) | the energy pictures |
| tclsh | 8.6.16 (`puts [info patchlevel]` in tclsh) | drives everything |
| GNU Make | 4.4.1 (`make --version`) | the targets above |

`make` (target `tools`, scripts/check_env.tcl) checks that they are on PATH and stops naming each
missing one; a lab's check.tcl checks those it runs (magic, netgen, xschem, ngspice, klayout,
iverilog, vvp).

## Run times

Measured on fresh clones with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`, that is `make test`):
- 2 cores (`taskset -c 0,1`, commit f4e0978, 649 tests passed): 2889 s, 48 min 9 s (build 788 s, bench
  533 s, bennett 1038 s, lab 182 s, models 106 s);
- 2 cores (commit 9a2a7a9, 602 tests passed): 2242 s, 37 min 22 s (build 772 s, bench 421 s, bennett
  668 s, lab 117 s, models 75 s);
- 8 cores (commit ca8e27d, the same code as 9a2a7a9, 602 passed): 990 s, 16 min 30 s (build 340 s, bench
  122 s, bennett 252 s, lab 44 s).
This machine's speed varies from run to run: an earlier version's 2-core run, with the same ngspice
work, took 2020 s and 2371 s an hour apart.

`make` on 2 cores (`taskset -c 0,1`, a fresh clone of commit ca8e27d): 1678 s, 28 min; it rewrote every
report byte for byte.

Most of it is ngspice. Every run of `make test` prints each stage's ngspice runs and their work
(transient time points x circuit equations), per cell, and stage budget fails a cell whose work
passes `tests/budget.tcl` (a cell of an UNMET.md row `CELL count budget` is listed instead).
That budget is calibrated from a measured 2-core run (`tclsh tests/calibrate_budget.tcl RUN.LOG`
states how beside the numbers) so that the roster's 19 cells (../shared/spec/library.tcl), each at
the budget, fit in 50 minutes on 2 cores, with 10 minutes of the hour to spare.

## Labs

Each lab is one folder:

| lab | cell | function | pull-ups (from PC) | pull-downs (to NC) |
|---|---|---|---|---|
| `labs/01_inv_1/` | `oxrail__inv_1` | Y = !A | one pfet | one nfet |
| `labs/02_nand2_1/` | `oxrail__nand2_1` | Y = !(A&B) | two pfets in parallel | two nfets in series, A's next to Y |
| `labs/03_nor2_1/` | `oxrail__nor2_1` | Y = !(A\|B) | two pfets in series, A's next to PC | two nfets in parallel |
| `labs/04_mux2_1/` | `oxrail__mux2_1` | Y = S ? A1 : A0, S_N = !S (level 0) | none: two transmission gates (an nfet and a pfet each) pass A0 or A1 to Y | none: PC and NC pass through |
| `labs/05_cinv_1/` | `oxrail__cinv_1` | Y = A^C, double height: level 1 (PC1/NC1) inverts A and C into AN and CN; level 2 (PC2/NC2) inverts AN and A into AP (= A) and AM (= !A), and a TG mux passes AM when C = 1, AP when C = 0 | level 1: two pfets from PC1; level 2: two from PC2, and one in each TG (gates C, CN) | level 1: two nfets to NC1; level 2: two to NC2, and one in each TG (gates CN, C) |

Each lab holds the xschem schematic `<cell>.sch`, the Magic Tcl source `<cell>.tcl` that draws the
reference layout, `function.txt` (the cell's logic function) and the one check script
`check.tcl`. The device sizes, and why, are stated at the top of each layout source; the delays
beside the kit's twin (sky130_fd_sc_hd inv_1, nand2_1, nor2_1) are in reports/characterisation.md.
Cells without a lab, such as the well tap `oxrail__tap_1`, live in `cells/<cell>/`, each with a
layout source and a schematic.

How to open the schematic and the reference, what a layout must contain and how to read the
grading: [docs/labs.md](docs/labs.md).

## Grading a layout

    tclsh labs/NN_x/check.tcl [-h | --help] [--] [LAYOUT.mag | LAYOUT.gds]

for example `tclsh labs/01_inv_1/check.tcl ~/lab1/oxrail__inv_1.mag`. Without a layout it grades
the lab's reference. It prints one PASS/FAIL line per check, with the reason: template and pins,
Magic DRC and KLayout DRC of tap | cell | tap, LVS against the schematic, extracted simulation at
tt and at ss. A flat or hierarchical `.mag` or GDS is taken (a GDS must hold a cell of the lab's
name). Exit codes:
- 0 every check passed;
- 1 a check failed (the layout was graded);
- 2 refused, nothing graded (a wrong argument, no such file, not a readable .mag or .gds,
  truncated, no cell of the lab's name in a GDS, a subcell that cannot be found);
- 3 this machine cannot grade (the kit, a tool not on PATH, PYTHON_EXE, the project's path).

The layout you give is only read. Each grading works in a fresh folder of its own,
`build/labs/<lab>/<file name made safe>-<date>-<time>-<pid>/`, printed as `results in ...`; it
keeps `report.txt` (every printed line) and `layout.png` (the DRC row with every DRC error area
framed in red). Earlier results are never deleted. [docs/labs.md](docs/labs.md#reading-the-result)
shows real PASS and FAIL lines and how to read them.

## The rest of the project

- **Template** (`tech/template.tcl`): 6.12 um high (18 tracks of 0.34 um), SITE `oxrail_site`
  0.46 um wide, VDD/VSS met1 rails on the edges, PC/NC met2 stripes across the cell, signal pins on
  li1 on a 0.46 x 0.34 grid; a double-height form for two-level cells.
  [docs/design.md](docs/design.md#the-template-techtemplatetcl).
- **Views** (`views/`): the LEF, a Liberty file per corner (tt, ss, ff) and the Verilog model,
  regenerated by every test run and compared with the committed ones. How each Liberty figure is
  measured, the sign-off values and the Bennett bench: [docs/design.md](docs/design.md#views-views).
  An input that switches Y in several states of the other inputs (the mux's, the cinv's) has one
  conditional arc per state (`when`, `sdf_cond`; conditional paths in the Verilog), not one worst-case
  arc: each state's own table and sense, so STA takes the worst state where it cannot know it and the
  right one where a case analysis fixes it; the worst-case arc would time every path with the slowest
  state and, for the mux's select and the cinv's inputs, as non_unate. A cell that cannot meet the
  library's max_transition and max_capacitance carries its own, tighter limits, measured.
- **Block** (`block/`, `make block`): a 2-bit adder/subtractor taken from RTL through yosys and
  OpenROAD to a signed-off GDS, one row per logic level on its own power clocks, and simulated
  Bennett-clocked beside the same RTL mapped onto sky130_fd_sc_hd; every figure of that simulation
  in reports/block.md is simulated again by an independent bench in CI (tests/bench/block.tcl).
  [docs/design.md](docs/design.md#the-block-block).
- **Tests** (`tests/`, `make test`): the stages, from the kit to the labs, and the Gates table,
  each pass/fail limit with the cases just past it and just inside it: [docs/tests.md](docs/tests.md).
- **Reports** (`reports/`, `make reports`): `signoff.md` (DRC and LVS), `kit_xor.md` (the nearest
  kit cell), `characterisation.md` (every corner beside the kit twins, the Bennett energy per cycle
  vs ramp, leakage) and `block.md` (the block); every figure measured by the run.
  [docs/design.md](docs/design.md#reports-reports).
- **Pictures** (`build/pictures/`, `make pictures`): each lab's reference layout and its energy
  per cycle vs ramp. [docs/design.md](docs/design.md#pictures-buildpictures).

Figures not yet met are listed in `UNMET.md`.
