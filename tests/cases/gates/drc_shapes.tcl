# Test input of stage gates (tests/stage_gates.tcl), gate "DRC zero": four 4-site cells on the
# oxrail template, each holding the same three test shapes, one li1 spacing (li.3, 0.17 um), one
# li1 width (li.1, 0.17 um) and one met1 enclosure of an mcon (met1.4 / m1.4, 0.03 um):
#   gate_drc_at_rule      every shape exactly at its rule
#   gate_drc_li3_short    the li1 gap one grid step short: 0.165
#   gate_drc_li1_narrow   the li1 bar one grid step narrow: 0.165
#   gate_drc_m14_short    the met1 enclosure of the mcon one grid step short at the top: 0.025
# Everything else is at least the rule plus a margin, so each short cell differs from
# gate_drc_at_rule in one rule only. The PC/NC stripes are tied down by mcon + via1 stacks as in
# the real cells, so KLayout's floating-metal check (floating_met) sees no floating met1/met2.
# Run by scripts/build_cell.tcl inside Magic in the output folder; coordinates are integers of
# the 5 nm internal unit (200 a um), turned into exact um strings.

snap internal

# Paint TYPE over the rectangle (x1,y1)-(x2,y2) given in 5 nm units.
proc gate_rect {type x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [format %.3fum [expr {[set $v] / 200.0}]] }
    box values $x1 $y1 $x2 $y2
    paint $type
}

# One cell. GAP: li1 gap (li.3); WIDTH: li1 bar width (li.1); ENC_TOP: met1 past the mcon's
# top edge (met1.4). All in 5 nm units.
proc gate_drc_cell {name gap width enc_top} {
    global ox
    ox_begin $name 4
    # the clock stripes tied to li1 columns (li1 0.17 x 0.60, met1 pad, mcon, via1)
    ox_clk_tie 0.39 0.56 0.55 1.15 $ox(nc_y)
    ox_clk_tie 0.39 0.56 4.97 5.57 $ox(pc_y)
    # li.3: two li1 bars 0.23 high, 0.60 wide, GAP apart (x 0.20..0.80, from y 1.50)
    gate_rect locali 40 300 160 346
    gate_rect locali 40 [expr {346 + $gap}] 160 [expr {392 + $gap}]
    # li.1: one li1 bar WIDTH wide, 0.60 high (x from 0.20, y 2.60..3.20)
    gate_rect locali 40 520 [expr {40 + $width}] 640
    # met1.4: mcon 0.17 at x 1.20..1.37, y 2.00..2.17 on an li1 column (0.17 x 0.60);
    # met1 0.06 past its left side, 0.30 past its right (met1.5 met in x), 0.03 below, ENC_TOP above
    gate_rect locali 240 360 274 480
    gate_rect viali  240 400 274 434
    gate_rect metal1 228 394 334 [expr {434 + $enc_top}]
    ox_template_ports 1
    ox_end CORE
}

gate_drc_cell gate_drc_at_rule    34 34 6
gate_drc_cell gate_drc_li3_short  33 34 6
gate_drc_cell gate_drc_li1_narrow 34 33 6
gate_drc_cell gate_drc_m14_short  34 34 5
