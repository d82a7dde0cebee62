# Lab 3 reference layout: oxrail__nor2_1, the Bennett-clocked NOR2 x1 (4 sites).
# Pull-up: two pfet_01v8_hvt in series from PC to Y, A's next to PC, B's next to Y (the kit
# nor2_1's order); pull-down: two nfet_01v8 in parallel from Y to NC. L 0.15 throughout.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__nor2_1.mag in the current folder.
#
# Sizes, and why (delays on char/report.tcl's bench: 0.05 ns slew, 5 fF, tt ss ff, against
# sky130_fd_sc_hd__nor2_1, which lab 3 aims to stay within 1.2x of on every arc):
# - pfets W 1.3 each, drawn as two fingers of 0.65. The kit nor2_1's series pfets are W 1.0,
#   but its netlist carries no junction or wire capacitance and this cell's extracted one
#   carries both: drawn at W 1.0 (two fingers of 0.5) every rise arc was past 1.2x the kit's.
#   Two fingers put Y on the one shared middle drain of P_B.
# - nfets W 0.85 each (the kit's are 0.65): at 0.75 the A->Y fall at ff sat at the 1.2x limit.

# Floorplan, and why it is 4 sites (the kit's nor2_1 is 3):
# - Lab 1's implants stop 0.21 from its side edges, so every cell keeps its implants (and HVTP)
#   at least 0.19 from the side edges (0.38 between cells, nsdm.1/psdm.1/hvtp.2): diffusion at
#   least 0.315 in from the edges. (The kit's arrangement, c g c g c rows 0.135 from the edges,
#   brings its implants to the edge: a probe of it beside lab 1's inverter fails KLayout's
#   nsdm.1 and psdm.1.) A 3-site cell then has 0.75 um for diffusion, one c g c
#   device a row: its series pfets must be stacked in single-finger rows, at most W 0.85 each
#   in the n-well's 2.17 um under the top edge's 0.19 HVTP margin; that is short of the kit's
#   1.0, and the delays of a W 0.85 pair miss 1.2x before any wiring is counted.
# - 4 sites hold a c g c g c row (1.11 um) in every device row: the nfet pair side by side (NC
#   outside, Y in the middle), and each pfet as a two-finger row, P_B (gate B, drain Y in the
#   middle) above the middle of the cell and P_A (gate A, source PC in the middle) below the
#   top edge. The series node is the outer contacts of both rows, joined by two li1 links
#   across the gap between the rows: the two pfets are separate diffusions.
# - B's poly runs straight up from its nfet to a strap under P_B. A's poly leaves its nfet
#   sideways to a column along the left edge, up past both pfet rows, and into a strap above
#   P_A. Pins A, Y, B sit on the pin grid row y = 2.89 at x = 0.23, 0.69, 1.61.

set wp 0.65    ;# pfet finger width (two fingers a device: W 1.3)
set wn 0.85    ;# nfet width

set w [ox_begin oxrail__nor2_1 4]

# device rows: c g c g c, from x0, outer diffusion enclosure 0.04
set x0 0.37
set yn 1.30                          ;# nfet diffusion bottom
set ypb 3.58                         ;# P_B diffusion bottom: 0.18 inside the n-well
set ypa [expr {5.75 - $wp}]          ;# P_A diffusion bottom: gate top 5.75, HVTP 0.19 below the edge
set n  [ox_fetrow n $x0 $yn  $wn {c g c g c} 0.04]
set pb [ox_fetrow p $x0 $ypb $wp {c g c g c} 0.04]
set pa [ox_fetrow p $x0 $ypa $wp {c g c g c} 0.04]
lassign [lindex $n 0] - c1a c1b
lassign [lindex $n 1] - g1a g1b
lassign [lindex $n 2] - c2a c2b
lassign [lindex $n 3] - g2a g2b
lassign [lindex $n 4] - c3a c3b
set yn1  [expr {$yn + $wn}]
set ypb1 [expr {$ypb + $wp}]
set ypa1 [expr {$ypa + $wp}]

# NC: the outer nfet contacts to the NC stripe
ox_clk_tie $c1a $c1b 0.70 [expr {$yn1 + 0.02}] $ox(nc_y)
ox_clk_tie $c3a $c3b 0.70 [expr {$yn1 + 0.02}] $ox(nc_y)
# PC: P_A's middle contact to the PC stripe
ox_clk_tie $c2a $c2b [expr {$ypa - 0.02}] [expr {$ypa1 + 0.02}] $ox(pc_y)
# series node: P_B's outer contacts to P_A's outer contacts, li1 across the gap, and a bar
# across the gap joining the two sides (the outer contacts of a row are separate diffusions)
set ygap [expr {($ypb1 + $ypa) / 2.0}]
ox_rect locali $c1a [expr {$ypb - 0.02}] $c1b [expr {$ypa1 + 0.02}]
ox_rect locali $c3a [expr {$ypb - 0.02}] $c3b [expr {$ypa1 + 0.02}]
ox_rect locali $c1a [expr {$ygap - 0.085}] $c3b [expr {$ygap + 0.085}]
# Y: the nfets' middle contact up to P_B's middle contact, widened to the pin grid (0.69, 2.89)
ox_rect locali $c2a [expr {$yn - 0.02}] $c2b [expr {$ypb1 + 0.02}]
ox_rect locali 0.605 2.725 $c2b 3.055

# B: its nfet gate up to a strap under P_B's two fingers; poly contact right of it
ox_rect poly $g2a $yn1 $g2b 3.505
ox_rect poly $g1a 3.355 $g2b 3.505
ox_rect poly $g2a 2.725 [expr {$c3b + 0.05}] 3.055
ox_rect pc $c3a 2.805 $c3b 2.975
ox_rect locali [expr {$c3a - 0.08}] 2.805 1.695 2.975
# A: its nfet gate up to a poly contact (pad at the left), on along the left edge to a strap
# above P_A's two fingers
ox_rect poly $g1a $yn1 $g1b 2.96
ox_rect poly 0.105 2.725 $g1b 2.96
ox_rect poly 0.185 2.725 0.455 3.055
ox_rect pc 0.235 2.805 0.405 2.975
ox_rect locali 0.145 2.725 0.405 3.055
ox_rect poly 0.105 2.725 0.255 5.975
ox_rect poly 0.105 5.825 $g2b 5.975

ox_port A 1 locali 0.145 2.725 0.405 3.055 input signal
ox_port B 2 locali [expr {$c3a - 0.08}] 2.805 1.695 2.975 input signal
ox_port Y 3 locali 0.605 2.725 $c2b 3.055 output signal
ox_template_ports 4
ox_end CORE
