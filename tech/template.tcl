# oxrail cell template: the one place that holds its numbers (um).
# Read by the Magic layout procs, the LEF/site writer, the block script and the checks.
# Plain Tcl (sets only) so tclsh, magic, openroad and netgen can all source it.

set ox(pdk)        sky130A
set ox(site)       oxrail_site
set ox(site_w)     0.46                ;# SITE width = pin grid pitch in x
set ox(track)      0.34                ;# horizontal track pitch = pin grid pitch in y
set ox(tracks)     18
set ox(height)     [format %.2f [expr {$ox(tracks) * $ox(track)}]]   ;# 6.12
set ox(pin_x0)     0.23                ;# first pin grid column
set ox(pin_y0)     0.17                ;# first pin grid row

# Well/substrate bias rails: met1, centred on the bottom (VSS) and top (VDD) cell edges.
set ox(rail_layer) met1
set ox(rail_w)     0.48

# Power clocks: one met2 stripe each, inside the cell and spanning its full width,
# PC in the upper (pfet) half, NC in the lower (nfet) half (centres on the y track grid).
set ox(clk_layer)  met2
set ox(clk_w)      0.48
set ox(nc_y)       [format %.2f [expr {$ox(pin_y0) + 2 * $ox(track)}]]   ;# 0.85
set ox(pc_y)       [format %.2f [expr {$ox(height) - $ox(nc_y)}]]      ;# 5.27

# n-well: the upper half, past the top edge and both side edges so rows and MX rows merge.
set ox(nwell_y0)   3.40
set ox(nwell_ext)  0.19

# Double height (a cell of two logic levels, two phase pairs): two rows in one cell. The lower
# row is the single-height template with PC1/NC1 (level 1); the upper row is its mirror image
# (an MX row) with PC2/NC2 (level 2). VSS rails on the bottom and top edges, VDD in the middle;
# one n-well around the middle rail, past both side edges only; p-well below and above it.
set ox(site_dbl)   oxrail_site_dbl
set ox(height_dbl) [format %.2f [expr {2 * $ox(height)}]]                   ;# 12.24
set ox(nc1_y)      $ox(nc_y)                                                 ;# 0.85
set ox(pc1_y)      $ox(pc_y)                                                 ;# 5.27
set ox(pc2_y)      [format %.2f [expr {$ox(height) + $ox(nc_y)}]]            ;# 6.97
set ox(nc2_y)      [format %.2f [expr {$ox(height_dbl) - $ox(nc_y)}]]        ;# 11.39
set ox(nwell_y1_dbl) [format %.2f [expr {$ox(height_dbl) - $ox(nwell_y0)}]]  ;# 8.84

# Both forms by their number of rows (1 single, 2 double), for the procs that draw, write and
# check either: the SITE, the height, the power clock stripes {name y ...} and the bias rails
# {name y ...} in port order (a name may repeat: both VSS rails of a double cell are one port),
# and the n-well's y extent (the single cell's goes past the top edge by nwell_ext).
set ox(form,1) [list site $ox(site) height $ox(height) \
    stripes [list PC $ox(pc_y) NC $ox(nc_y)] \
    rails [list VDD $ox(height) VSS 0] \
    nwell [list $ox(nwell_y0) [expr {$ox(height) + $ox(nwell_ext)}]]]
set ox(form,2) [list site $ox(site_dbl) height $ox(height_dbl) \
    stripes [list PC1 $ox(pc1_y) NC1 $ox(nc1_y) PC2 $ox(pc2_y) NC2 $ox(nc2_y)] \
    rails [list VDD $ox(height) VSS 0 VSS $ox(height_dbl)] \
    nwell [list $ox(nwell_y0) $ox(nwell_y1_dbl)]]

# Well taps: every point of a row within tap_dist of a tap cell (the latch-up rules LU.2/LU.3 ask
# 15 um from any diffusion to a tap): rows of abutted cells (the DRC array) hold a tap at least
# every 2 * tap_dist.
set ox(tap_dist)   14.0

# Devices: pull-ups hvt pfet, pull-downs nfet.
set ox(pfet)       sky130_fd_pr__pfet_01v8_hvt
set ox(nfet)       sky130_fd_pr__nfet_01v8
set ox(signal_layer) li1
