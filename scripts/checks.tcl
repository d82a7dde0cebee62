# oxrail: the sign-off checks of one cell layout, shared by the tests and every lab's check.tcl.
# Each ox_chk_* proc returns a detail string when the check holds and errors with the reason
# when it does not. Sourced after scripts/oxrail.tcl.

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] lef.tcl]

proc ox_near {a b} { expr {abs($a - $b) < 0.0005} }

# Template and pins: size on the site grid and the template height; rails, clock stripes and
# signal pins where the template puts them; the pin set equal to the schematic's. The form comes
# from the schematic: a cell with pins PC1 NC1 PC2 NC2 (two phase pairs) is double height
# (ox(form,2): SITE oxrail_site_dbl, 12.24 high, VSS rails on both edges, VDD in the middle,
# SYMMETRY Y only), any other single height (ox(form,1), SYMMETRY X Y).
proc ox_chk_template {cell lef sch_spice} {
    global ox
    set m [ox_lef_macro $lef $cell]
    set bad {}
    lassign [dict get $m size] w h
    if {$w eq ""} { error "$lef: $cell has no SIZE" }
    set want [ox_subckt_pins $sch_spice $cell {}]
    set rows [expr {[llength [lsearch -all -inline -regexp $want {^(PC1|NC1|PC2|NC2)$}]] == 4 ? 2 : 1}]
    set form $ox(form,$rows)
    set th [dict get $form height]
    if {![ox_near $h $th]} { lappend bad "height $h, template $th" }
    set sites [expr {$w / $ox(site_w)}]
    if {abs($sites - round($sites)) > 0.001} { lappend bad "width $w is not a whole number of $ox(site_w) sites" }
    if {[dict get $m site] ne [dict get $form site]} { lappend bad "SITE '[dict get $m site]', template [dict get $form site]" }
    set sym [expr {$rows == 1 ? "X Y" : "Y"}]
    if {[dict get $m symmetry] ne $sym} { lappend bad "SYMMETRY '[dict get $m symmetry]', template $sym" }
    set have [dict keys [dict get $m pins]]
    if {[lsort $want] ne [lsort $have]} { lappend bad "pins {[lsort $have]}, schematic {[lsort $want]}" }
    set r [expr {$ox(rail_w) / 2.0}]
    set c [expr {$ox(clk_w) / 2.0}]
    # each template shape {pin layer x1 y1 x2 y2} must be one of the pin's rectangles; the rail
    # on the top edge is expected on the top edge as drawn (a wrong height is flagged once, above)
    set expect {}
    foreach {p y} [dict get $form rails] {
        if {[ox_near $y $th]} { set y $h }
        lappend expect [list $p met1 0 [expr {$y - $r}] $w [expr {$y + $r}]]
    }
    foreach {p y} [dict get $form stripes] { lappend expect [list $p met2 0 [expr {$y - $c}] $w [expr {$y + $c}]] }
    set tpl_pins {}
    foreach e $expect {
        set p [lindex $e 0]
        lappend tpl_pins $p
        if {![dict exists $m pins $p]} continue
        set ok 0
        foreach rect [dict get $m pins $p] {
            if {[lindex $rect 0] ne [lindex $e 1]} continue
            set same 1
            foreach a [lrange $rect 1 end] b [lrange $e 2 end] { if {![ox_near $a $b]} { set same 0 } }
            if {$same} { set ok 1 }
        }
        if {!$ok} { lappend bad "$p is not the template's [lindex $e 1] [lrange $e 2 end]" }
    }
    foreach p $have {
        if {$p in $tpl_pins} continue
        set on_grid 0
        foreach rect [dict get $m pins $p] {
            lassign $rect layer x1 y1 x2 y2
            if {$layer ne $ox(signal_layer)} { lappend bad "$p on $layer, template $ox(signal_layer)"; continue }
            # a pin grid point (pin_x0 + i*site_w, pin_y0 + j*track) inside the shape
            set i [expr {int(ceil(($x1 - $ox(pin_x0)) / $ox(site_w) - 1e-6))}]
            set j [expr {int(ceil(($y1 - $ox(pin_y0)) / $ox(track) - 1e-6))}]
            set gx [expr {$ox(pin_x0) + $i * $ox(site_w)}]
            set gy [expr {$ox(pin_y0) + $j * $ox(track)}]
            if {$gx <= $x2 + 1e-6 && $gy <= $y2 + 1e-6} { set on_grid 1 }
        }
        if {!$on_grid} { lappend bad "$p covers no point of the $ox(site_w) x $ox(track) pin grid" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    set kind [expr {$rows == 1 ? "" : ", double height"}]
    return "[format %.2f $w] x [format %.2f $h] um ([expr {round($sites)}] sites$kind), pins {$have}"
}

# Placements of the subcells of the Magic layout MAG (its "use" and "transform" lines): a list of
# {cell a b c d e f}, a point (x, y) of the cell standing at (a x + b y + c, d x + e y + f), c and f in um.
proc ox_mag_placements {mag} {
    set out {}
    set use ""
    foreach line [split [ox_read $mag] \n] {
        if {[regexp {^use (\S+)} $line - use]} continue
        if {$use ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - a b c d e f]} {
            lappend out [list $use $a $b [expr {$c / 200.0}] $d $e [expr {$f / 200.0}]]
            set use ""
        }
    }
    return $out
}

# Box {x1 y1 x2 y2} (um) of a cell, where placement P {cell a b c d e f} puts it.
proc ox_box_placed {box p} {
    lassign $box x1 y1 x2 y2
    lassign $p - a b c d e f
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A DRC verdict as text: "TOOL: N errors: RULE (WHY) K at (x1, y1)-(x2, y2), ...; RULE ..." from
# FINDINGS, a list of {rule why x1 y1 x2 y2} in the top cell's um, the first three areas of each rule
# shown relative to ORIGIN {x y} (the graded cell's corner in its row).
proc ox_drc_text {tool findings origin} {
    lassign $origin ox oy
    set by [dict create]
    foreach f $findings { dict lappend by [lrange $f 0 1] [lrange $f 2 5] }
    set parts {}
    dict for {rw boxes} $by {
        lassign $rw rule why
        set at [lmap b [lrange $boxes 0 2] {
            lassign $b x1 y1 x2 y2
            format "(%.3f, %.3f)-(%.3f, %.3f)" [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]
        }]
        if {[llength $boxes] > 3} { lappend at ... }
        lappend parts "$rule ([string trim $why]) [llength $boxes] at [join $at {, }]"
    }
    set n [llength $findings]
    return "$tool: $n error[expr {$n == 1 ? "" : "s"}]: [join $parts {; }]"
}

# Write FINDINGS ({rule why x1 y1 x2 y2}, um) to FILE as markers for a picture: "x1 y1 x2 y2 RULE" a line.
proc ox_drc_markers {file findings} {
    ox_write $file [join [lmap f $findings { join [concat [lrange $f 2 5] [lindex $f 0]] " " }] \n]
}

# The Magic DRC style of sign-off: the full style, the only one of the two DRC tools here that checks
# the latch-up and well-tap rules (LU.2, LU.3, nwell.4). Magic starts in drc(fast), which checks none.
set ::ox_magic_drc_style drc(full)

# Magic DRC of TOP (a .mag in DIR, or a .gds path) in the sign-off style (scripts/magic_drc.tcl), its log
# DIR/LOGNAME, its report RPT (ox_magic_drc_read). Errors naming the layout when Magic read it only in
# part (its DRC would see what was read) or wrote no report.
proc ox_magic_drc {dir top logname rpt} {
    file delete $rpt
    set log [ox_magic $dir $logname [file join $::ox_root scripts magic_drc.tcl] $rpt $top $::ox_magic_drc_style]
    set layout [expr {[string match *.gds $top] ? $top : [file join $dir $top.mag]}]
    set rd [ox_magic_read_errors $log]
    if {[llength $rd]} { error "$layout: Magic cannot read it: [string trim [lindex $rd 0]] (see [ox_rel $log])" }
    if {![file exists $rpt]} {
        set why [lsearch -inline -regexp [split [ox_read $log] \n] {^magic_drc: }]
        error "Magic DRC of [file tail $top]: [expr {$why ne "" ? [string range $why 11 end] : "no report"}] (see [ox_rel $log])"
    }
    ox_magic_drc_read $rpt
}

# A report of scripts/magic_drc.tcl: dict style (the style Magic ran), count (Magic's count of the top
# cell's errors) and findings, each {rule why x1 y1 x2 y2} in the top cell's um. Errors naming RPT on a
# line it cannot read, and when Magic ran another style than the sign-off's.
proc ox_magic_drc_read {rpt} {
    set lines [split [string trim [ox_read $rpt]] \n]
    if {![regexp {^style (\S+)$} [lindex $lines 0] - style]} { error "$rpt: no style line (the DRC style Magic ran)" }
    if {$style ne $::ox_magic_drc_style} {
        error "$rpt: Magic ran DRC style $style, not the sign-off's $::ox_magic_drc_style (the only one that checks LU.2, LU.3 and nwell.4)"
    }
    if {![regexp {^count (\d+)$} [lindex $lines 1] - n]} { error "$rpt: no count" }
    set findings {}
    foreach l [lrange $lines 2 end] {
        if {![regexp {^error (\S+) (\S+) (\S+) (\S+) (.*)$} $l - x1 y1 x2 y2 why]} { error "$rpt: not understood: $l" }
        set rule [expr {[regexp {\(([^()]+)\)\s*$} $why - r] ? $r : $why}]
        lappend findings [list $rule [regsub {\s*\([^()]+\)\s*$} $why ""] $x1 $y1 $x2 $y2]
    }
    dict create style $style count $n findings $findings
}

# Magic DRC of TOP (a .mag in DIR, or a .gds path) in the sign-off style; returns "0 errors" or errors
# with each rule, its count and its first areas in um relative to ORIGIN (ox_drc_text). Writes the areas
# as DIR/TOP.magic_drc.markers.
proc ox_chk_magic_drc {dir top {origin {0 0}}} {
    set rpt [file join $dir $top.magic_drc.rpt]
    set r [ox_magic_drc $dir $top $top.magic_drc.log $rpt]
    set findings [dict get $r findings]
    set tool "Magic [dict get $r style]"
    ox_drc_markers [file join $dir $top.magic_drc.markers] $findings
    if {[llength $findings]} { error [ox_drc_text $tool $findings $origin] }
    if {[dict get $r count] != 0} { error "$tool counts [dict get $r count] errors but lists no area (see [ox_rel $rpt])" }
    return "$tool 0 errors"
}

# KLayout DRC with the kit deck (feol, beol, offgrid; floating_met as asked) on GDS; returns "0 errors"
# or errors as ox_drc_text. An item the deck reports in a subcell is placed in the top cell through the
# placements of the .mag of the same name beside GDS (as ox_drc_contexts writes them). Writes the
# areas as <GDS root>.klayout_drc.markers.
proc ox_chk_klayout_drc {gds {floating 1} {origin {0 0}}} {
    set gds [file normalize $gds]
    if {![file exists $gds]} { error "$gds: no GDS" }
    set root [file rootname $gds]
    set rdb $root.lyrdb
    file delete $rdb
    set deck [file join [ox_kit] libs.tech klayout drc sky130A_mr.drc]
    if {[catch {ox_run [file dirname $gds] $root.klayout.log klayout -b -r $deck \
            -rd input=$gds -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1 \
            -rd floating_met=$floating -rd seal=0 -rd thr=1} e]} {
        error "$gds: $e"
    }
    if {![file exists $rdb]} { error "KLayout DRC wrote no report $rdb" }
    set t [ox_read $rdb]
    set desc [dict create]
    foreach {- name d} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $t] {
        # "li.3 : min. li spacing ...": the text after the rule's own name
        dict set desc $name [regsub {^\s*\S+\s*:\s*} [string map {&lt; < &gt; > &amp; & &quot; \" &apos; '} $d] ""]
    }
    set places [expr {[file exists $root.mag] ? [ox_mag_placements $root.mag] : {}}]
    set top [file tail $root]
    set findings {}
    set items [regexp -all -inline {<item>.*?</item>} $t]
    foreach it $items {
        if {![regexp {<category>'?([^<']*)'?</category>\s*<cell>([^<]*)</cell>} $it - cat cell]
                || ![regexp {<value>[^:<]*:\s*([^<]*)</value>} $it - val]} {
            error "$rdb: item not understood: [regsub -all {\s+} $it { }]"
        }
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?),(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $val] {
            lappend xs $x; lappend ys $y
        }
        if {![llength $xs]} { error "$rdb: no coordinates in item value '$val'" }
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        set why [expr {[dict exists $desc $cat] ? [dict get $desc $cat] : $cat}]
        set boxes [expr {$cell eq $top || $cell eq "" ? [list $box] : [lmap p [lsearch -all -inline -index 0 $places $cell] {ox_box_placed $box $p}]}]
        if {![llength $boxes]} { set boxes [list $box] }
        foreach b $boxes { lappend findings [list $cat $why {*}$b] }
    }
    if {[llength $items] != [regexp -all {<item>} $t]} { error "$rdb: items not understood" }
    ox_drc_markers $root.klayout_drc.markers $findings
    if {[llength $items]} { error [ox_drc_text "KLayout sky130A_mr.drc" $findings $origin] }
    return "KLayout sky130A_mr.drc 0 errors"
}

# Device models used in a SPICE netlist (X or M lines), with counts. Devices in parallel (same
# model, gate, body and L, drain and source the same pair of nets: the fingers of one device,
# which netgen merges by adding their W) count once, as netgen counts them.
proc ox_spice_models {spice} {
    set d [dict create]
    set seen [dict create]
    foreach line [split [string map {"\n+" " "} [ox_read $spice]] \n] {
        if {[regexp -nocase {^\s*[xm]\S*\s+(.*)$} $line - rest]} {
            set k [lsearch -glob $rest sky130_fd_pr__*]
            if {$k < 0} continue
            set model [lindex $rest $k]
            set l ""
            regexp -nocase {(?:^|\s)l=(\S+)} $rest - l
            if {$k == 4} {
                lassign $rest dn g sn b
                set key [list $model $g $b [lsort [list $dn $sn]] $l]
                if {[dict exists $seen $key]} continue
                dict set seen $key 1
            }
            dict incr d $model
        }
    }
    return $d
}

# One net of netgen's net mismatch fragments as text: "layout NAME {terminals} | schematic NAME
# {terminals}", a transistor terminal named by its role (netgen's 1|3 drain/source, 2 gate, 4 body).
proc ox_lvs_net_text {lname lterms sname sterms} {
    set out {}
    foreach side {layout schematic} name [list $lname $sname] terms [list $lterms $sterms] {
        if {[string match "(no matching*" $name] || $name eq ""} { lappend out "$side [expr {$name eq "" ? "-" : $name}]"; continue }
        set tt [lmap x $terms {
            lassign $x n dev term
            set roles {(1|3) drain/source 1 drain/source 3 drain/source 2 gate 4 body}
            set role [expr {[dict exists $roles $term] ? [dict get $roles $term] : "pin $term"}]
            string cat "$role of $n $dev"
        }]
        lappend out "$side $name {[join $tt {, }]}"
    }
    join $out " | "
}

# netgen LVS of CELL: layout netlist against the schematic netlist.
proc ox_chk_lvs {dir cell layout_spice sch_spice} {
    set out [file join $dir $cell.lvs.out]
    set log [file join $dir $cell.netgen.log]
    file delete $out
    foreach {what f} [list layout $layout_spice schematic $sch_spice] {
        set p [ox_netlist_problem $f $cell]
        if {$p ne ""} { error "$what netlist $f: $p" }
    }
    ox_run $dir $log netgen -batch lvs "[file normalize $layout_spice] $cell" "[file normalize $sch_spice] $cell" \
        [file join [ox_kit] libs.tech netgen sky130A_setup.tcl] [file normalize $out]
    if {![file exists $out]} { error "netgen wrote no result for $cell: [ox_log_cause $log "no output"] (see [ox_rel $log])" }
    set t [ox_read $out]
    set lm [ox_spice_models $layout_spice]
    set sm [ox_spice_models $sch_spice]
    # netgen pairs the top cell's pins by name: their order, which every caller of the subcircuit goes by,
    # is compared here
    set order [ox_port_order_problem [ox_subckt_pins $layout_spice $cell {}] [ox_subckt_pins $sch_spice $cell {}]]
    if {[dict size $lm] == 0 && [dict size $sm] == 0} {
        # a cell without devices: netgen has nothing to match, only the pins
        if {![regexp {Cell pin lists are equivalent} $t]} { error "netgen: pin lists differ (see [ox_rel $out])" }
        if {$order ne ""} { error $order }
        return "no devices in layout or schematic; pin lists equivalent"
    }
    # netgen prints "Circuits match uniquely." as its final result even when device properties
    # (W, L) differ beyond the kit's tolerance; it adds "Property errors were found." below it
    if {[regexp {Final result: Circuits match uniquely\.} $t] && ![regexp {Property errors were found} $t]} {
        if {$order ne ""} { error "$order; netgen, which pairs pins by name: circuits match uniquely (see [ox_rel $out])" }
        return "netgen: circuits match uniquely ([join [lmap {k v} $lm {string cat "$v $k"}] {, }]), ports in the schematic's order"
    }
    if {[regexp {Netlists match uniquely with property errors\.\n(.*?)\n\s*\n} $t - props]} {
        error "netgen: circuits match uniquely but with property errors: [regsub -all {\s+} [string trim $props] { }] (see [ox_rel $out])"
    }
    set why [expr {$order ne "" ? [list $order] : {}}]
    foreach m [lsort -unique [concat [dict keys $lm] [dict keys $sm]]] {
        set a [expr {[dict exists $lm $m] ? [dict get $lm $m] : 0}]
        set b [expr {[dict exists $sm $m] ? [dict get $sm $m] : 0}]
        if {$a != $b} { lappend why "layout has $a $m, schematic $b" }
    }
    if {[regexp {Final result: ([^\n]*)} $t - fr]} { lappend why "netgen: $fr" } else { lappend why "netgen gave no result" }
    # what netgen says of the nets of the top cell (its last summary): their counts, and the nets it
    # could not match, each with its terminals, e.g. a node cut in two: "layout CN {drain/source of
    # 1 nfet_01v8, ...} | schematic CN {... gate of 1 nfet_01v8 ...}; layout a_1_2# {gate ...} | (no matching net)"
    set sum [lindex [regexp -all -inline {Subcircuit summary:\n.*?\n(?:Netlists|Circuits|Cells|Final)} $t] end]
    if {[regexp {Number of nets: (\d+) \*\*Mismatch\*\*\s*\|Number of nets: (\d+)} $sum - nl ns]} {
        lappend why "layout has $nl nets, schematic $ns"
    }
    if {[regexp {NET mismatches: Class fragments follow[^\n]*\n([^\n]*)\n(.*)$} $sum - head rest]} {
        # the groups of fragments, up to netgen's next section; each group between lines of dashes
        set frag {}
        foreach line [split $rest \n] {
            if {[regexp {^(DEVICE mismatches|Netlists|Circuits|Cells|Final)} $line]} break
            lappend frag $line
        }
        # two columns, split where the header's "|" stands (a terminal class such as (1|3) holds one too)
        set col [string first | $head]
        set nets {}
        set cur {}
        foreach line [concat $frag [list ""]] {
            # a line of dashes closes a group of fragments, as an empty line closes a net
            if {[regexp {^-+\s*$} $line]} { set line "" }
            set a [string trim [string range $line 0 $col-1]]
            set b [string trim [string range $line $col+1 end]]
            if {$a eq "" && $b eq ""} {
                if {[llength $cur]} { lappend nets [ox_lvs_net_text {*}$cur] }
                set cur {}
                continue
            }
            if {![llength $cur]} {
                set cur [list [regsub {^Net: } $a ""] {} [regsub {^Net: } $b ""] {}]
                continue
            }
            foreach k {1 3} c [list $a $b] {
                if {[regexp {^(?:sky130_fd_pr__)?(\S+)/(\S+) = (\d+)$} $c - dev term n]} {
                    lset cur $k [concat [lindex $cur $k] [list [list $n $dev $term]]]
                }
            }
        }
        if {[llength $nets]} { lappend why "netgen's unmatched nets: [join $nets {; }]" }
    }
    # what netgen says of the pins: nodes that connect to nothing, and, when the netlists matched but
    # their pins did not, the rows of the top cell's pin table (its last) that do not pair a pin with
    # itself, e.g. two inputs swapped (B|A, A|B) or a pin cut off (NC|(no matching pin))
    # (a node disconnected in both circuits is no difference: the level-0 mux's PC and NC pins)
    set dis [dict create]
    foreach {- c n} [regexp -all -inline -line {(?:\((\d+)\) )?disconnected node: (\S+)} $t] { dict lappend dis $n $c }
    dict for {n cs} $dis {
        if {[llength [lsort -unique $cs]] < 2} { lappend why "netgen: disconnected node $n" }
    }
    if {![regexp {Final result: [^\n]*pin matching} $t]} { error "[join $why {; }] (see [ox_rel $out])" }
    set last [lindex [regexp -all -inline {Subcircuit pins:\n[^\n]*\n[-|]+\n(?:[^\n]*\|[^\n]*\n)+} $t] end]
    set pm {}
    foreach line [lrange [split $last \n] 3 end] {
        if {![regexp {^(.*?)\s*\|(.*?)\s*$} $line - a b]} continue
        set b [regsub {\s*\*\*Mismatch\*\*$} $b ""]
        if {$a ne $b} { lappend pm "$a|$b" }
    }
    if {[llength $pm]} { lappend why "netgen's pin pairs (layout|schematic): [join $pm {, }]" }
    error "[join $why {; }] (see [ox_rel $out])"
}

# DC test of a tap cell: in its own extraction (no body labels) the n-well is on VDD and
# the substrate (p-well) on VSS.
proc ox_chk_tap_dc {dir cell} {
    global ox
    set w [ox_mag_width [file join $dir $cell.mag]]
    set x [expr {$w / 2.0}]
    set ynw [expr {($ox(nwell_y0) + $ox(pc_y)) / 2.0}]
    set ypw [expr {$ox(nwell_y0) / 2.0}]
    set s [file join $dir $cell.getnode.tcl]
    ox_write $s [string map [list @C $cell @X $x @N $ynw @P $ypw] {
        load @C -silent
        proc node {layer x y} {
            select clear
            box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
            select area $layer
            return [getnode]
        }
        puts "NWELL [node nwell @X @N]"
        puts "PWELL [node pwell @X @P]"
        quit -noprompt
    }]
    set log [ox_magic $dir $cell.getnode.log $s]
    set rd [ox_magic_read_errors $log]
    if {[llength $rd]} { error "[file join $dir $cell.mag]: Magic cannot read it: [string trim [lindex $rd 0]] (see [ox_rel $log])" }
    set t [ox_read $log]
    if {![regexp -line {^NWELL (\S+)} $t - nw] || ![regexp -line {^PWELL (\S+)} $t - pw]} {
        error "no well nodes found (see $log)"
    }
    set bad {}
    if {$nw ne "VDD"} { lappend bad "n-well is node '$nw', not VDD (no n-tap path to the VDD rail)" }
    if {$pw ne "VSS"} { lappend bad "substrate is node '$pw', not VSS (no p-tap path to the VSS rail)" }
    if {[llength $bad]} { error [join $bad "; "] }
    return "n-well on VDD, substrate on VSS"
}

# A sequence of NAMES in which every ordered pair (a, b), a beside itself included, stands side by
# side at least once: an Euler circuit of the complete directed graph with loops (Hierholzer), from
# and back to the first name, n*n + 1 long. Deterministic: edges are taken in list order.
proc ox_pair_sequence {names} {
    if {![llength $names]} { return {} }
    foreach a $names { dict set next $a $names }
    set stack [list [lindex $names 0]]
    set seq {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set out [dict get $next $v]
        if {[llength $out]} {
            dict set next $v [lrange $out 1 end]
            lappend stack [lindex $out 0]
        } else {
            lappend seq $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $seq]
}

# The ordered pairs (a b) of NAMES that do not stand side by side in both an R0 row and an MX row
# of the abutment layout MAG (its "use" lines, transforms and boxes, as ox_array_mag writes them),
# each as "ORIENT a|b". A double-height cell placed R0 stands in two rows: its lower half in an R0
# row, its upper half in the MX row above (so "MX a|b" with a double cell a is a single cell b
# standing MX beside a's upper half). Empty when every pair abuts in both orientations.
proc ox_pairs_missing {mag names} {
    global ox
    set h0 [expr {round($ox(height) * 200)}]
    set rows [dict create]
    set use ""
    set tr ""
    foreach line [split [ox_read $mag] \n] {
        if {[regexp {^use (\S+) } $line - use]} { set tr ""; continue }
        if {$use ne "" && [regexp {^transform (-?\d+) 0 (-?\d+) 0 (-?\d+) (-?\d+)$} $line - a x e y]} {
            set tr [list $a $x $e $y]
            continue
        }
        if {$use ne "" && $tr ne "" && [regexp {^box -?\d+ -?\d+ -?\d+ (-?\d+)$} $line - hc]} {
            lassign $tr a x e y
            set n [expr {$hc / $h0}]
            if {$n * $h0 != $hc || $n < 1} {
                set slots [list other $y]
            } elseif {$a == 1 && $e == 1} {
                # upright: rows R0, MX, R0 ... from the bottom
                set slots {}
                for {set k 0} {$k < $n} {incr k} { lappend slots [expr {$k % 2 ? "MX" : "R0"}] [expr {$y + $k * $h0}] }
            } elseif {$a == 1 && $e == -1 && $n == 1} {
                set slots [list MX [expr {$y - $h0}]]
            } else {
                # any other placement (a double cell mirrored would put its level 1 on top)
                set slots [list other $y]
            }
            foreach {o yb} $slots { dict lappend rows [list $o $yb] [list $x $use] }
            set use ""; set tr ""
        }
    }
    set have [dict create]
    dict for {k cells} $rows {
        set o [lindex $k 0]
        set row [lmap c [lsort -integer -index 0 $cells] {lindex $c 1}]
        for {set i 1} {$i < [llength $row]} {incr i} { dict set have "$o [lindex $row $i-1]|[lindex $row $i]" 1 }
    }
    set miss {}
    foreach o {R0 MX} {
        foreach a $names {
            foreach b $names { if {![dict exists $have "$o $a|$b"]} { lappend miss "$o $a|$b" } }
        }
    }
    return $miss
}

# The rows of the all-pairs abutment array of CELLS (in DIR) and the tap, bottom-up, for
# ox_array_mag: the single-height cells and the tap run their ox_pair_sequence (from and back to
# the tap) in three stacked rows R0, MX, R0 (the MX row runs it reversed, which holds every pair
# too): rows abut rows on the VDD rail and on the VSS rail. With a double-height cell among CELLS,
# two R0+MX bands between the MX row and the last R0 row run the sequence of all of them (the
# upper band reversed), so that each double cell stands beside every cell and itself, every single
# cell beside both its halves (R0 below, MX above), and double cells abut single rows and each
# other on the VSS rails below and above.
# Every row gets taps often enough for the latch-up rules (ox_tap_runs).
proc ox_array_rows {dir cells tap} {
    set singles [list $tap]
    set doubles {}
    foreach c $cells {
        if {[ox_mag_rows [file join $dir $c.mag]] == 2} { lappend doubles $c } else { lappend singles $c }
    }
    set seq [ox_pair_sequence $singles]
    set rows [list [concat R0 $seq] [concat MX [lreverse $seq]]]
    if {[llength $doubles]} {
        set bseq [ox_pair_sequence [concat $singles $doubles]]
        lappend rows [concat R0+MX $bseq] [concat R0+MX [lreverse $bseq]]
    }
    lappend rows [concat R0 $seq]
    return [lmap r $rows { concat [lindex $r 0] [ox_tap_runs $dir [lrange $r 1 end] $tap] }]
}

# CELLS (a row, left to right, in DIR) with a tap inserted wherever the cells since the last tap
# would otherwise run longer than 2 * ox(tap_dist) (latch-up: every point of a row near a tap).
# Before the cell that would run past it: the tap, then the cell before it once more, so that the
# two still stand side by side and the row keeps every pair it had.
proc ox_tap_runs {dir cells tap} {
    global ox
    set max [expr {2 * $ox(tap_dist)}]
    set out {}
    set run 0.0
    set prev ""
    foreach c $cells {
        set w [ox_mag_width [file join $dir $c.mag]]
        if {$c eq $tap} {
            set run 0.0
        } elseif {$run + $w > $max && $prev ne "" && $prev ne $tap} {
            set wp [ox_mag_width [file join $dir $prev.mag]]
            if {$wp + $w > $max} { error "ox_tap_runs: $prev and $c are together wider than [format %g $max] um" }
            lappend out $tap $prev
            set run [expr {$wp + $w}]
        } else {
            set run [expr {$run + $w}]
        }
        lappend out $c
        set prev $c
    }
    return $out
}

# Build the DRC contexts of the cells in DIR into OUTDIR:
#   row_<cell>  tap | cell | tap, for each cell given; for a double-height cell, on each side a tap
#               R0 with a tap MX on top (an R0+MX band, ox_array_mag); a cell that ties nothing to
#               its clock stripes stands as tap | inverter | cell | inverter | tap (ox_stripe_feeder)
#   array       every cell beside every cell, the tap and each cell itself included, left and right,
#               in R0 and MX rows (ox_array_rows)
# Each as <top>.mag (Magic, for its DRC) and <top>.gds assembled by KLayout from the cells'
# own GDS (DIR/<cell>.gds), so that nothing fills gaps between the cells.
# Returns the list of top cell names.
proc ox_drc_contexts {dir outdir cells tap} {
    set tops {}
    foreach c $cells {
        set mag [file join $dir $c.mag]
        set o [expr {[ox_mag_rows $mag] == 2 ? "R0+MX" : "R0"}]
        if {[dict exists [ox_mag_paint $mag] via1]} {
            dict set ctx row_$c [list [list $o $tap $c $tap]]
        } else {
            # a cell that ties nothing to its clock stripes (the level-0 mux): in a row its stripes are
            # fed through its neighbours' ties, so it stands between two feeders; beside taps alone its
            # stripes would be floating metal (KLayout m2.x)
            set feed [ox_stripe_feeder $dir]
            dict set ctx row_$c [list [list $o $tap $feed $c $feed $tap]]
        }
    }
    if {[llength $cells]} {
        dict set ctx array [ox_array_rows $dir $cells $tap]
    }
    set gds [dict create]
    set all [lsort -unique [concat {*}[lmap {top rows} $ctx { concat {*}[lmap r $rows {lrange $r 1 end}] }]]]
    foreach c $all {
        set g [file join $dir $c.gds]
        if {![file exists $g]} { ox_magic $dir $c.gds.log [file join $::ox_root scripts magic_out.tcl] $c gds }
        if {![file exists $g]} { error "no GDS written for $c (see [file join $dir $c.gds.log])" }
        dict set gds $c [file normalize $g]
    }
    dict for {top rows} $ctx {
        ox_array_mag $dir $top $rows $outdir
        # only the GDS of the cells in these rows: any other would be a second top cell
        set used [lsort -unique [concat {*}[lmap r $rows {lrange $r 1 end}]]]
        ox_run $outdir [file join $outdir $top.gds.log] $::env(PYTHON_EXE) \
            [file join $::ox_root scripts gds_array.py] [file normalize [file join $outdir $top.gds]] \
            $top [join $rows ";"] {*}[lmap c $used {dict get $gds $c}]
        lappend tops $top
    }
    return $tops
}

# The library's inverter, built into DIR when it is not there: the neighbour that feeds the clock
# stripes of a cell that ties none in a DRC row context. Returns its name.
proc ox_stripe_feeder {dir} {
    set c oxrail__inv_1
    if {![file exists [file join $dir $c.mag]]} {
        ox_magic $dir $c.build.log [file join $::ox_root scripts build_cell.tcl] \
            [file join [dict get [ox_cells] $c] $c.tcl]
        if {![file exists [file join $dir $c.mag]]} { error "$c: not built (see [file join $dir $c.build.log])" }
    }
    return $c
}

# Cells with devices (everything but taps), in library order.
proc ox_logic_cells {} {
    lsearch -all -inline -not [dict keys [ox_cells]] oxrail__tap_*
}

# Magic .mag paint of one cell: dict magic-type -> list of rects {x1 y1 x2 y2} in um.
proc ox_mag_paint {mag} {
    set d [dict create]
    set type ""
    foreach line [split [ox_read $mag] \n] {
        if {[regexp {^<< (\S+) >>$} $line - type]} continue
        if {$type ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - a b c e]} {
            dict lappend d $type [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$e / 200.0}]]
        }
    }
    return $d
}

# Parts of rectangle R not covered by rectangle C (both {x1 y1 x2 y2}).
proc ox_rect_minus {r c} {
    lassign $r x1 y1 x2 y2
    lassign $c a1 b1 a2 b2
    if {$a1 >= $x2 || $a2 <= $x1 || $b1 >= $y2 || $b2 <= $y1} { return [list $r] }
    set out {}
    if {$b1 > $y1} { lappend out [list $x1 $y1 $x2 $b1]; set y1 $b1 }
    if {$b2 < $y2} { lappend out [list $x1 $b2 $x2 $y2]; set y2 $b2 }
    if {$a1 > $x1} { lappend out [list $x1 $y1 $a1 $y2] }
    if {$a2 < $x2} { lappend out [list $a2 $y1 $x2 $y2] }
    return $out
}

# The layout's port order LAY against the schematic's SCH (the .subckt lines' pins): "" when the same,
# else what differs: the pairs of ports in each other's places ("A and Y swapped"), or the ports one
# side has and the other has not (those the names pairing of netgen reports too).
proc ox_port_order_problem {lay sch} {
    if {$lay eq $sch} { return "" }
    if {[lsort $lay] ne [lsort $sch]} {
        set only [lmap p $lay { expr {$p in $sch ? [continue] : $p} }]
        set miss [lmap p $sch { expr {$p in $lay ? [continue] : $p} }]
        return "ports differ: layout [join $lay { }], schematic [join $sch { }][expr {[llength $only] ? "; only in the layout: [join $only {, }]" : ""}][expr {[llength $miss] ? "; not in the layout: [join $miss {, }]" : ""}]"
    }
    set diff {}
    foreach a $lay b $sch { if {$a ne $b} { lappend diff [list $a $b] } }
    set swaps {}
    foreach d $diff {
        lassign $d a b
        if {[list $b $a] in $diff && [string compare $a $b] < 0} { lappend swaps "$a and $b" }
    }
    set what [expr {2 * [llength $swaps] == [llength $diff] ? "[join $swaps {, }] swapped" : "[llength $diff] ports moved"}]
    return "ports in another order than the schematic's .subckt line, $what: layout [join $lay { }], schematic [join $sch { }]"
}

# What is wrong with SPICE netlist FILE as the netlist of subcircuit CELL ("" when nothing): missing,
# empty, no `.subckt CELL`, or no `.ends` after it.
proc ox_netlist_problem {file cell} {
    if {![file readable $file]} { return "no such netlist" }
    set t [ox_read $file]
    if {[string trim $t] eq ""} { return "empty" }
    set i [lsearch -regexp [split $t \n] "(?i)^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)"]
    if {$i < 0} { return "no .subckt $cell" }
    if {[lsearch -regexp [lrange [split $t \n] $i end] {(?i)^\s*\.ends\M}] < 0} { return ".subckt $cell has no .ends" }
    return ""
}

# What Magic's LOG says of a layout it could not read: its read errors, one text each.
proc ox_magic_read_errors {log} {
    lsearch -all -inline -regexp [split [ox_read $log] \n] \
        {(?i)format error|unrecognized layer|expected .* but saw|error while reading|unexpected eof|couldn't be read|failure to read}
}

# The ports of layout MAG: the names of its labels that carry a `port` line.
proc ox_mag_ports {mag} {
    set ports {}; set last ""
    foreach line [split [ox_read $mag] \n] {
        if {[regexp {^[fr]label\s} $line]} { set last [lindex $line end]; continue }
        if {[regexp {^port\s} $line] && $last ne ""} { lappend ports $last }
        set last ""
    }
    lsort -unique $ports
}

# Every port of the layout MAG is a pin of CELL in LEF, every pin has a shape (a RECT), and every pin
# shape lies on paint of its layer in MAG.
proc ox_chk_lef_pins {lef cell mag} {
    # Magic types that carry each LEF routing layer (contacts belong to both their layers)
    set carriers {
        li1   {locali viali polycont ndiffc pdiffc nsubdiffcont psubdiffcont}
        met1  {metal1 viali via1}
        met2  {metal2 via1 via2}
        nwell {nwell}
        pwell {pwell}
    }
    if {![file readable $mag]} { error "$mag: no such layout" }
    set paint [ox_mag_paint $mag]
    set m [ox_lef_macro $lef $cell]
    if {![dict size [dict get $m pins]]} { error "$lef: $cell has no PIN" }
    set bad {}
    foreach p [ox_mag_ports $mag] {
        if {![dict exists $m pins $p]} { lappend bad "no PIN $p (a port of [file tail $mag])" }
    }
    set n 0
    dict for {pin rects} [dict get $m pins] {
        if {![llength $rects]} { lappend bad "pin $pin has no shape (no RECT)"; continue }
        foreach r $rects {
            set layer [lindex $r 0]
            if {![dict exists $carriers $layer]} { lappend bad "$pin on unexpected layer $layer"; continue }
            set left [list [lrange $r 1 end]]
            foreach t [dict get $carriers $layer] {
                if {![dict exists $paint $t]} continue
                foreach c [dict get $paint $t] {
                    set next {}
                    foreach u $left { lappend next {*}[ox_rect_minus $u $c] }
                    set left $next
                }
            }
            set area 0.0
            foreach u $left { lassign $u x1 y1 x2 y2; set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}] }
            if {$area > 1e-6} { lappend bad "$pin $layer [lrange $r 1 end] is [format %.4f $area] um2 off its shape" }
            incr n
        }
    }
    if {[llength $bad]} { error "$lef: [join $bad {; }]" }
    return "$n pin shapes on their layout shapes"
}

