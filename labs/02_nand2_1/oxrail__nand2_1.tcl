# Lab 2 reference layout: oxrail__nand2_1, the Bennett-clocked NAND2 x1 (3 sites).
# Pull-ups: two parallel pfet_01v8_hvt from PC to Y (gates A, B); pull-downs: two series
# nfet_01v8 from Y to NC, A's next to Y, B's next to NC (the kit nand2_1's order). L 0.15.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__nand2_1.mag in the current folder.

# Sizes: nfets W 0.75, pfets W 1.15 (the kit nand2_1's 0.65 and 1.0, +15 %). At the kit's sizes
# the extracted cell was more than 1.2x slower than sky130_fd_sc_hd__nand2_1 on char/report.tcl's
# bench (0.05 ns slew, 5 fF): its drain diffusion and wiring capacitance, which the kit's netlist
# lacks, load Y. Of the sizes tried (nfet / pfet 0.70 / 1.10, 0.75 / 1.15, 0.80 / 1.20, 0.90 / 1.30)
# 0.75 / 1.15 is the smallest that keeps every arc (A and B, rise and fall) at tt, ss and ff within
# 1.2x with margin (0.70 / 1.10 came within a hair of the limit at ff, B->Y fall); larger devices
# only add input capacitance and energy. reports/characterisation.md has the figures.
set wn 0.75
set wp 1.15

set w [ox_begin oxrail__nand2_1 3]

# Rows c g c g c, diffusion 0.135 in from both side edges (0.27 to any neighbour's diffusion),
# outer contacts enclosed 0.04 in x (0.06 in y): 1.11 um of the 1.38.
set yn1 2.38                    ;# nfet diffusion top (the Y link runs just above it)
set yn0 [expr {$yn1 - $wn}]
set yp0 3.58                    ;# pfet diffusion bottom: the n-well (3.40) encloses it by 0.18
set yp1 [expr {$yp0 + $wp}]
set n [ox_fetrow n 0.135 $yn0 $wn {c g c g c} 0.04]
set p [ox_fetrow p 0.135 $yp0 $wp {c g c g c} 0.04]
lassign [lindex $n 0] - c0x1 c0x2
lassign [lindex $n 1] - ax1 ax2
lassign [lindex $n 2] - c1x1 c1x2
lassign [lindex $n 3] - bx1 bx2
lassign [lindex $n 4] - c2x1 c2x2
# the series node between the nfets needs no contact (as in the kit): diffusion only
box values [ox_um $c1x1] [ox_um [expr {$yn0 + 0.06}]] [ox_um $c1x2] [ox_um [expr {$yn1 - 0.06}]]
erase ndc
ox_rect ndiff $c1x1 $yn0 $c1x2 $yn1

# gates A (left) and B (right): one poly line each through both rows
ox_rect poly $ax1 $yn1 $ax2 $yp0
ox_rect poly $bx1 $yn1 $bx2 $yp0

# sources to the clock stripes: nfet B's source (right) to NC, both pfet sources (outer) to PC
ox_clk_tie $c2x1 $c2x2 0.70 [expr {$yn1 + 0.04}] $ox(nc_y)
ox_clk_tie $c0x1 $c0x2 [expr {$yp0 - 0.04}] 5.42 $ox(pc_y)
ox_clk_tie $c2x1 $c2x2 [expr {$yp0 - 0.04}] 5.42 $ox(pc_y)

# inputs: poly contacts on pin grid row y = 2.89, A left of its gate, B right of its gate,
# 0.135 from the side edges (their NPC stays 0.27 from a neighbour's)
set yc 2.89
set k [expr {$oxr(licon) / 2.0}]
set ax [expr {$ax1 - 0.165 + $k}]           ;# A contact centre: cut 0.235 .. 0.405
set bx [expr {$bx2 - 0.005 + $k}]           ;# B contact centre: cut 0.975 .. 1.145
foreach xc [list $ax $bx] {
    ox_rect poly [expr {$xc - $k - 0.05}] [expr {$yc - $k - 0.08}] [expr {$xc + $k + 0.05}] [expr {$yc + $k + 0.08}]
    ox_rect pc [expr {$xc - $k}] [expr {$yc - $k}] [expr {$xc + $k}] [expr {$yc + $k}]
}
set ya1 [expr {$yc - $k - 0.08}]; set ya2 [expr {$yc + $k + 0.08}]
set apad [list $c0x1 $ya1 [expr {$ax + $k}] $ya2]
set bpad [list [expr {$bx - $k}] $ya1 $c2x2 $ya2]
ox_rect locali {*}$apad
ox_rect locali {*}$bpad

# output Y: nfet A's drain (left) up to a link just above the nfet row, across to the
# pfets' shared drain (middle), whose column carries the pin on grid column x = 0.69
set yl0 $yn1; set yl1 [expr {$yn1 + 0.17}]
ox_rect locali $c0x1 [expr {$yn0 - 0.02}] $c0x2 $yl1
ox_rect locali $c0x1 $yl0 $c1x2 $yl1
set ypin [list $c1x1 $yl0 $c1x2 [expr {$yp1 + 0.02}]]
ox_rect locali {*}$ypin

# implants to the side edges, so that abutting cells' implants meet
ox_row_implant n $yn0 $wn
ox_row_implant p $yp0 $wp

ox_port A 1 locali {*}$apad input signal
ox_port B 2 locali {*}$bpad input signal
ox_port Y 3 locali {*}$ypin output signal
ox_template_ports 4
ox_end CORE
