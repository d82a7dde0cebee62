# Lab 1 reference layout: oxrail__inv_1, the Bennett-clocked inverter x1 (3 sites).
# Pull-up pfet_01v8_hvt W 1.0 from PC, pull-down nfet_01v8 W 0.65 from NC, L 0.15.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__inv_1.mag in the current folder.

set w [ox_begin oxrail__inv_1 3]

# pull-down (lower half) and pull-up (upper half): source | gate | drain
set n [ox_fetrow n 0.33 1.36 0.65 {c g c}]
set p [ox_fetrow p 0.33 3.90 1.00 {c g c}]
lassign [lindex $n 0] - sx1 sx2
lassign [lindex $n 1] - gx1 gx2
lassign [lindex $n 2] - dx1 dx2

# implants to the side edges: abutting cells' implants meet (no paint moves)
ox_row_implant n 1.36 0.65
ox_row_implant p 3.90 1.00

# one poly gate through both devices
ox_rect poly $gx1 1.23 $gx2 5.03
# sources to the clock stripes
ox_clk_tie $sx1 $sx2 0.70 2.05 $ox(nc_y)
ox_clk_tie $sx1 $sx2 3.82 5.42 $ox(pc_y)
# input A: poly contact and li1 pad on the pin grid column x = 0.23
ox_polycont [expr {($sx1 + $sx2) / 2.0}] 3.055
ox_rect poly [expr {$sx2}] 2.955 $gx2 3.155
ox_rect locali 0.145 2.805 $sx2 3.315
# output Y: the drain column, widened to the pin grid column x = 1.15
ox_rect locali $dx1 1.28 1.235 4.98

ox_port A 1 locali 0.145 2.805 $sx2 3.315 input signal
ox_port Y 2 locali $dx1 1.28 1.235 4.98 output signal
ox_template_ports 3
ox_end CORE
