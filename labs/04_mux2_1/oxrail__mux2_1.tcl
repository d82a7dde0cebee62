# Lab 4 reference layout: oxrail__mux2_1, the level-0 transmission-gate multiplexer x1 (3 sites).
# Y = S ? A1 : A0 with S_N driven as the complement of S:
#   TG0 passes A0 to Y when S=0: nfet_01v8 gate S_N, pfet_01v8_hvt gate S;
#   TG1 passes A1 to Y when S=1: nfet_01v8 gate S,   pfet_01v8_hvt gate S_N.
# Bodies: nfets VSS, pfets VDD. No device touches PC or NC: the met2 stripes only pass through
# (the cell is level 0: its data inputs come from the level before it). L 0.15 throughout.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__mux2_1.mag in the current folder.
#
# Sizes, and why: nfets W 0.65, pfets W 1.0, the inverter's (lab 1). A TG is not a driver: Y is
# driven by the Bennett-clocked gate upstream of A0 or A1 through the TG's on-resistance, so the
# TG's nfet and pfet are sized as that upstream inverter's pull-down and pull-up (the pfet wider
# for the holes' lower mobility and its hvt threshold): the path through the TG then adds a
# resistance of the order of the driver's own in either direction, for a 0 (mostly the nfet) and a
# 1 (mostly the pfet). Wider devices would only add gate capacitance on S and S_N and diffusion
# capacitance on A0, A1 and Y, which the upstream clocks pay for on every operation.
#
# Floorplan (3 sites, the fewest at these sizes: 2 sites (0.92) hold no c g c g c row (1.11), and
# two single-device pfet rows of W 1.0 with separate gates do not fit one above the other in the
# n-well. Both rows are c g c g c, diffusion 0.135 in from both side edges as in the NAND2; every
# row's implant across the full cell width by ox_row_implant):
# - Both rows: A0 | gate | Y | gate | A1 (Y the shared middle contact). nfet row gates S_N (left,
#   TG0) and S (right, TG1); pfet row gates S (left, TG0) and S_N (right, TG1): the two selects
#   cross between the rows.
# - A0 and A1: straight li1 columns from the nfet row's outer contacts to the pfet row's, on the
#   pin grid columns x = 0.23 and 1.15. The pins are the columns' stretch between the rows (grid
#   rows 2.21 .. 3.57), whose router mcons keep clear of the cell's only met1, Y's bar.
# - Y: the middle contacts, joined on met1 (an mcon on each, a met1 bar between: a LEF OBS), so
#   that the li1 between the A0 and A1 columns is free for the selects' crossing. The pin is the
#   pfet row's middle contact above its mcon, on grid column x = 0.69; its point (0.69, 4.59) leaves
#   a router's mcon and met1 clear of the bar.
# - S: poly all the way: from the nfet gate (right) a widening, a column at the right, a bar
#   across the gap (under the li1 of A0, S_N and A1), a column at the left up to the pfet gate.
# - S_N: the nfet gate (left) up to a poly contact C1, li1 up to a poly contact C2 on the pfet
#   gate (right), crossing over S's bar. The poly contacts stay 0.21 clear of S's poly.
# - Pins S_N and S: poly contacts below the nfet row on the gates' extensions, their li1 pads on
#   the grid points (0.23, 0.85) and (1.15, 0.85), as the NAND2's inputs (NPC 0.135 from the
#   side edges, 0.27 from a neighbour's).

set wn 0.65    ;# nfet width
set wp 1.00    ;# pfet width

set w [ox_begin oxrail__mux2_1 3]
set k [expr {$oxr(licon) / 2.0}]

# pin pads below the nfet row: cut 0.60 .. 0.77, li1 0.52 .. 0.85 (covers grid row 0.85)
set yc0 0.60; set yc1 [expr {$yc0 + $oxr(licon)}]
# nfet row at 1.11: its NSDM (ox_row_implant, 0.125 past the diffusion) then reaches 1.885, 0.38 above
# the bottom of the NAND2's (1.505, the highest nfet implant of the library). Abutting implants that
# overlap in y by less than 0.38 at the shared edge are a nsdm.2 error in the kit's KLayout deck (it
# flagged the 0.31 of an nfet row at 1.04 beside the NAND2 in the abutment array).
set yn0 1.11
set yn1 [expr {$yn0 + $wn}]
# the nfet contacts' li1 (0.08 below the cut) at least 0.17 above the pads' li1
if {$yn0 - 0.02 < $yc1 + 0.08 + 0.17 - 1e-9} { error "nfet row at $yn0: its li1 comes within 0.17 of the pin pads" }

