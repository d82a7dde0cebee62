# oxrail labs: a guide for students

Each lab gives you a cell to lay out in SKY130: its xschem schematic, a reference Magic layout and
one Tcl script, `check.tcl`, that grades your layout. This page tells you how to open the
schematic and the reference, what your layout must contain, how to grade it and how to read the
result. The list of labs is in the [README](../README.md#labs).

- [What a lab holds](#what-a-lab-holds)
- [Before you start](#before-you-start)
- [The schematic in xschem](#the-schematic-in-xschem)
- [The reference layout in Magic](#the-reference-layout-in-magic)
- [What your layout must contain](#what-your-layout-must-contain)
- [Grading](#grading)
- [Reading the result](#reading-the-result)
- [layout.png](#layoutpng)
- [Trying a fault on purpose](#trying-a-fault-on-purpose)
- [Pictures of the reference cells](#pictures-of-the-reference-cells)

## What a lab holds

Each lab is one folder, `labs/NN_<cell>/` (for example `labs/01_inv_1/`), holding:
- the xschem schematic `<cell>.sch`, drawn from the kit symbols;
- the Magic Tcl source `<cell>.tcl` that draws the reference layout; the device sizes, and why,
  are stated at its top;
- `function.txt`, the cell's logic function in Liberty syntax (its first line; `#` lines are comments),
  and optionally `complement P Q` (pin P is always driven as !Q, a dual-rail select: vectors with
  P == Q are never simulated, characterised or listed) and `depth N` (logic levels; default the
  number of power clock pairs, 0 for a level-0 cell such as the mux, whose devices touch no clock);
- `check.tcl`, the one check script.

Cells without a lab, such as the well tap `oxrail__tap_1`, live in `cells/<cell>/`, each with a
layout source and a schematic. The grader places your cell between two of these taps.

## Before you start

You need the lab's tools on PATH (magic, netgen, xschem, ngspice, klayout, iverilog and vvp; the
versions used here are in the README's [Tools](../README.md#tools)) and three environment
variables:

    export PDK=sky130A              # the kit oxrail is drawn for
    export PDK_ROOT=/opt/pdk        # the folder holding sky130A (here /opt/pdk)
    export PYTHON_EXE=/opt/eda/bin/python3   # a Python 3 with the klayout module

`check.tcl` checks all of this before it grades anything and stops with exit 3 naming each
problem, for example:

    nokit: PDK is 'nokit', oxrail is drawn for sky130A
    environment: not on PATH: magic, netgen, xschem, ngspice (README, Tools)
    environment: PYTHON_EXE is not set: set it to a Python 3 that has the klayout module (export PYTHON_EXE=/path/to/python3)

The project must lie in a plain path (letters, digits and `_ . / + = , @ % : ~ -`); a space or a
shell character in it is refused the same way. When HOME is unset, not a folder or not writable,
the tools keep their settings in build/home, and a note says so:

    note: HOME is not set; the tools keep their settings in build/home instead

## The schematic in xschem

Open the schematic with the kit's xschemrc, from the project's top folder:

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc labs/01_inv_1/oxrail__inv_1.sch

Without a display, the same schematic netlists in batch, as the grader does it (the netlist goes to
the folder after `-o`):

    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o /tmp/z labs/01_inv_1/oxrail__inv_1.sch

Here that wrote `/tmp/z/oxrail__inv_1.spice`, whose subcircuit is
`oxrail__inv_1 A Y PC NC VDD VSS` with `XM1 Y A PC VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ...`
and `XM2 Y A NC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ...`: the pins and devices your layout
must match.

## The reference layout in Magic

The reference layout is drawn by `labs/NN_<cell>/<cell>.tcl`. Build it into `build/cells/<cell>.mag`
with `make cells` (every cell), or one cell with

    tclsh scripts/build_cells.tcl oxrail__inv_1

(`make cells` first checks every tool of the whole project, OpenROAD and yosys too;
`scripts/build_cells.tcl` needs only the kit and the lab's tools.) Every grading of the reference
also leaves `<cell>.mag` in its run folder.

Work on a copy in a folder of your own, where Magic may write its files, and open it with the kit's
magicrc:

    mkdir -p ~/lab1 && cp build/cells/oxrail__inv_1.mag ~/lab1/ && cd ~/lab1
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc oxrail__inv_1.mag

Without a display, the same load runs in batch with its commands on standard input:

    printf 'puts "cell: [cellname list self]"\nquit -noprompt\n' | \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc oxrail__inv_1.mag

which printed `cell: oxrail__inv_1` here. The copy already carries the template, the ports and
the LEF properties the grader reads (SITE, SYMMETRY, FIXED_BBOX): starting from it is the easy way.

## What your layout must contain

The grader reads your cell as the template asks ([design.md](design.md#the-template-techtemplatetcl)
has every number):

- **Name.** A `.mag` file is the cell: its top cell may have any name. A GDS must contain a cell
  named as the lab's cell, for example `oxrail__inv_1`.
- **Size.** Height 6.12 um (18 tracks of 0.34 um); width a whole number of 0.46 um sites. The
  two-level `oxrail__cinv_1` is double height, 12.24 um.
- **SITE and SYMMETRY.** `oxrail_site` and `X Y` (the double cell: `oxrail_site_dbl` and `Y`), from
  the Magic properties LEFsite and LEFsymmetry. A GDS cannot carry them: the grader gives them from
  its height.
- **Rails.** VDD on the top edge and VSS on the bottom edge, each a met1 rail 0.48 um wide,
  centred on the edge and spanning the cell's width.
- **Power clocks.** PC on a met2 stripe centred at y = 5.27 (the pfet half) and NC at y = 0.85 (the
  nfet half), each 0.48 um wide and spanning the full width, so that abutting cells make one
  stripe. The double cell has NC1 0.85, PC1 5.27, VDD 6.12, PC2 6.97, NC2 11.39 and VSS on both
  edges.
- **Pins.** The schematic's pins, no more and no fewer, as Magic ports (labels made ports). Each
  signal pin lies on li1 and covers a point of the pin grid (0.23 + 0.46 i, 0.17 + 0.34 j),
  edges inclusive.
- **Port order.** The ports numbered in the order of the schematic's `.subckt` line: the first pin
  on it is port 1, the next port 2, and so on (the inverter: A 1, Y 2, PC 3, NC 4, VDD 5, VSS 6).
  Magic writes the extracted netlist's `.subckt` line, and the LEF's pins, in the order of the
  port numbers, and whatever instantiates the cell by position goes by that line, so LVS fails a
  layout whose ports stand in another order even where every name matches
  ([below](#lvs-lines)). Magic numbers the ports in the order they are made; in Magic's console,
  `port A index` prints the number of port A and `port A index 1` sets it (every label of the
  name, such as VDD's on met1 and on the n-well, takes it). A GDS written by Magic keeps the
  numbers; in a GDS without them Magic numbers the ports as it reads them.
- **Devices.** As the schematic: pull-ups `sky130_fd_pr__pfet_01v8_hvt`, pull-downs
  `sky130_fd_pr__nfet_01v8`, the same W and L (netgen allows 1 % of their mean), the same
  connections. Well ties are in the separate tap cell, which the grader places on each side of
  your cell.
- **Flat or hierarchical.** Both are fine. A `.mag` or a GDS whose top cell places subcells is
  flattened and graded. A `.mag`'s subcells are looked for beside it (or at the path its `use`
  line gives), then in the kit's cell libraries; a subcell found nowhere is refused, naming it.

## Grading

From the project's top folder:

    tclsh labs/NN_<cell>/check.tcl [-h | --help] [--] [LAYOUT.mag | LAYOUT.gds]

For example `tclsh labs/01_inv_1/check.tcl ~/lab1/oxrail__inv_1.mag`. Without a layout it grades
the lab's reference. `-h` prints the usage with the exit codes; `--` ends the options, for a file
whose name starts with `-`. Any file name works (spaces, `;`, `[ ]`, `$`, leading dots): names
never reach a tool as script text. Here `time` gave 8.525 s for a grading of the inverter's
reference and 11.222 s for a copy with a DRC error.

The checks, in order, one line each:
1. template and pins;
2. Magic DRC of tap | cell | tap (a double-height cell has a tap R0 with a tap MX on top on each
   side; a cell that ties nothing to its clock stripes, the level-0 mux, stands as
   tap | inv | cell | inv | tap, since beside taps alone its stripes would be floating metal);
3. KLayout DRC of the same row;
4. LVS against the schematic;
5. extracted simulation at tt;
6. extracted simulation at ss.

Exit codes:

| code | meaning |
|---|---|
| 0 | every check passed |
| 1 | the layout was graded and a check failed: its FAIL line says why |
| 2 | refused, nothing graded: a wrong argument (two layouts, an empty name), no such file, not a file, not a readable `.mag` or `.gds` (empty, no `magic` header line, drawn for another tech, not a GDSII stream, a name ending in neither), one Magic or KLayout cannot read, truncated (a `.mag` without its `<< end >>` line), a GDS without a cell of the lab's name, a subcell that cannot be found |
| 3 | this machine cannot grade: the kit (`nokit`), a tool not on PATH, PYTHON_EXE, or the project's own path holding a space or shell character |

**Where the results land.** Each grading works in a fresh folder of its own,
`build/labs/<lab>/<file name made safe>-<date>-<time>-<pid>/`, never derived from the name alone:
several gradings at once never share one, and earlier results are never deleted (`make clean`
removes build/). Your file is only read; copies of it go to `<run>/input/`. In the run folder:
- `report.txt` holds every line the grading printed;
- `layout.png` is the graded cell in its DRC row, see [below](#layoutpng);
- the tools' own files: the row's DRC reports, netgen's `<cell>.lvs.out`, the simulation decks in
  `sim_tt/` and `sim_ss/`, and their logs. FAIL lines name the file to look at.

## Reading the result

A grading of the reference printed:

    grading the reference layout labs/01_inv_1/oxrail__inv_1.tcl as oxrail__inv_1
    results in build/labs/01_inv_1/reference-20261217-070914-12874/
    PASS template and pins: 1.38 x 6.12 um (3 sites), pins {A Y PC NC VDD VSS}
    PASS Magic DRC (tap | cell | tap): Magic drc(full) 0 errors
    PASS KLayout DRC (tap | cell | tap): KLayout sky130A_mr.drc 0 errors
    PASS LVS: netgen: circuits match uniquely (1 sky130_fd_pr__nfet_01v8, 1 sky130_fd_pr__pfet_01v8_hvt)
    PASS extracted simulation tt: tt 1.8 V 25 C, 5 fF load, ramps 10 ns hold 10 ns; V(Y) per vector (residual = Y after clocks back at 0.90 V for 10 ns): A=0:Y=1 full 1.800 swing 1.800 residual 0.901; A=1:Y=0 full 0.000 swing 0.000 residual 0.900
    PASS extracted simulation ss: ss 1.6 V 100 C, 5 fF load, ramps 10 ns hold 10 ns; V(Y) per vector (residual = Y after clocks back at 0.80 V for 10 ns): A=0:Y=1 full 1.600 swing 1.600 residual 0.802; A=1:Y=0 full 0.000 swing 0.000 residual 0.800
    picture: build/labs/01_inv_1/reference-20261217-070914-12874/layout.png (tap | cell | tap, 0 DRC error areas framed)
    oxrail__inv_1: all checks passed; report: build/labs/01_inv_1/reference-20261217-070914-12874/report.txt

A hierarchical layout adds a line such as
`its top cell places subcells: flattened 1 subcell: oxrail__inv_1 into one flat oxrail__inv_1`.
A refused layout prints one line, for example `refused: /tmp/nosuch.mag: no such file` or
`refused: tests/cases/oxrail__inv_1_truncated.mag: truncated (no '<< end >>' line)`.

### DRC lines

A DRC FAIL line gives, for each rule broken: the rule (Magic's name such as `li.3`, KLayout's
category such as `li.3` or `791_m1.4`), what the rule asks, how many areas, and the first three
areas as (x1, y1)-(x2, y2) in um, in the cell's own coordinates (origin at the cell's lower-left
corner, whatever its place in the tap | cell | tap row). A strip of li1 painted just above the
inverter's input pad, closer to it than li.3's 0.17 um, gave:

    FAIL Magic DRC (tap | cell | tap): Magic drc(full): 3 errors: li.3 (Local interconnect spacing < 0.17um) 3 at (0.220, 3.230)-(0.390, 3.315), (0.220, 3.230)-(0.560, 3.315), (0.390, 3.400)-(0.560, 3.485) (um, in oxrail__inv_1's own coordinates)
    FAIL KLayout DRC (tap | cell | tap): KLayout sky130A_mr.drc: 1 error: li.3 (min. li spacing outside or crossing areaid:ce : 0.17um) 1 at (0.243, 3.315)-(0.560, 3.400) (um, in oxrail__inv_1's own coordinates)

The two tools mark the same gap in their own ways; layout.png frames both.

### LVS lines

An LVS FAIL line says what netgen found: device counts per model where they differ, the nets it
could not match with their terminals, and pin pairs swapped. The pull-up drawn as a plain pfet
instead of the hvt one:

    FAIL LVS: layout has 1 sky130_fd_pr__pfet_01v8, schematic 0; layout has 0 sky130_fd_pr__pfet_01v8_hvt, schematic 1; netgen: Netlists do not match.; netgen's unmatched nets: layout VDD {body of 1 pfet_01v8} | schematic VDD {body of 1 pfet_01v8_hvt}; ... (see .../oxrail__inv_1.lvs.out)

The li1 link between the inverter's pull-up and pull-down drains cut (tests/cases/oxrail__inv_1_y_cut.edits):

    FAIL LVS: netgen: Netlists do not match.; layout has 7 nets, schematic 6; netgen's unmatched nets: ...; layout Y {drain/source of 1 nfet_01v8} | schematic Y {drain/source of 1 nfet_01v8, drain/source of 1 pfet_01v8_hvt}; layout a_153_780# {drain/source of 1 pfet_01v8_hvt} | schematic (no matching net) (see .../oxrail__inv_1.lvs.out)

Read it as: in the layout Y reaches only the nfet, and the pfet's drain is a net of its own,
`a_153_780#` (a name Magic gave it: no label is on it), that the schematic does not have. The NAND2 with
its A and B nfets swapped in the series stack (tests/cases/oxrail__nand2_1_ab_swapped.edits) has
the same devices and nets but not the same pins:

    FAIL LVS: netgen: Top level cell failed pin matching.; netgen's pin pairs (layout|schematic): B|A, A|B (see .../oxrail__nand2_1.lvs.out)

Ports numbered in another order than the schematic's: the reference inverter with the numbers of
A and Y exchanged (../shared/cases/c-10-port-order-mag; the same shapes, labels and names) passes
every other check, and LVS says

    FAIL LVS: ports in another order than the schematic's .subckt line, A and Y swapped: layout Y A PC NC VDD VSS, schematic A Y PC NC VDD VSS; netgen, which pairs pins by name: circuits match uniquely; number every port by its place on the schematic's line, in Magic: port A index 1; port Y index 2; port PC index 3; port NC index 4; port VDD index 5; port VSS index 6; then save (see .../oxrail__inv_1.lvs.out)

netgen pairs the pins by name and finds the circuits equal; the order of the `.subckt` line is
compared apart from it. Do what the line says: with the layout open in Magic, type those commands
and `save`. Without a display, the same in batch, in the layout's folder (Magic's `port` needs a
box, which a batch run has not yet drawn):

    printf 'box 0 0 0 0\nport A index 1\nport Y index 2\nport PC index 3\nport NC index 4\nport VDD index 5\nport VSS index 6\nsave\nquit -noprompt\n' | \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc oxrail__inv_1.mag

The copy of the case mended this way passes every check.

Two pins joined in the layout are named first, in Magic's words, then netgen's finding. The inverter
with one li1 rectangle from the input pad A to the output Y (../shared/cases/c-2-pins-shorted, DRC
clean):

    FAIL LVS: pins A and Y are one net in your layout (Magic: ports "Y" and "A" are electrically shorted); netgen: Top level cell failed pin matching.; layout has 5 nets, schematic 6; netgen's unmatched nets: layout Y {drain/source of 1 pfet_01v8_hvt, drain/source of 1 nfet_01v8, gate of 1 nfet_01v8, gate of 1 pfet_01v8_hvt} | schematic Y {drain/source of 1 pfet_01v8_hvt, drain/source of 1 nfet_01v8}; layout (no matching net) | schematic A {gate of 1 pfet_01v8_hvt, gate of 1 nfet_01v8}; netgen's pin pairs (layout|schematic): (no pin, node is Y)|A (see .../oxrail__inv_1.lvs.out)

### Checks that could not run

Each view a check needs is made on its own (Magic's LEF and LVS netlist, its R+C netlist, xschem's
netlist of the schematic), so that a layout one of them fails on still gets every other check. A
check whose view could not be made fails with `not run:` and why. The same shorted inverter, whose
R+C extraction Magic stops on:

    FAIL extracted simulation tt: not run: the R+C extraction of your layout failed: pins A and Y are one net in your layout (Magic: ports "Y" and "A" are electrically shorted); Magic stopped: Processing cell oxrail__inv_1 for resistance extraction. (see .../views_rc.log)

Its template, pins and both DRCs pass: the short is an LVS fault.

### Simulation lines

The graded cell is extracted with R and C and simulated at tt and at ss, 5 fF on Y, with ramps and
holds of 10 ns, for every input vector. For each vector (`A=0:Y=1` is the input and the Verilog
model's Y) the line gives three voltages of Y:
- **full**: Y with the clocks at full rails (PC = VDD, NC = 0), judged against the Verilog model:
  above 90 % of VDD for a 1, below 10 % for a 0;
- **swing**: Y at the end of the Bennett hold, after the power clocks ramped out from VDD/2; it must
  reach 95 % of VDD for a 1, at most 5 % for a 0 (the spec's swing);
- **residual**: Y after the clocks came back to VDD/2 and rested, measured and reported, not
  judged. An adiabatic gate's output returns toward VDD/2; how far it stays off it is energy left on
  the node.

The cut drain link above fails both simulations; at tt:

    FAIL extracted simulation tt: tt A=0 full rails: Y=0.000 V, model Y=1 (limit > 1.620 V); tt A=0 Bennett: Y=0.012 V at end of hold, model Y=1 (limit >= 1.710 V) (tt 1.8 V 25 C, ...: A=0:Y=1 full 0.000 swing 0.012 residual 0.021; A=1:Y=0 full -0.000 swing 0.000 residual 0.900; deck .../sim_tt/sim_oxrail__inv_1_tt.sp)

With A = 0 nothing pulls Y up: it stays at 0 where the model wants 1. The limits are 90 % and 95 %
of the corner's VDD (1.8 V at tt, 1.6 V at ss). The deck named at the end runs again on its own,
`ngspice -b <deck>`, and prints its measurements, one `full`, `benn` (swing) and `rest` (residual)
per vector: here `full0 = 5.148998e-18`, `benn0 = 1.164679e-02`, `rest0 = 2.072962e-02` for A=0.

## layout.png

Every grading that got as far as the DRC row draws `layout.png` in its run folder: the graded cell
in its DRC row (tap | cell | tap), drawn by KLayout in the kit's layer colours, with every DRC
error area framed in red and labelled with the rule and the tool, e.g. `li.3 (magic)`,
`li.3 (klayout)`. The `picture:` line gives its path and how many areas are framed (4 for the li1
strip above: Magic's three and KLayout's one). The areas themselves are listed in the run folder's
`markers.txt`, in the row's coordinates (the cell's own shifted by the tap's width, SIZE 0.460 in
its LEF).

## Trying a fault on purpose

To see a FAIL line of each kind, damage a copy of the reference with the project's edit script
(Magic batch; `erase` or `paint`, a layer, then x1 y1 x2 y2 in um) and grade the copy:

    OX=$PWD     # in the project's top folder
    mkdir -p /tmp/x && cp build/cells/oxrail__inv_1.mag /tmp/x/inv.mag
    (cd /tmp/x && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
      $OX/scripts/magic_edit.tcl inv paint locali 0.39 3.40 0.56 3.82)
    tclsh labs/01_inv_1/check.tcl /tmp/x/inv.mag

That is the li1 spacing error above. `erase locali 0.80 2.40 1.25 2.60` instead cuts the drain
link (LVS and both simulations fail). The planted faults the tests use are in `tests/cases/*.edits`, each with a `# fault:` line
saying what is wrong and `# fails:` lines naming the checks that catch it.

## Pictures of the reference cells

`make pictures` (part of `make`) draws, for every lab:
- `build/pictures/<cell>.png`: the reference layout, KLayout with the kit's `sky130A.lyp` colours;
- `build/pictures/<cell>_energy.png`: the dissipated energy per cycle vs ramp time, every input
  vector and the mean, by gnuplot from reports/characterisation.md (the test run requires the
  energy to fall at every ramp step up to 300 ns).

See [design.md](design.md#pictures-buildpictures) for how they are made.
