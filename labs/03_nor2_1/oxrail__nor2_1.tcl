# Lab 3 reference layout: oxrail__nor2_1, the Bennett-clocked NOR2 x1 (3 sites, as the kit's nor2_1).
# Pull-up: two pfet_01v8_hvt in series from PC to Y, A's next to PC, B's next to Y (the kit
# nor2_1's order); pull-down: two nfet_01v8 in parallel from Y to NC. L 0.15 throughout.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__nor2_1.mag in the current folder.
#
# Sizes, and why (delays on char/report.tcl's bench: 0.05 ns slew, 5 fF, tt ss ff, against
# sky130_fd_sc_hd__nor2_1, which lab 3 aims to stay within 1.2x of on every arc):
# - pfets W 1.31 each, drawn as two fingers of 0.655: the widest fingers whose two stacked rows
#   fit the n-well (P_A's HVTP ends 0.19 below the top edge). The kit nor2_1's series pfets are
#   W 1.0, but its netlist carries no junction, wire or contact resistance and capacitance, and
#   this cell's extracted one carries all three. Single pfets of W 0.85 miss 1.2x on the rise
#   arcs; W 1.3 meets it, with the A->Y rise at ss the closest arc.
# - nfets W 0.85 each (the kit's are 0.65): at 0.75 the A->Y fall at ff sat at the 1.2x limit.
#
# Floorplan (rows c g c g c, diffusion 0.135 in from both side edges, 0.27 to a neighbour's;
# every row's implant across the full cell width by ox_row_implant):
# - The two series pfets are separate diffusions joined by li1, one two-finger row each, stacked
#   in the n-well: P_B (gate B) above the middle of the cell, Y on its middle contact, and P_A
#   (gate A) above it, PC on its middle contact (an mcon on it to the PC stripe). The series node
#   is the outer contacts of both rows: two li1 links, P_B's left contact up to P_A's and right
#   up to right, and a li1 bar across the gap between the rows that joins the two sides. Cutting
#   the two links above the bar is a DRC-clean fault (tests/cases/oxrail__nor2_1_pstack_cut.edits).
#   (One diffusion c g g c, as the kit draws it, has its series node only in the 0.21 of diffusion
#   between the gates: no cut there stays clean. Two single-finger rows of W 1.3 do not fit the
#   n-well's height, nor do two c g c diffusions side by side fit 3 sites.)
# - The nfet pair is one c g c g c row: NC outside, tied down to the NC stripe; Y in the middle,
#   straight up the middle column to P_B's middle contact.
# - B's poly runs straight up from its nfet into P_B, with a strap under P_B. A's poly stops at
#   its contact: P_B's row is as wide as the diffusion can be, so A crosses it on met1 (mcon on
#   A's li1 below P_B, a met1 column up the left, across the gap to an mcon on a poly contact in
#   the middle of P_A's gate strap).
# - Pins on the pin grid: A (0.23, 2.55) and B (1.15, 2.55) on their li1 pads, with no met1 of
#   the cell near those points (a router's mcon fits); Y (0.69, 1.53 .. 3.91) on the middle column.

set wp 0.655   ;# pfet finger width (two fingers a device: W 1.31)
set wn 0.85    ;# nfet width

set w [ox_begin oxrail__nor2_1 3]
set k [expr {$oxr(licon) / 2.0}]

set yn0 1.30                         ;# nfet diffusion bottom
set yn1 [expr {$yn0 + $wn}]
set yb0 3.58                         ;# P_B diffusion bottom: the n-well (3.40) encloses it by 0.18
set yb1 [expr {$yb0 + $wp}]
# the gap between P_B and P_A: a li1 bar 0.17 above P_B's middle contact (0.06 inside P_B), A's
# poly contact 0.17 above the bar, and 0.11 (licon.9) + 0.125 (the implant's enclosure of the
# diffusion) from it to P_A. P_A's HVTP ends 0.18 above P_A, at least 0.19 below the top edge
# (0.38 to the HVTP of an MX row's cell).
set ybar [expr {$yb1 - 0.06 + 0.17}]
set yt [expr {$ybar + 0.17 + 0.17}]         ;# A's upper poly contact bottom
set ya0 [expr {$yt + $oxr(licon) + 0.11 + 0.125}]
set ya1 [expr {$ya0 + $wp}]
if {$ya1 + 0.18 > $ox(height) - 0.19 + 1e-9} { error "P_A's HVTP reaches past [expr {$ox(height) - 0.19}]" }

set n  [ox_fetrow n 0.135 $yn0 $wn {c g c g c} 0.04]
set pb [ox_fetrow p 0.135 $yb0 $wp {c g c g c} 0.04]
set pa [ox_fetrow p 0.135 $ya0 $wp {c g c g c} 0.04]
lassign [lindex $n 0] - c1a c1b
lassign [lindex $n 1] - g1a g1b
lassign [lindex $n 2] - c2a c2b
lassign [lindex $n 3] - g2a g2b
lassign [lindex $n 4] - c3a c3b
ox_row_implant n $yn0 $wn
ox_row_implant p $yb0 $wp
ox_row_implant p $ya0 $wp
# PSDM across the gap between the pfet rows at both side edges, 0.38 wide: a neighbour's PSDM
# that ends beside the gap would otherwise face P_A's (or P_B's) closer than psdm.2 (0.38) or
# meet it in a neck narrower than psdm.1. A's poly contact stays 0.225 clear of them (licon.9).
set yg0 [expr {$yb1 + 0.125}]; set yg1 [expr {$ya0 - 0.125}]
ox_maskhint PSDM 0 $yg0 0.38 $yg1
ox_maskhint PSDM [expr {$w - 0.38}] $yg0 $w $yg1

