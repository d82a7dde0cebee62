# Test cases written by the project

- `oxrail__inv_1_pfet01v8.mag`: a planted-fault student layout of lab 1: the reference
  layout with its pull-up drawn as `pmos` (sky130_fd_pr__pfet_01v8) instead of `pmoshvt`
  (sky130_fd_pr__pfet_01v8_hvt); made with
  `sed 's/^<< pmoshvt >>$/<< pmos >>/' build/cells/oxrail__inv_1.mag`.
  `labs/01_inv_1/check.tcl` must fail it, naming the device.
- `oxrail__inv_1_truncated.mag`: the first 600 bytes of the reference layout (no `<< end >>`):
  a malformed layout the check must refuse with an error naming the file.
- Made at test time by stage lab (tests/stage_lab.tcl), from the freshly built cells, in
  `build/tests/lab/` (nothing hostile is committed):
  - `class/`: the class of 8 graded at once: `reference.mag` (the pfet_01v8 case above),
    `with space/inv.mag` (the drain link cut), `[exec touch PWNED].mag`, `semi;colon.gds` (a
    hierarchical GDS: top `oxrail__inv_1` placing the built inverter renamed `core`), `hiermag/.mag`
    (the same hierarchy as .mag files), `...gds` (a li1 spacing error), and
    `build/labs/01_inv_1/inv/inv.mag`, where an earlier checker put the run folder of `inv.mag`.
  - `refused/`: inputs check.tcl must refuse: an empty .mag and .gds, a .mag of kit `nokit`, a
    .mag with a malformed `rect` line, a .mag placing a subcell found nowhere, a text file named
    .gds, the built GDS cut in the middle of a record and one record short (no ENDLIB), a folder
    named `dir.mag`, a fifo named `fifo.gds`, a link to a missing file.
- `<cell>_<fault>.edits`: planted faults, each a list of Magic edit operations on the freshly
  built cell (`erase|paint TYPE x1 y1 x2 y2`, um, applied in order by `scripts/magic_edit.tcl`),
  with a `# fault:` line saying what is wrong, one `# fails:` line for each check that must
  catch it (`LVS`, `sim`) and, for a planted fault of the roster (../shared/spec/library.tcl
  `spec_fault`), a `# spec: NAME` line naming it (stage spec, docs/tests.md "The roster").
  Stage damaged runs those checks on the edited copy; stage lab grades the copy with the cell's
  `check.tcl`, which must fail it on each named check. New cases join both stages by being here.
  - `oxrail__inv_1_y_cut.edits`: the li1 drain link between pull-up and pull-down cut (LVS, sim).
  - `oxrail__inv_1_no_polycont.edits`: input A's only poly contact removed (LVS).
  - `oxrail__nand2_1_ab_swapped.edits`: A and B swapped in the NAND2's nfet series stack (B's nfet
    next to Y, A's next to NC; the pfets unchanged), drawn DRC-clean by moving the Y link and the NC
    tie between the stack's two outer contacts. The logic function is unchanged, so the extracted
    simulation (logic levels) passes; netgen matches the two circuits only with A and B exchanged
    and fails on pin matching (LVS).
  - `oxrail__nand2_1_nc_mcon_missing.edits`: the mcon of the nfet stack's tie to the NC stripe
    left out, li1 and met1 still drawn (LVS: NC a disconnected node). The simulation also fails
    today, but only through leakage on the floating node (not named).
  - `oxrail__nor2_1_pstack_cut.edits`: the series node of the NOR2's pfet stack cut: the two li1
    links from P_B's outer contacts up to P_A's erased above the bar that joins them, a DRC-clean
    cut; Y is never pulled up (LVS, sim).
  - `oxrail__mux2_1_s_a0_swapped.edits` (the roster's `mux2_select_data_swapped`): a student layout with select S and data A0 swapped: pin A0
    drives the gates of S (TG0's pfet, TG1's nfet) and pin S the data terminals of A0 (TG0's outer
    contacts), drawn DRC-clean: A0's column cut below and above its pin stretch (off the two outer
    contacts), a poly contact joining the pin stretch to S's poly column that runs under it, S's pad
    taken off its poly contact, and a met1 path from S's pad (mcon) below the rows and up the left
    edge to mcons on the two outer contacts. netgen matches the two circuits only with A0 and S
    exchanged and fails on pin matching (LVS); with S_N the complement of S, Y no longer follows
    A0 (sim).
  - `oxrail__cinv_1_cn_cut.edits` (the roster's `cinv_control_node_cut`): the conditional inverter's control node CN cut: level 1's
    output column (li1, from the C inverter's drains) erased under the middle VDD rail's row,
    between its pfet drain and its poly contact to the TGs' CN gates (the pfet gate of the TG to AM,
    the nfet gate of the TG to AP), a DRC-clean cut (Magic and KLayout, tap | cell | tap). The TGs'
    CN gates float: netgen finds 14 nets against 13, CN with drains only and an unmatched net of
    the two TG gates (LVS); the TGs no longer open and close with !C (sim).
- `gates/drc_shapes.tcl`: the DRC input of stage gates (tests/stage_gates.tcl), a Magic Tcl
  script run by `scripts/build_cell.tcl` into `build/tests/gates/drc/`. It draws four 4-site
  template cells with the same three test shapes, li1 spacing (li.3), li1 width (li.1) and met1
  enclosure of an mcon (met1.4 / m1.4), in exact 5 nm units: `gate_drc_at_rule` (every shape at
  its rule, clean in both DRC tools in tap | cell | tap), and `gate_drc_li3_short`,
  `gate_drc_li1_narrow`, `gate_drc_m14_short`, each with one shape one grid step (0.005 um) short.
  The stage measures the drawn figures back from the .mag files. Its other cases are copies of the
  freshly built LEF, schematic netlist and Liberty, edited by the stage in `build/tests/gates/`.