# NEW (regenerated) equals OLD (committed) byte for byte; else names the first differing line.
proc ox_chk_same_file {new old} {
    foreach f [list $new $old] { if {![file exists $f]} { error "$f: missing" } }
    set a [split [ox_read $new] \n]
    set b [split [ox_read $old] \n]
    if {$a eq $b} { return "[llength $a] lines equal" }
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            error "[file tail $old] line [expr {$i + 1}]: committed '[string trim [lindex $b $i]]', regenerated '[string trim [lindex $a $i]]' (make bless after a wanted change)"
        }
    }
    # the lines that differ are past the end of the shorter file (lindex gives "" there)
    error "[file tail $old]: committed [llength $b] lines, regenerated [llength $a]: they differ in empty lines at the end (make bless after a wanted change)"
}

# Extracted simulation of CELL at CORNER (scripts/sim.tcl's ox_sim_check) as a check.
proc ox_chk_sim {cell rc corner dir} {
    lassign [ox_sim_check $cell $rc $corner $dir] ok msg
    if {!$ok} { error $msg }
    return $msg
}

# Bennett energy sweep gate: the energy per cycle must fall at every step of the sweep up to
# ramp THROUGH (same unit as RAMPS). Returns the failures (empty when it holds).
proc ox_energy_falls {ramps energies through} {
    if {[llength $ramps] != [llength $energies] || [llength $ramps] < 2} {
        error "energy sweep: [llength $ramps] ramps, [llength $energies] energies"
    }
    set bad {}
    for {set i 1} {$i < [llength $ramps]} {incr i} {
        set r [lindex $ramps $i]
        if {$r > $through} break
        set a [lindex $energies $i-1]; set b [lindex $energies $i]
        if {!($b < $a)} {
            lappend bad [format "energy does not fall from %g to %g (%.4g -> %.4g, %+.2f %%)" \
                [lindex $ramps $i-1] $r $a $b [expr {100.0 * ($b - $a) / abs($a)}]]
        }
    }
    return $bad
}