# NC: the nfets' outer contacts down to the NC stripe
ox_clk_tie $c1a $c1b 0.70 [expr {$yn1 + 0.02}] $ox(nc_y)
ox_clk_tie $c3a $c3b 0.70 [expr {$yn1 + 0.02}] $ox(nc_y)
# PC: P_A's middle contact to the PC stripe (li1 0.08 past the contact in x)
ox_clk_tie [expr {$c2a - 0.08}] [expr {$c2b + 0.08}] [expr {$ya0 + 0.06}] [expr {$ya1 - 0.06}] $ox(pc_y)

# inputs: poly contacts on pin grid row y = 2.55, A left of its gate, B right of its gate
# (NPC 0.135 from the side edges); their li1 pads carry the pins
set yc 2.55
set ax [expr {$g1a - 0.165 + $k}]           ;# A contact: 0.235 .. 0.405
set bx [expr {$g2b - 0.005 + $k}]           ;# B contact: 0.975 .. 1.145
foreach xc [list $ax $bx] {
    ox_rect poly [expr {$xc - $k - 0.05}] [expr {$yc - $k - 0.08}] [expr {$xc + $k + 0.05}] [expr {$yc + $k + 0.08}]
    ox_rect pc [expr {$xc - $k}] [expr {$yc - $k}] [expr {$xc + $k}] [expr {$yc + $k}]
}
# A's gate ends at its contact; B's runs on up into P_B, with a strap under P_B's two fingers
ox_rect poly $g1a $yn1 $g1b [expr {$yc + $k + 0.08}]
ox_rect poly $g2a $yn1 $g2b $yb0
lassign [lindex $pb 1] - pg1a pg1b
lassign [lindex $pb 3] - pg2a pg2b
set ys1 [expr {$yb0 - 0.075}]
ox_rect poly $pg1a [expr {$ys1 - 0.15}] $pg2b $ys1

# A on met1 across P_B: an mcon at the top of A's li1 (its met1 0.165 clear of the met1 of an
# mcon on A's pin point), a met1 column up the left, across the gap to an mcon on a poly contact
# in the middle of P_A's gate strap (li1 0.08 past it in x, 0.17 clear of the bar)
set yh [expr {$yc + $k + 0.285}]           ;# lower mcon bottom
set apin [list $c1a [expr {$yc - $k - 0.08}] [expr {$ax + $k}] [expr {$yh + $oxr(mcon)}]]
ox_rect locali {*}$apin
ox_rect viali [expr {$ax - $k}] $yh [expr {$ax + $k}] [expr {$yh + $oxr(mcon)}]
set yt1 [expr {$yt + $oxr(licon)}]
ox_rect pc $c2a $yt $c2b $yt1
ox_rect viali $c2a $yt $c2b $yt1
ox_rect locali [expr {$c2a - 0.08}] $yt [expr {$c2b + 0.08}] $yt1
ox_rect metal1 [expr {$ax - $k - 0.03}] [expr {$yh - 0.06}] [expr {$ax + $k + 0.03}] [expr {$yt1 + 0.06}]
ox_rect metal1 [expr {$ax - $k - 0.03}] [expr {$yt - 0.06}] [expr {$c2b + 0.03}] [expr {$yt1 + 0.06}]
# P_A's gate strap: both fingers and the poly contact, 0.075 below P_A
lassign [lindex $pa 1] - qg1a qg1b
lassign [lindex $pa 3] - qg2a qg2b
ox_rect poly $qg1a [expr {$yt - 0.05}] $qg2b [expr {$ya0 - 0.075}]

# Y: the nfets' middle contact up the middle column to P_B's middle contact (li1 0.08 past it in x)
lassign [lindex $pb 0] - d1a d1b
lassign [lindex $pb 2] - d2a d2b
lassign [lindex $pb 4] - d3a d3b
ox_rect locali [expr {$d2a - 0.08}] [expr {$yb0 + 0.06}] [expr {$d2b + 0.08}] [expr {$yb1 - 0.06}]
set ypin [list $c2a [expr {$yn0 - 0.02}] $c2b [expr {$yb1 - 0.06}]]
ox_rect locali {*}$ypin

# the series node: P_B's outer contacts up to P_A's outer contacts (li1 0.08 past them in y),
# and a bar across the gap that joins the left and right sides
ox_rect locali $d1a [expr {$yb0 + 0.06 - 0.08}] $d1b [expr {$ya1 - 0.06 + 0.08}]
ox_rect locali $d3a [expr {$yb0 + 0.06 - 0.08}] $d3b [expr {$ya1 - 0.06 + 0.08}]
ox_rect locali $d1a $ybar $d3b [expr {$ybar + 0.17}]

# B's pad
set bpin [list [expr {$bx - $k}] [expr {$yc - $k - 0.08}] $c3b [expr {$yc + $k + 0.08}]]
ox_rect locali {*}$bpin

ox_port A 1 locali {*}$apin input signal
ox_port B 2 locali {*}$bpin input signal
ox_port Y 3 locali {*}$ypin output signal
ox_template_ports 4
ox_end CORE
