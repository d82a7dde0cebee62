# oxrail block: place and route the mapped Bennett block with plain OpenROAD, one row per logic level.
#   OX_BLOCK_OUT=<outdir> OX_NETLIST=<mapped.v> OX_LEVELS=<levels> OX_TOP=<module> \
#     openroad -exit -no_init block/pnr.tcl
# (block/block_lib.tcl ox_blk_pnr sets the environment and runs this.) Environment:
#   OX_BLOCK_OUT   output folder (required)
#   OX_NETLIST     the mapped netlist (block/synth.tcl via ox_blk_synth)
#   OX_LEVELS      its levels: a Tcl dict instance -> logic level (ox_blk_levels)
#   OX_TOP         its module
#   OX_LEF         cell LEF (default build/views/oxrail.lef)
# Writes to OX_BLOCK_OUT: <top>.placed.def (after detailed placement), <top>.{def,odb,v}
# (routed), drt.rpt (router violations), pnr.summary (Tcl dict: cells, area, rows, levels,
# phase nets, wirelength, drt_violations ...).
#
# Rows: one row per logic level, level 1 in the bottom row; rows alternate R0/MX from the bottom
# (row 1 R0). Every cell of level k is placed by this script in row k (legally, between the well
# taps); a cell of two rows (the double-height conditional inverter, SITE oxrail_site_dbl, SYMMETRY Y)
# at level k spans rows k-1 and k, placed R0 in row k-1, which its level makes an R0 row (block_lib.tcl
# ox_blk_levels); a level-0 cell (the TG multiplexer) is in the row of its level like any other. Then
# detailed placement legalizes; the taps fill every gap (filler_placement), so each row's n-well, rails
# and clock stripes run unbroken.
# Power: VDD/VSS (well bias) on the cells' met1 rails (pdngen followpins) and met4 straps, block
# pins on the straps. Row k carries its own power clocks PC_k / NC_k: a met2 FOLLOWPIN rail over the
# cells' in-cell stripes (an MX row has its stripes flipped about the row's middle), running from
# the die's left edge, where its block pin is, to the right edge. Each instance's power clock pins
# (PC NC; PC1 NC1 PC2 NC2 of a two-row cell; taps too) are connected to the phase net of the rail
# their met2 shape lies on, by geometry after placement, never by the pin's name: the lower half of
# a double-height cell is on row k-1's rails, its upper half on row k's.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]

proc need_env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    puts stderr "pnr.tcl: environment variable $name is not set"
    exit 1
}
proc need_file {f what} {
    if {![file readable $f]} { puts stderr "pnr.tcl: $what $f is missing"; exit 1 }
    return $f
}
proc die {msg} { puts stderr "pnr.tcl: $msg"; exit 1 }