set n [ox_fetrow n 0.135 $yn0 $wn {c g c g c} 0.04]
lassign [lindex $n 0] - c0a c0b
lassign [lindex $n 1] - g1a g1b
lassign [lindex $n 2] - c1a c1b
lassign [lindex $n 3] - g2a g2b
lassign [lindex $n 4] - c2a c2b

# the crossing between the rows, bottom up (poly spacing 0.21 throughout):
# S's widening from its nfet gate to its right column, 0.075 above the nfet diffusion
set yw0 [expr {$yn1 + 0.075}]; set yw1 [expr {$yw0 + 0.15}]
# C1 (S_N, on the nfet gate's extension): its li1 between the A0 and A1 columns (0.17 clear of
# both), its poly 0.21 above S's widening
set xk1 [expr {$c0b + 0.17}]                   ;# C1 cut left (li1 = cut in x)
set xr0 [expr {$xk1 + $oxr(licon) + 0.05 + 0.21}]  ;# S's right column: 0.21 right of C1's poly
set yk1 [expr {$yw1 + 0.21 + 0.08}]            ;# C1 cut bottom
# S's bar across the gap, 0.21 above C1's poly
set yb0 [expr {$yk1 + $oxr(licon) + 0.08 + 0.21}]; set yb1 [expr {$yb0 + 0.15}]
# C2 (S_N, on the pfet gate's extension): its li1 0.17 clear of the A1 column
set xk2 [expr {$c2a - 0.17 - $oxr(licon)}]     ;# C2 cut left
set yk2 [expr {$yb1 + 0.21 + 0.08}]            ;# C2 cut bottom
# S's left column, 0.21 left of C2's poly; its widening to the pfet gate 0.21 above C2's poly
set xl1 [expr {$xk2 - 0.05 - 0.21}]            ;# S's left column right edge
set yu0 [expr {$yk2 + $oxr(licon) + 0.08 + 0.21}]; set yu1 [expr {$yu0 + 0.15}]
# pfet row 0.075 above that widening (poly to diffusion)
set yp0 [expr {$yu1 + 0.075}]
set yp1 [expr {$yp0 + $wp}]
if {$yp0 < $ox(nwell_y0) + 0.18 - 1e-9} { error "pfet row at $yp0: the n-well encloses it by less than 0.18" }
set p [ox_fetrow p 0.135 $yp0 $wp {c g c g c} 0.04]
lassign [lindex $p 1] - h1a h1b
lassign [lindex $p 3] - h2a h2b

ox_row_implant n $yn0 $wn
ox_row_implant p $yp0 $wp

# --- poly
# S_N: nfet gate down to its pin contact, up to C1
ox_rect poly $g1a [expr {$yc0 - 0.08}] $g1b $yn0
ox_rect poly $g1a $yn1 $g1b [expr {$yk1 + $oxr(licon) + 0.08}]
ox_rect poly [expr {$xk1 - 0.05}] [expr {$yk1 - 0.08}] [expr {$xk1 + $oxr(licon) + 0.05}] [expr {$yk1 + $oxr(licon) + 0.08}]
ox_rect pc $xk1 $yk1 [expr {$xk1 + $oxr(licon)}] [expr {$yk1 + $oxr(licon)}]
# S_N: C2 up to the pfet gate (right)
ox_rect poly [expr {$xk2 - 0.05}] [expr {$yk2 - 0.08}] [expr {$xk2 + $oxr(licon) + 0.05}] [expr {$yk2 + $oxr(licon) + 0.08}]
ox_rect pc $xk2 $yk2 [expr {$xk2 + $oxr(licon)}] [expr {$yk2 + $oxr(licon)}]
ox_rect poly $h2a [expr {$yk2 - 0.08}] $h2b $yp0
# S: nfet gate (right) down to its pin contact; up: widening, right column, bar, left column,
# widening, pfet gate (left)
ox_rect poly $g2a [expr {$yc0 - 0.08}] $g2b $yn0
ox_rect poly $g2a $yw0 [expr {$xr0 + 0.15}] $yw1
ox_rect poly $xr0 $yw0 [expr {$xr0 + 0.15}] $yb1
ox_rect poly [expr {$xl1 - 0.15}] $yb0 [expr {$xr0 + 0.15}] $yb1
ox_rect poly [expr {$xl1 - 0.15}] $yb0 $xl1 $yu1
ox_rect poly [expr {$xl1 - 0.15}] $yu0 $h1b $yu1
ox_rect poly $h1a $yu0 $h1b $yp0
# pin contacts: S_N left of its gate, S right of its gate (cuts as the NAND2's, NPC 0.135 from the
# side edges)
set xsn [expr {$g1a - 0.165}]                  ;# S_N cut left: 0.235
set xs  [expr {$g2b - 0.005}]                  ;# S cut left: 0.975
foreach x [list $xsn $xs] {
    ox_rect poly [expr {$x - 0.05}] [expr {$yc0 - 0.08}] [expr {$x + $oxr(licon) + 0.05}] [expr {$yc1 + 0.08}]
    ox_rect pc $x $yc0 [expr {$x + $oxr(licon)}] $yc1
}

