# oxrail: the Magic procs every cell layout is drawn with (shared by all labs and cells).
# Sourced inside Magic (sky130A tech) after tech/template.tcl.
# Coordinates are in um; one Magic internal unit is 5 nm (snap internal).

snap internal

# Design-rule numbers the procs draw to (sky130 periphery rules, um).
array set oxr {
    licon     0.17
    licon_sp  0.17
    diff_enc  0.06
    diff_enc1 0.06
    gate_ct   0.055
    poly_w    0.15
    poly_ext  0.13
    li_w      0.17
    li_enc1   0.08
    mcon      0.17
    m1_enc    0.03
    m1_enc1   0.06
}

proc ox_um {v} { return [format %.3fum $v] }

# Paint LAYER over the rectangle (x1,y1)-(x2,y2), in um.
proc ox_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ox_rect $layer: empty rectangle $x1 $y1 $x2 $y2"
    }
    box values [ox_um $x1] [ox_um $y1] [ox_um $x2] [ox_um $y2]
    paint $layer
}

# A port: label TEXT on LAYER over the rectangle, with LEF class and use.
proc ox_port {name num layer x1 y1 x2 y2 class use} {
    box values [ox_um $x1] [ox_um $y1] [ox_um $x2] [ox_um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $num
    port class $class
    port use $use
    select clear
}

# Start cell NAME, SITES sites wide and ROWS rows high (1: single height; 2: double height, the
# upper row the lower one's mirror image), with the template: rails, clock stripes, wells
# (tech/template.tcl, ox(form,ROWS)). A previous .mag of the same name in the current folder is
# ignored (clean rebuild).
proc ox_begin {name sites {rows 1}} {
    global ox
    if {![info exists ox(form,$rows)]} { error "ox_begin $name: ROWS '$rows' (1 single height, 2 double)" }
    set form $ox(form,$rows)
    set w [expr {$sites * $ox(site_w)}]
    set h [dict get $form height]
    box values 0 0 0 0
    if {[file exists $name.mag]} { file delete $name.mag }
    load $name -silent
    cellname filepath $name .
    set ox(cur) $name
    array unset ox hint,*
    set ox(w) $w
    set ox(rows) $rows
    set ox(h) $h
    set r [expr {$ox(rail_w) / 2.0}]
    set c [expr {$ox(clk_w) / 2.0}]
    # wells: the n-well past the side edges (and past the top edge of a single cell); p-well (VSS
    # body) below it, and above it in a double cell
    set e $ox(nwell_ext)
    lassign [dict get $form nwell] n0 n1
    ox_rect nwell -$e $n0 [expr {$w + $e}] $n1
    ox_rect pwell 0 0 $w $n0
    if {$rows == 2} { ox_rect pwell 0 $n1 $w $h }
    # bias rails and power clock stripes
    foreach {- y} [dict get $form rails] { ox_rect metal1 0 [expr {$y - $r}] $w [expr {$y + $r}] }
    foreach {- y} [dict get $form stripes] { ox_rect metal2 0 [expr {$y - $c}] $w [expr {$y + $c}] }
    return $w
}

# Ports of the template, numbered after the cell's signal ports: the clock stripes (PC NC, or
# PC1 NC1 PC2 NC2), then VDD and VSS (a double cell's two VSS rails one port). BODY 1 also labels
# the n-well VDD and the p-well VSS (both p-wells of a double cell; cells with devices); a tap cell
# passes 0, so that its wells reach the rails through its own taps or not at all.
proc ox_template_ports {first {body 1}} {
    global ox
    set form $ox(form,$ox(rows))
    set w $ox(w); set h $ox(h)
    set r [expr {$ox(rail_w) / 2.0}]
    set c [expr {$ox(clk_w) / 2.0}]
    set n $first
    foreach {name y} [dict get $form stripes] {
        ox_port $name $n metal2 0 [expr {$y - $c}] $w [expr {$y + $c}] inout [expr {[string match P* $name] ? "power" : "ground"}]
        incr n
    }
    set num [dict create]
    foreach {name y} [dict get $form rails] {
        if {![dict exists $num $name]} { dict set num $name $n; incr n }
        ox_port $name [dict get $num $name] metal1 0 [expr {$y - $r}] $w [expr {$y + $r}] inout [expr {$name eq "VDD" ? "power" : "ground"}]
    }
    if {!$body} { return }
    # body labels: the n-well is VDD, the p-well VSS (same port numbers as the rails); the n-well
    # label sits below the VDD rail's centre (the top edge of a single cell, the middle of a double)
    set yv $ox(height)
    ox_port VDD [dict get $num VDD] nwell 0 [expr {$yv - 0.1}] 0.1 $yv inout power
    ox_port VSS [dict get $num VSS] pwell 0 0 0.1 0.1 inout ground
    if {$ox(rows) == 2} { ox_port VSS [dict get $num VSS] pwell 0 [expr {$h - 0.1}] 0.1 $h inout ground }
}

# Extend an implant (NSDM or PSDM) over the rectangle, in um, in the cell's GDS: a Magic
# mask hint, so implants reach the cell edge and abutting cells' implants meet in any GDS
# merge. (This Magic's `property` drops MASKHINTS_* values; ox_end writes them into the .mag.)
proc ox_maskhint {layer x1 y1 x2 y2} {
    global ox
    foreach v [list $x1 $y1 $x2 $y2] { lappend ox(hint,$layer) [expr {round($v * 200)}] }
}

# The implant of a transistor row (KIND n: NSDM, p: PSDM) over the row's diffusion y0 .. y0+wd,
# enclosed 0.125 in y (nsdm/psdm enclosure of diffusion) and across the full cell width: a mask hint,
# so that the implants of cells abutting left and right meet at the shared edge and never face
# each other across a gap narrower than the implant spacing (0.38).
proc ox_row_implant {kind y0 wd} {
    global ox
    set e 0.125
    ox_maskhint [expr {$kind eq "n" ? "NSDM" : "PSDM"}] 0 [expr {$y0 - $e}] $ox(w) [expr {$y0 + $wd + $e}]
}

# Finish: LEF properties (the form's SITE; SYMMETRY X Y, a double cell's Y only) and save as
# NAME.mag in the current folder.
proc ox_end {class} {
    global ox
    set w $ox(w)
    set h $ox(h)
    box values 0 0 [ox_um $w] [ox_um $h]
    property LEFclass $class
    property LEFsite [dict get $ox(form,$ox(rows)) site]
    # a double cell must not be placed MX: that would put level 1 (PC1/NC1) in the upper row
    property LEFsymmetry [expr {$ox(rows) == 1 ? "X Y" : "Y"}]
    property FIXED_BBOX "0 0 [expr {round($w * 200)}] [expr {round($h * 200)}]"
    select clear
    save $ox(cur).mag
    set hints [lsort [array names ox hint,*]]
    if {[llength $hints]} {
        set f [open $ox(cur).mag]; set t [read $f]; close $f
        set lines ""
        foreach k $hints { append lines "string MASKHINTS_[string range $k 5 end] $ox($k)\n" }
        if {[string first "<< properties >>\n" $t] < 0} { set lines "<< properties >>\n$lines" }
        set t [string map [list "<< end >>\n" "$lines<< end >>\n"] $t]
        set f [open $ox(cur).mag w]; puts -nonewline $f $t; close $f
    }
}

# A row of one transistor type. KIND n|p; diffusion from y0 to y0+wd; COLS a list,
# left to right from x0, of "c" (source/drain contact column) and "g" (gate).
# END, when given, is the diffusion's enclosure of the outer contacts in x at both ends, and the
# first contact starts END past x0 (0.04 is the rule's minimum on two opposite sides, licon.5a/5c,
# with 0.06 in y). By default the first contact starts 0.06 past x0, the diffusion encloses it by
# 0.055 on the left and the last one by 0.06 on the right, as lab 1 is drawn.
# Returns a list of {kind xleft xright} for each column drawn.
proc ox_fetrow {kind x0 y0 wd cols {end ""}} {
    global oxr
    set lend [expr {$end eq "" ? $oxr(gate_ct) : $end}]
    set rend [expr {$end eq "" ? $oxr(diff_enc1) : $end}]
    if {$kind eq "n"} {
        set diff ndiff; set dc ndc; set fet nmos
    } else {
        set diff pdiff; set dc pdc; set fet pmoshvt
    }
    set y1 [expr {$y0 + $wd}]
    set x $x0
    set out {}
    set prev ""
    set i 0
    foreach col $cols {
        incr i
        if {$col eq "c"} {
            if {$prev eq ""} { set x [expr {$x + $rend}] } else { set x [expr {$x + $oxr(gate_ct)}] }
            set xr [expr {$x + $oxr(licon)}]
            set xl [expr {$x - ($prev eq "" ? $lend : $oxr(gate_ct))}]
            # the last column's diffusion ends END past it (drawn below), not gate_ct
            set xe [expr {$i == [llength $cols] ? $xr : $xr + $oxr(gate_ct)}]
            ox_rect $diff $xl $y0 $xe $y1
            ox_rect $dc $x [expr {$y0 + $oxr(diff_enc)}] $xr [expr {$y1 - $oxr(diff_enc)}]
            lappend out [list c $x $xr]
        } else {
            if {$prev eq "c"} { set x [expr {$x + $oxr(gate_ct)}] } elseif {$prev eq "g"} { set x [expr {$x + 0.21}] }
            set xr [expr {$x + $oxr(poly_w)}]
            ox_rect poly $x [expr {$y0 - $oxr(poly_ext)}] $xr [expr {$y1 + $oxr(poly_ext)}]
            ox_rect $fet $x $y0 $xr $y1
            lappend out [list g $x $xr]
        }
        set x $xr
        set prev $col
    }
    if {$prev eq "c"} {
        ox_rect $diff [expr {$x - $oxr(licon)}] $y0 [expr {$x + $rend}] $y1
    }
    return $out
}

# li1 column from y1 to y2 over x1..x2, with an mcon + via1 stack at clock stripe centre yc,
# tying a source to the PC or NC met2 stripe.
proc ox_clk_tie {x1 x2 y1 y2 yc} {
    global oxr
    ox_rect locali $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set h [expr {$oxr(mcon) / 2.0}]
    ox_rect metal1 [expr {$xm - 0.175}] [expr {$yc - 0.15}] [expr {$xm + 0.175}] [expr {$yc + 0.15}]
    ox_rect viali [expr {$xm - $h}] [expr {$yc - $h}] [expr {$xm + $h}] [expr {$yc + $h}]
    ox_rect via1 [expr {$xm - 0.13}] [expr {$yc - 0.13}] [expr {$xm + 0.13}] [expr {$yc + 0.13}]
}

# Poly contact with its li1 pad; (xc,yc) is the contact centre.
proc ox_polycont {xc yc} {
    global oxr
    set h [expr {$oxr(licon) / 2.0}]
    ox_rect poly [expr {$xc - $h - 0.08}] [expr {$yc - $h - 0.05}] [expr {$xc + $h + 0.08}] [expr {$yc + $h + 0.05}]
    ox_rect pc [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}