set out     [file normalize [need_env OX_BLOCK_OUT]]
set verilog [need_file [need_env OX_NETLIST] "mapped netlist"]
set lvfile  [need_file [need_env OX_LEVELS] "levels file"]
set top     [need_env OX_TOP]
set celllef [need_env OX_LEF [file join $root build views oxrail.lef]]
set pdk     [need_env PDK_ROOT]
set techlef [file join $pdk $ox(pdk) libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set sitelef [file join $root tech oxrail_site.lef]   ;# oxrail_site and oxrail_site_dbl
file mkdir $out

# ---- block parameters (the design's choices, not the template's) --------------
set row_fill  0.55       ;# the fullest row's cells take at most this share of the row (routing room)
set row_extra 2          ;# sites added to every row besides
set margin_x  2.76       ;# die edge to core in x (um), a multiple of the 0.46 site/met2 pitch
set margin_y  $ox(height) ;# in y: initialize_floorplan snaps the core to the row height
set tap_dist  14         ;# um between well taps (latch-up: every point within 15 um of a tap)
set tapcell   oxrail__tap_1
set strap_w   0.80       ;# met4 strap width
set strap_sp  0.80       ;# met4 spacing between the two straps of a set
set strap_pitch 12.88    ;# met4 strap set pitch (a multiple of the met4 track pitch)
set strap_off 1.84       ;# met4 first strap offset from the core edge
set clk_pin_l 1.00       ;# length of a phase net's met2 block pin at the left die edge

# one thread, whatever the machine (ox_blk_pnr also starts OpenROAD with -threads 1): the routed
# block, and every report figure that comes from it, must not depend on the core count
set_thread_count 1

read_lef [need_file $techlef "kit tech LEF"]
read_lef [need_file $sitelef "site LEF"]
read_lef [need_file $celllef "cell LEF"]
read_verilog $verilog
link_design $top

set block [ord::get_db_block]
set tech  [[ord::get_db] getTech]
set dbu   [$block getDefUnits]
proc dbu {um} { return [expr {round($um * $::dbu)}] }
proc um {d} { return [expr {$d / double($::dbu)}] }

# ---- levels: every logic instance has one, every level >= 1 --------------------
set f [open $lvfile]; set lvtext [read $f]; close $f
regsub -all -line {^\s*#.*$} $lvtext "" lvtext
if {[catch {dict size $lvtext}]} { die "$lvfile: not a Tcl dict instance -> level" }
set levels [dict create {*}$lvtext]
set logic {}
foreach i [$block getInsts] {
    set n [$i getName]
    if {![dict exists $levels $n]} { die "$lvfile: instance $n of $verilog has no level" }
    lappend logic $n
}
if {[llength $logic] != [dict size $levels]} { die "$lvfile: [dict size $levels] instances, $verilog has [llength $logic]" }
# rows a master spans: its height in rows of the single-height site
set row_h [dbu $ox(height)]
proc master_rows {m} {
    set h [$m getHeight]
    if {$h % $::row_h} { die "[$m getName] is [um $h] um high, not a whole number of $::ox(height) um rows" }
    return [expr {$h / $::row_h}]
}
set nrows 0
dict for {n l} $levels {
    if {![string is integer -strict $l] || $l < 1} { die "$lvfile: instance $n has level '$l'" }
    set nrows [expr {max($nrows, $l)}]
}
# cells by their lowest row: a cell of n rows at level k sits in rows k-n+1 .. k (placed in the first)
set bylevel [dict create]   ;# level -> instances
set byrow [dict create]     ;# lowest row -> instances
set span [dict create]      ;# instance -> {lowest row, rows}
for {set k 1} {$k <= $nrows} {incr k} { dict set bylevel $k {}; dict set byrow $k {} }
foreach n $logic {
    set l [dict get $levels $n]
    set nr [master_rows [[$block findInst $n] getMaster]]
    set k0 [expr {$l - $nr + 1}]
    if {$k0 < 1} { die "$lvfile: instance $n ([[[$block findInst $n] getMaster] getName], $nr rows) has level $l: it would start below row 1" }
    if {$nr > 1 && $k0 % 2 == 0} {
        die "$lvfile: instance $n ([[[$block findInst $n] getMaster] getName]) at level $l would span rows $k0-$l: its lowest row must be an R0 row (odd)"
    }
    dict lappend bylevel $l $n
    dict lappend byrow $k0 $n
    dict set span $n [list $k0 $nr]
}
for {set k 1} {$k <= $nrows} {incr k} {
    set occupied 0
    dict for {n s} $span { lassign $s k0 nr; if {$k >= $k0 && $k < $k0 + $nr} { set occupied 1; break } }
    if {!$occupied} { die "$lvfile: row $k (level $k) has no cell (a conditional inverter pushed up past it leaves it empty: not supported)" }
}

# ---- supply nets VDD/VSS, and the phase nets PC_k / NC_k of each row ----------
foreach {name type} {VDD POWER VSS GROUND} {
    set n [$block findNet $name]
    if {$n eq "NULL"} { set n [odb::dbNet_create $block $name] }
    $n setSpecial
    $n setSigType $type
}
set phase_nets {}
for {set k 1} {$k <= $nrows} {incr k} {
    foreach {name type} [list PC_$k POWER NC_$k GROUND] {
        if {[$block findNet $name] ne "NULL"} { die "$verilog already has a net $name" }
        set n [odb::dbNet_create $block $name]
        $n setSpecial
        $n setSigType $type
        lappend phase_nets $name
    }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ---- floorplan: one row per level, R0/MX alternating from the bottom ----------
set site_dbu [dbu $ox(site_w)]
proc sites {master} { return [expr {[$master getWidth] / $::site_dbu}] }
set widest 0
for {set k 1} {$k <= $nrows} {incr k} {
    set w 0
    dict for {n s} $span {
        lassign $s k0 nr
        if {$k >= $k0 && $k < $k0 + $nr} { incr w [sites [[$block findInst $n] getMaster]] }
    }
    set widest [expr {max($widest, $w)}]
}
set row_sites [expr {int(ceil($widest / $row_fill)) + $row_extra}]
set core_w [expr {$row_sites * $ox(site_w)}]
set core_h [expr {$nrows * $ox(height)}]
set die_w  [expr {$core_w + 2 * $margin_x}]
set die_h  [expr {$core_h + 2 * $margin_y}]
initialize_floorplan -site $ox(site) \
    -die_area  [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# rows bottom-up: row k (1..nrows) is level k; R0 in the odd rows, MX in the even ones. The
# floorplan also makes rows of the double-height site for the two-row cells (below); the rows counted
# here are the single ones.
set rows {}
set dbl_rows {}
foreach r [$block getRows] {
    if {[[$r getSite] getName] eq $ox(site)} { lappend rows $r } else { lappend dbl_rows $r }
}
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} $rows]
# the single row (1..nrows) holding height y, 0 for none
proc row_of_y {y} {
    set k 1
    foreach r $::rows {
        set b [$r getBBox]
        if {$y >= [$b yMin] && $y < [$b yMax]} { return $k }
        incr k
    }
    return 0
}
if {[llength $rows] != $nrows} { die "floorplan made [llength $rows] rows of $ox(site), expected $nrows" }
set k 0
foreach r $rows {
    incr k
    if {[$r getSiteCount] != $row_sites} { die "row [$r getName] has [$r getSiteCount] sites, expected $row_sites" }
    set want [expr {$k % 2 ? "R0" : "MX"}]
    if {[$r getOrient] ne $want} { die "row $k ([$r getName]) is [$r getOrient]: the levels assume row 1 R0, then MX and R0 alternating" }
}
# The double rows: one over each R0 row and the MX row above it. The floorplan alternates them R0 / MX
# like the single rows; a two-row cell has SYMMETRY Y only (mirrored, its level-1 half would be in the
# upper row), so every double row is made R0: the rails are the same either way (VSS / VDD / VSS).
foreach r $dbl_rows {
    set k [row_of_y [[$r getBBox] yMin]]
    if {[[$r getSite] getName] ne $ox(site_dbl) || !$k || $k % 2 == 0} {
        die "floorplan row [$r getName] ([[$r getSite] getName] [$r getOrient], y [um [[$r getBBox] yMin]]) is neither a single row nor a double one over an R0 row"
    }
}
set n_dbl 0
foreach r $dbl_rows {
    set name [$r getName]
    set site [$r getSite]
    lassign [$r getOrigin] rx ry
    set ns [$r getSiteCount]
    set sp [$r getSpacing]
    if {[$r getOrient] ne "R0"} {
        odb::dbRow_destroy $r
        set r [odb::dbRow_create $block $name $site $rx $ry R0 HORIZONTAL $ns $sp]
    }
    incr n_dbl
    puts "double row $name: R0 over rows [row_of_y $ry] and [expr {[row_of_y $ry] + 1}]"
}
set x0 [[[lindex $rows 0] getBBox] xMin]

# ---- well taps ---------------------------------------------------------------
tapcell -distance $tap_dist -tapcell_master $tapcell
set welltaps {}
foreach i [$block getInsts] { if {$i ne "" && [[$i getMaster] getName] eq $tapcell} { lappend welltaps $i } }

# ---- placement: level k in row k ---------------------------------------------
# Each row's free sites (the taps taken out); cells go in the row's order, spread evenly over its
# width, each at the first free run of sites at or after its spot (or the nearest before it); a
# two-row cell goes with the cells of its lowest row and needs the run free in both its rows.
# The order: row 1 as in the netlist; above it, by the mean x of each cell's drivers.
set used [dict create]
foreach t $welltaps {
    lassign [$t getLocation] tx ty
    set k [row_of_y $ty]
    if {!$k} { die "tap [$t getName] is in no row" }
    set s0 [expr {($tx - $x0) / $site_dbu}]
    for {set s $s0} {$s < $s0 + [sites [$t getMaster]]} {incr s} { dict set used $k $s 1 }
}
proc free_run {k nr s w} {
    if {$s < 0 || $s + $w > $::row_sites} { return 0 }
    for {set r $k} {$r < $k + $nr} {incr r} {
        for {set i $s} {$i < $s + $w} {incr i} { if {[dict exists $::used $r $i]} { return 0 } }
    }
    return 1
}
# net -> driver instance name (for the mean x of the drivers)
set drv [dict create]
foreach n $logic {
    foreach it [[$block findInst $n] getITerms] {
        if {[$it isOutputSignal] && [$it getNet] ne "NULL"} { dict set drv [[$it getNet] getName] $n }
    }
}
set xpos [dict create]
for {set k 1} {$k <= $nrows} {incr k} {
    set ns [dict get $byrow $k]
    if {![llength $ns]} continue
    set r [lindex $rows [expr {$k - 1}]]
    set orient [$r getOrient]
    set ry [[$r getBBox] yMin]
    if {$k > 1} {
        set key [dict create]
        set j 0
        foreach n $ns {
            set xs {}
            foreach it [[$block findInst $n] getITerms] {
                if {![$it isInputSignal] || [$it getNet] eq "NULL"} continue
                set net [[$it getNet] getName]
                if {[dict exists $drv $net] && [dict exists $xpos [dict get $drv $net]]} { lappend xs [dict get $xpos [dict get $drv $net]] }
            }
            set m [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / double([llength $xs]) : 0.0}]
            dict set key $n [list $m [incr j]]
        }
        set ns [lsort -command [list apply {{key a b} {
            lassign [dict get $key $a] ma ia
            lassign [dict get $key $b] mb ib
            if {$ma < $mb} { return -1 } elseif {$ma > $mb} { return 1 }
            expr {$ia - $ib}
        }} $key] $ns]
    }
    set wsum 0
    foreach n $ns { incr wsum [sites [[$block findInst $n] getMaster]] }
    set gap [expr {double($row_sites - $wsum) / [llength $ns]}]
    set at [expr {$gap / 2.0}]
    foreach n $ns {
        set inst [$block findInst $n]
        set w [sites [$inst getMaster]]
        set nr [lindex [dict get $span $n] 1]
        set want [expr {int(round($at))}]
        set s -1
        for {set d 0} {$d < $row_sites} {incr d} {
            if {[free_run $k $nr [expr {$want + $d}] $w]} { set s [expr {$want + $d}]; break }
            if {[free_run $k $nr [expr {$want - $d}] $w]} { set s [expr {$want - $d}]; break }
        }
        if {$s < 0} { die "rows $k..[expr {$k + $nr - 1}] have no room for $n ([[$inst getMaster] getName])" }
        for {set rr $k} {$rr < $k + $nr} {incr rr} {
            for {set i $s} {$i < $s + $w} {incr i} { dict set used $rr $i 1 }
        }
        # a two-row cell is R0 in its R0 row (SYMMETRY Y only: never mirrored about x)
        $inst setOrient $orient
        $inst setLocation [expr {$x0 + $s * $site_dbu}] $ry
        $inst setPlacementStatus PLACED
        dict set xpos $n [expr {$s + $w / 2.0}]
        set at [expr {$at + $w + $gap}]
    }
}
detailed_placement
check_placement -verbose
write_def [file join $out $top.placed.def]

# ---- I/O pins on met3 (left/right) and met4 (top/bottom), placed by wirelength ----
place_pins -hor_layers met3 -ver_layers met4 -corner_avoidance 3 -min_distance 2

# The tap is the only one-site cell: it fills the gaps, so that the n-well, the rails and the
# clock stripes run unbroken along each row.
set n_before_fill [llength [$block getInsts]]
filler_placement $tapcell
set n_fill [expr {[llength [$block getInsts]] - $n_before_fill}]
global_connect
check_placement -verbose

# ---- per-row met2 phase rails and their block pins (before pdngen) ------------
set m2 [$tech findLayer $ox(clk_layer)]
set cw [dbu [expr {$ox(clk_w) / 2.0}]]
set rails [dict create]   ;# net -> {ylo yhi}
set k 0
foreach r $rows {
    incr k
    set y0 [[$r getBBox] yMin]
    foreach {name yc} [list PC_$k $ox(pc_y) NC_$k $ox(nc_y)] {
        # MX rows are flipped about their own middle
        if {[$r getOrient] eq "MX"} { set yc [expr {$ox(height) - $yc}] }
        set yc [expr {$y0 + [dbu $yc]}]
        set net [$block findNet $name]
        set sw [odb::dbSWire_create $net ROUTED]
        odb::dbSBox_create $sw $m2 0 [expr {$yc - $cw}] [dbu $die_w] [expr {$yc + $cw}] FOLLOWPIN
        dict set rails $name [list [expr {$yc - $cw}] [expr {$yc + $cw}]]
        set bt [odb::dbBTerm_create $net $name]
        $bt setIoType INOUT
        $bt setSigType [$net getSigType]
        set bp [odb::dbBPin_create $bt]
        odb::dbBox_create $bp $m2 0 [expr {$yc - $cw}] [dbu $clk_pin_l] [expr {$yc + $cw}]
        $bp setPlacementStatus FIRM
    }
}

# ---- each instance's power clock pins to the phase net of the rail its met2 shape lies on ----
# By geometry: the rail whose y extent holds the pin's met2 bounding box, whatever the pin's name
# (PC1 of a two-row cell lies on the rail of its lower row, PC2 on its upper row's). A pin of the PC
# kind must lie on a PC_k rail and an NC pin on an NC_k rail, else the cell is flipped.
set n_clk 0
foreach i [$block getInsts] {
    set nclk_inst 0
    foreach it [$i getITerms] {
        set pin [[$it getMTerm] getName]
        if {![regexp {^(PC|NC)[0-9]*$} $pin - kind]} continue
        incr nclk_inst
        # the pin's shapes are met2 only (the template's stripe): its bounding box is the stripe
        foreach mp [[$it getMTerm] getMPins] {
            foreach g [$mp getGeometry] {
                if {[$g getTechLayer] ne $m2} { die "pin $pin of [[$i getMaster] getName] has a shape on [[$g getTechLayer] getName], not $ox(clk_layer)" }
            }
        }
        set bb [$it getBBox]
        set hit {}
        dict for {name yy} $rails {
            lassign $yy lo hi
            if {[$bb yMin] >= $lo && [$bb yMax] <= $hi} { lappend hit $name }
        }
        set hit [lsort -unique $hit]
        if {[llength $hit] != 1} {
            die "pin $pin of [$i getName] lies on [expr {[llength $hit] ? [join $hit { and }] : {no phase rail}}]"
        }
        set name [lindex $hit 0]
        if {![string match ${kind}_* $name]} {
            die "pin $pin of [$i getName] ([$i getOrient]) lies on the $name rail: the cell is flipped the wrong way"
        }
        $it connect [$block findNet $name]
        incr n_clk
    }
    if {$nclk_inst == 0 || $nclk_inst % 2} {
        die "instance [$i getName] ([[$i getMaster] getName]) has $nclk_inst power clock pins, not PC/NC pairs"
    }
}

# ---- power grid: met1 followpins (VDD/VSS), met4 straps ----------------------
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer $ox(rail_layer) -width $ox(rail_w) -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_w -spacing $strap_sp \
    -pitch $strap_pitch -offset $strap_off -nets {VDD VSS}
add_pdn_connect -grid grid -layers [list $ox(rail_layer) met4]
pdngen

# ---- block pins for VDD/VSS on their first met4 strap ---------------------------
set m4 [$tech findLayer met4]
foreach name {VDD VSS} {
    set net [$block findNet $name]
    set box ""
    foreach sw [$net getSWires] {
        foreach b [$sw getWires] {
            if {[$b isVia] || [$b getTechLayer] ne $m4} { continue }
            if {$box eq "" || [$b xMin] < [lindex $box 0]} {
                set box [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
            }
        }
    }
    if {$box eq ""} { die "pdngen drew no met4 strap for $name" }
    set bt [$block findBTerm $name]
    if {$bt eq "NULL"} { set bt [odb::dbBTerm_create $net $name] }
    $bt setIoType INOUT
    $bt setSigType [$net getSigType]
    set bp [odb::dbBPin_create $bt]
    odb::dbBox_create $bp $m4 {*}$box
    $bp setPlacementStatus FIRM
}

# ---- routing -----------------------------------------------------------------
set_routing_layers -signal met1-met4
global_route -verbose
detailed_route -output_drc [file join $out drt.rpt] -verbose 1 -droute_end_iter 64
global_connect

# ---- results -----------------------------------------------------------------
write_def [file join $out $top.def]
write_db  [file join $out $top.odb]
write_verilog -include_pwr_gnd [file join $out $top.v]

set masters {}
set area 0
set logic_area 0
foreach i [$block getInsts] {
    set m [$i getMaster]
    dict incr masters [$m getName]
    set a [expr {[$m getWidth] * double([$m getHeight]) / $dbu / $dbu}]
    set area [expr {$area + $a}]
    if {[dict exists $levels [$i getName]]} { set logic_area [expr {$logic_area + $a}] }
}
set nviol 0
set rpt [file join $out drt.rpt]
if {[file exists $rpt]} {
    set f [open $rpt]; set t [read $f]; close $f
    set nviol [regexp -all -line {^\s*violation type:} $t]
} else {
    set nviol -1
}
# per row: the logic cells in it (a two-row cell counts in both its rows, as a half), taps, sites
set rowinfo {}
set k 0
foreach r $rows {
    incr k
    set nt 0
    set nc 0
    set nh 0
    set filled 0
    foreach i [$block getInsts] {
        set k0 [row_of_y [lindex [$i getLocation] 1]]
        set nr [master_rows [$i getMaster]]
        if {!$k0 || $k < $k0 || $k >= $k0 + $nr} continue
        incr filled [sites [$i getMaster]]
        if {![dict exists $levels [$i getName]]} { incr nt; continue }
        incr nc
        if {$nr > 1} { incr nh }
    }
    lappend rowinfo [dict create row $k orient [$r getOrient] y [format %.2f [um [[$r getBBox] yMin]]] \
        level $k cells $nc halves $nh taps $nt sites_filled $filled nets [list PC_$k NC_$k]]
}
set dbox [$block getDieArea]
set summary [dict create \
    masters $masters cells [llength [$block getInsts]] \
    logic_cells [llength $logic] welltaps [llength $welltaps] fill_taps $n_fill \
    logic_area [format %.3f $logic_area] cell_area [format %.3f $area] \
    die [format "%.2f x %.2f" [um [$dbox dx]] [um [$dbox dy]]] \
    die_area [format %.3f [expr {[um [$dbox dx]] * [um [$dbox dy]]}]] \
    core_area [format %.3f [expr {$core_w * $core_h}]] \
    logic_utilization [format %.1f [expr {100.0 * $logic_area / ($core_w * $core_h)}]] \
    rows $nrows row_sites $row_sites site $ox(site) double_rows $n_dbl row_info $rowinfo \
    phase_nets $phase_nets clock_pins_connected $n_clk \
    phase_rails [dict map {n yy} $rails {lmap y $yy {format %.3f [um $y]}}] clock_pin_length $clk_pin_l \
    core_x [list [format %.3f [um $x0]] [format %.3f [expr {[um $x0] + $core_w}]]] \
    drt_violations $nviol]
set f [open [file join $out pnr.summary] w]; puts $f $summary; close $f
puts "pnr summary: $summary"