# --- li1
# A0 and A1: the outer contacts' columns, nfet row to pfet row (0.08 past the cuts in y)
ox_rect locali $c0a [expr {$yn0 - 0.02}] $c0b [expr {$yp1 + 0.02}]
ox_rect locali $c2a [expr {$yn0 - 0.02}] $c2b [expr {$yp1 + 0.02}]
# their pins: the stretch between the rows, 0.17 clear of each contact's li1 (a label belongs to the
# paint at its lower-left corner: this one to the column itself, not to the nfet contact)
set ypa [expr {$yn1 + 0.02 + 0.17}]; set ypb [expr {$yp0 - 0.02 - 0.17}]
set a0pin [list $c0a $ypa $c0b $ypb]
set a1pin [list $c2a $ypa $c2b $ypb]
# Y: each row's middle contact (0.08 past the cut in y)
ox_rect locali $c1a [expr {$yn0 - 0.02}] $c1b [expr {$yn1 + 0.02}]
ox_rect locali $c1a [expr {$yp0 - 0.02}] $c1b [expr {$yp1 + 0.02}]
# S_N: C1 up to C2 (0.08 past each cut in y)
ox_rect locali $xk1 [expr {$yk1 - 0.08}] [expr {$xk1 + $oxr(licon)}] [expr {$yk2 + $oxr(licon) + 0.08}]
ox_rect locali $xk1 [expr {$yk2 - 0.08}] [expr {$xk2 + $oxr(licon)}] [expr {$yk2 + $oxr(licon) + 0.08}]
# pin pads: S_N out to the A0 column's x, S to the A1 column's
set snpin [list $c0a [expr {$yc0 - 0.08}] [expr {$xsn + $oxr(licon)}] [expr {$yc1 + 0.08}]]
set spin  [list $xs [expr {$yc0 - 0.08}] $c2b [expr {$yc1 + 0.08}]]
ox_rect locali {*}$snpin
ox_rect locali {*}$spin

# --- Y on met1: an mcon on the top of the nfet middle contact and on the bottom of the pfet one
set ym0 [expr {$yn1 - 0.06 - $oxr(mcon)}]
set ym1 [expr {$yp0 + 0.06}]
ox_rect viali $c1a $ym0 $c1b [expr {$ym0 + $oxr(mcon)}]
ox_rect viali $c1a $ym1 $c1b [expr {$ym1 + $oxr(mcon)}]
ox_rect metal1 [expr {$c1a - 0.03}] [expr {$ym0 - 0.06}] [expr {$c1b + 0.03}] [expr {$ym1 + $oxr(mcon) + 0.06}]
# the Y pin: the pfet middle contact's li1 above the mcon (a label over the mcon would be cut short
# to the li1 below it)
set ypin [list $c1a [expr {$ym1 + $oxr(mcon)}] $c1b [expr {$yp1 + 0.02}]]

ox_port A0 1 locali {*}$a0pin input signal
ox_port A1 2 locali {*}$a1pin input signal
ox_port S 3 locali {*}$spin input signal
ox_port S_N 4 locali {*}$snpin input signal
ox_port Y 5 locali {*}$ypin output signal
ox_template_ports 6
ox_end CORE
