# Stage gates: every pass/fail gate of the project, fed cases just past its limit (on each side
# that can fail, of each kind) and just inside it, through the project's real checking code.
# A past case must fail and its message must name the rule or key; an inside case must pass.
# Inputs: tests/cases/gates/drc_shapes.tcl (the DRC shapes), copies of the freshly built cell, LEF,
# schematic netlist and Liberty, edited here, and the damaged inputs of
# ../shared/cases/c-4-gate-inputs-garbled (section h); all scratch in build/tests/gates/.
# The README's "Gates" table lists each gate with its limit and the names of these cases.
if {[info exists argv0] && [file tail $argv0] eq "stage_gates.tcl"} {
    source [file join [file dirname [info script]] lib.tcl]
}
source [file join $ox_root scripts sim.tcl]

set gdir [ox_scratch gates]
set g_cells [file join $ox_root build cells]
set g_inv oxrail__inv_1
set g_tap oxrail__tap_1

# Run BODY in the caller; it must fail (error) with a message matching regexp WHY (the rule or key).
# Returns the message.
proc gates_fails {body why} {
    if {![catch {uplevel 1 $body} res]} { ox_fail "passed, should fail: $res" }
    if {![regexp -- $why $res]} { ox_fail "failed, but not for /$why/: $res" }
    return $res
}
# Run BODY in the caller; it must pass. Returns its detail.
proc gates_passes {body} {
    if {[catch {uplevel 1 $body} res]} { ox_fail "failed, should pass: [string map {\n { | }} $res]" }
    return $res
}
proc gates_um {v} { format %.3f $v }
proc gates_verb {want} { expr {$want eq "pass" ? "passes" : "fails"} }
proc gates_kind {want} { expr {$want eq "pass" ? "inside" : "past"} }

# ---------------------------------------------------------------- a. DRC zero, both tools
# tests/cases/gates/drc_shapes.tcl draws four cells: every shape at its rule, and one cell for
# each rule with that shape one 5 nm grid step short. Each is judged as the project judges a
# cell: tap | cell | tap (ox_drc_contexts), Magic drc(full) and KLayout sky130A_mr.drc with
# floating_met on. A short case must be flagged by both tools on its own rule and on no other.
set g_drc [file join $gdir drc]
file mkdir $g_drc
foreach ext {mag gds} { file copy -force [file join $g_cells $g_tap.$ext] $g_drc }
set g_src [file join $ox_root tests cases gates drc_shapes.tcl]
set g_drc_cells {gate_drc_at_rule gate_drc_li3_short gate_drc_li1_narrow gate_drc_m14_short}

# Merged intervals of the paint TYPES of a .mag (ox_mag_paint) along a cut line: AXIS x is the
# vertical line x = AT (intervals in y), AXIS y the horizontal line y = AT (intervals in x).
proc gates_cut {paint types axis at} {
    set iv {}
    foreach t $types {
        if {![dict exists $paint $t]} continue
        foreach r [dict get $paint $t] {
            lassign $r x1 y1 x2 y2
            if {$axis eq "x" && $x1 < $at && $at < $x2} { lappend iv [list $y1 $y2] }
            if {$axis eq "y" && $y1 < $at && $at < $y2} { lappend iv [list $x1 $x2] }
        }
    }
    set out {}
    foreach i [lsort -real -index 0 $iv] {
        lassign $i a b
        if {[llength $out] && $a <= [lindex $out end 1] + 1e-9} {
            lset out end 1 [expr {max([lindex $out end 1], $b)}]
        } else {
            lappend out [list $a $b]
        }
    }
    return $out
}
# The three drawn figures of one cell, measured on its .mag along cut lines through the shapes
# (positions from drc_shapes.tcl): li1 gap (x = 0.5), li1 bar width (y = 2.9), met1 past the
# mcon's top edge (x = 1.285).
proc gates_drc_measure {mag} {
    set p [ox_mag_paint $mag]
    set li [gates_cut $p {locali viali} x 0.5]
    set bar [lsearch -inline -all -index 0 -real [gates_cut $p {locali viali} y 2.9] 0.2]
    set m1 [gates_cut $p {metal1 viali} x 1.285]
    set ct [gates_cut $p {viali} x 1.285]
    # the li1 bars are the two intervals starting at y 1.50 and above it, below y 2.5
    set bars {}
    foreach i $li { if {[lindex $i 0] >= 1.5 - 1e-9 && [lindex $i 1] <= 2.5} { lappend bars $i } }
    set m1c [lsearch -inline -all -real -index 0 $m1 1.97]
    set ctc [lsearch -inline -all -real -index 0 $ct 2.0]
    if {[llength $bars] != 2 || [llength $bar] != 1 || [llength $m1c] != 1 || [llength $ctc] != 1} {
        error "$mag: the test shapes of drc_shapes.tcl are not where the cut lines expect them"
    }
    return [dict create \
        li.3 [gates_um [expr {[lindex $bars 1 0] - [lindex $bars 0 1]}]] \
        li.1 [gates_um [expr {[lindex $bar 0 1] - [lindex $bar 0 0]}]] \
        m1.4 [gates_um [expr {[lindex $m1c 0 1] - [lindex $ctc 0 1]}]]]
}
# Rules named by a failed DRC check (ox_drc_text): "TOOL: N errors: RULE (WHY) K at ...; RULE ...".
proc gates_drc_rules {msg} {
    if {![regexp {errors?: (.*)$} $msg - list]} { return {} }
    lsort -unique [lmap item [split [string map {"; " \x1f} $list] \x1f] { lindex [string trim $item] 0 }]
}

set g_drc_ok [expr {![catch {
    ox_magic $g_drc build.log [file join $ox_root scripts build_cell.tcl] $g_src
    foreach c $g_drc_cells {
        if {![file exists [file join $g_drc $c.mag]]} { error "$g_src drew no $c.mag (see [file join $g_drc build.log])" }
        set g_meas($c) [gates_drc_measure [file join $g_drc $c.mag]]
    }
    # tap | cell | tap for each (each row GDS holds only the tap and that cell)
    ox_drc_contexts $g_drc $g_drc $g_drc_cells $g_tap
} g_drc_err]}]
ox_test "gates DRC: test cells drawn from tests/cases/gates/drc_shapes.tcl, measured" {
    if {!$g_drc_ok} { ox_fail $g_drc_err }
    set d {}
    foreach c $g_drc_cells {
        lappend d "$c: [join [lmap {k v} $::g_meas($c) {string cat "$k $v"}] {, }]"
    }
    # each short cell differs from the at-rule cell in exactly its own figure, by 0.005
    foreach {c rule} {gate_drc_li3_short li.3 gate_drc_li1_narrow li.1 gate_drc_m14_short m1.4} {
        dict for {k v} $::g_meas(gate_drc_at_rule) {
            set want [expr {$k eq $rule ? $v - 0.005 : $v}]
            ox_expect {abs([dict get $::g_meas($c) $k] - $want) < 1e-6} \
                "$c: $k is [dict get $::g_meas($c) $k], want [gates_um $want]"
        }
    }
    ox_expect {[dict get $::g_meas(gate_drc_at_rule) li.3] == 0.170 && [dict get $::g_meas(gate_drc_at_rule) li.1] == 0.170
               && [dict get $::g_meas(gate_drc_at_rule) m1.4] == 0.030} \
        "gate_drc_at_rule is not at the rules (li.3 0.17, li.1 0.17, m1.4 0.03): $::g_meas(gate_drc_at_rule)"
    join $d "; "
}
if {$g_drc_ok} {
    set g_at gate_drc_at_rule
    ox_test "gates DRC inside: li1 gap 0.170, li1 width 0.170, met1 past mcon 0.030 (all at rule): Magic passes" {
        gates_passes { ox_chk_magic_drc $g_drc row_$g_at }
    }
    ox_test "gates DRC inside: li1 gap 0.170, li1 width 0.170, met1 past mcon 0.030 (all at rule): KLayout passes" {
        gates_passes { ox_chk_klayout_drc [file join $g_drc row_$g_at.gds] 1 }
    }
    foreach {c what key mrule krule} {
        gate_drc_li3_short  "li1 gap"             li.3 li.3   li.3
        gate_drc_li1_narrow "li1 width"           li.1 li.1   li.1
        gate_drc_m14_short  "met1 past mcon top"  m1.4 met1.4 791_m1.4
    } {
        set v [dict get $g_meas($c) $key]
        ox_test "gates DRC past: $what $v ($c): Magic flags $mrule only" {
            set msg [gates_fails { ox_chk_magic_drc $g_drc row_$c } "\\m$mrule\\M"]
            set r [gates_drc_rules $msg]
            ox_expect {$r eq [list $mrule]} "flagged rules {$r}, want only $mrule: $msg"
            set msg
        }
        ox_test "gates DRC past: $what $v ($c): KLayout flags $krule only" {
            set msg [gates_fails { ox_chk_klayout_drc [file join $g_drc row_$c.gds] 1 } "\\m$krule\\M"]
            set r [gates_drc_rules $msg]
            ox_expect {$r eq [list $krule]} "flagged rules {$r}, want only $krule: $msg"
            set msg
        }
    }
}

# The Magic DRC style: sign-off runs drc(full) (ox_magic_drc_style), the only style, and of the two
# tools the only one, that checks the latch-up and well-tap rules; Magic starts in drc(fast), which
# passes every case below. The row of ../shared/cases/c-7-drc-full-style as it stands (tap, 24
# inverters, tap: 34.04 um), tap | inverters | tap just past and just inside LU.2/LU.3's 15 um (the
# middle diffusion of 22 inverters lies past it from both taps, that of 21 within it: measured), the
# inverter alone (no tap); and the report's style line read back, another style refused.
set g_style [file join $gdir drc_style]
file mkdir $g_style
foreach c [list $g_tap $g_inv] { file copy -force [file join $g_cells $c.mag] $g_style }
set g_c7 [file normalize [file join $ox_root .. shared cases c-7-drc-full-style row_tap_inv24_tap.gds]]
foreach {what top rules} {
    "the case's row tap | 24 inverters | tap (../shared/cases/c-7-drc-full-style)" c7   {LU.2 LU.3}
    "tap | 22 inverters | tap (31.28 um)"                                          n22  {LU.2 LU.3}
    "the inverter alone, no tap"                                                   inv  {LU.2 LU.3 nwell.4}
} {
    ox_test "gates DRC style past: $what: Magic flags [join $rules {, }] only" {
        switch -- $top {
            c7 {
                ox_expect {[file readable $g_c7]} "$g_c7: no such case file"
                file copy -force $g_c7 $g_style
                set top [file join $g_style [file tail $g_c7]]
            }
            n22 { ox_array_mag $g_style n22 [list [concat R0 $g_tap [lrepeat 22 $g_inv] $g_tap]] }
            inv { set top $g_inv }
        }
        set msg [gates_fails { ox_chk_magic_drc $g_style $top } {^Magic drc\(full\): }]
        set r [gates_drc_rules $msg]
        ox_expect {$r eq $rules} "flagged rules {$r}, want only {$rules}: $msg"
        set msg
    }
}
ox_test "gates DRC style inside: tap | 21 inverters | tap (29.90 um): Magic passes" {
    ox_array_mag $g_style n21 [list [concat R0 $g_tap [lrepeat 21 $g_inv] $g_tap]]
    gates_passes { ox_chk_magic_drc $g_style n21 }
}
foreach {what text why} {
    "that says Magic ran drc(fast)" "style drc(fast)\ncount 0\n"  {Magic ran DRC style drc\(fast\), not the sign-off's drc\(full\)}
    "without its style line"        "count 0\n"                     {no style line}
    "without its count line"        "style drc(full)\nerror 0 0 1 1\n" {no count}
} {
    ox_test "gates DRC style: a Magic DRC report $what is refused naming it" {
        set f [file join $g_style report.rpt]
        ox_write $f $text
        gates_fails { ox_magic_drc_read $f } "report\\.rpt: $why"
    }
}

# ---------------------------------------------------------------- b. LVS match (netgen)
# Copies of the schematic netlist build/sch/oxrail__inv_1.spice with one device property changed,
# against the built layout netlist. The kit's netgen setup gives W and L a tolerance of 0.01;
# probed here: netgen fails a pair when 2|a - b| / (a + b) > 0.01 (1 % of the mean), so the cases
# sit either side of that, closer than 1 % of either value would tell apart.
set g_lvs [file join $gdir lvs]
file mkdir $g_lvs
set g_sch [file join $ox_root build sch $g_inv.spice]
set g_lay [file join $g_cells $g_inv.lvs.spice]
ox_test "gates LVS inside: the schematic netlist unchanged matches" {
    gates_passes { ox_chk_lvs $g_lvs $g_inv $g_lay $g_sch }
}
# device (netlist instance), property, drawn value, new value, pass or fail
foreach {dev prop was new want} {
    XM2 W 0.65 0.65653 pass   XM2 W 0.65 0.65654 fail
    XM2 W 0.65 0.64354 pass   XM2 W 0.65 0.64353 fail
    XM1 W 1    1.01005 pass   XM1 W 1    1.01006 fail
    XM1 W 1    0.99005 pass   XM1 W 1    0.99004 fail
    XM2 L 0.15 0.151507 pass  XM2 L 0.15 0.151508 fail
    XM2 L 0.15 0.148508 pass  XM2 L 0.15 0.148507 fail
    XM1 L 0.15 0.151507 pass  XM1 L 0.15 0.151508 fail
    XM1 L 0.15 0.148508 pass  XM1 L 0.15 0.148507 fail
} {
    set kind [expr {$dev eq "XM1" ? "pfet" : "nfet"}]
    set rel [format %.5f [expr {200.0 * ($new - $was) / ($new + $was)}]]
    set side [expr {$new > $was ? "wider/longer" : "narrower/shorter"}]
    ox_test "gates LVS [gates_kind $want]: $kind $prop $was -> $new ($side, $rel % of the mean): LVS [gates_verb $want]" {
        set t [ox_read $g_sch]
        set n [regsub -line "^($dev .* $prop=)${was}( .*)\$" $t "\\1$new\\2" t]
        ox_expect {$n == 1} "$g_sch: no '$prop=$was' on instance $dev"
        set f [file join $g_lvs ${kind}_${prop}_$new.spice]
        ox_write $f $t
        if {$want eq "pass"} {
            gates_passes { ox_chk_lvs $g_lvs $g_inv $g_lay $f }
        } else {
            set msg [gates_fails { ox_chk_lvs $g_lvs $g_inv $g_lay $f } "property errors"]
            ox_expect {[regexp -nocase "\\m$prop circuit1: $was +circuit2: $new +\\((delta=\[^)\]*)\\)" $msg - delta]} \
                "not a $prop property error of $was vs $new: $msg"
            string cat "netgen: " [string tolower $prop] " $was vs $new ($delta)"
        }
    }
}

# The port order: netgen pairs the top cell's pins by name, so ox_chk_lvs compares the .subckt lines'
# order itself. ../shared/cases/c-1-ports-swapped holds schematic netlists, as xschem writes them, with
# two ports of the .subckt line swapped: each must fail naming the two; the cells' own netlists pass, and
# so does the inverter's with its .subckt line broken over a continuation line (the same order).
set g_c1 [file normalize [file join $ox_root .. shared cases c-1-ports-swapped]]
foreach {f cell a b} {
    oxrail__inv_1.A_Y_swapped.spice oxrail__inv_1 A Y
    oxrail__inv_1.PC_NC_swapped.spice oxrail__inv_1 NC PC
    oxrail__nand2_1.A_B_swapped.spice oxrail__nand2_1 A B
    oxrail__mux2_1.S_SN_swapped.spice oxrail__mux2_1 S S_N
} {
    ox_test "gates LVS past: $cell with $a and $b swapped on the schematic's .subckt line (../shared/cases/c-1-ports-swapped): LVS fails naming them" {
        set sch [file join $g_c1 $f]
        ox_expect {[file readable $sch]} "$sch: no such case file"
        gates_fails { ox_chk_lvs $g_lvs $cell [file join $g_cells $cell.lvs.spice] $sch } "ports in another order .*, $a and $b swapped: "
    }
}
foreach cell {oxrail__nand2_1 oxrail__mux2_1} {
    ox_test "gates LVS inside: $cell's own schematic netlist, ports in the layout's order: LVS passes" {
        gates_passes { ox_chk_lvs $g_lvs $cell [file join $g_cells $cell.lvs.spice] [file join $ox_root build sch $cell.spice] }
    }
}
ox_test "gates LVS inside: the inverter's .subckt line broken over a continuation line (the same order): LVS passes" {
    set t [ox_read $g_sch]
    set n [regsub -line {^(\.subckt oxrail__inv_1 A Y PC) (NC VDD VSS)$} $t "\\1\n+ \\2" t]
    ox_expect {$n == 1} "$g_sch: no '.subckt oxrail__inv_1 A Y PC NC VDD VSS' line"
    set f [file join $g_lvs continued.spice]
    ox_write $f $t
    gates_passes { ox_chk_lvs $g_lvs $g_inv $g_lay $f }
}

# ---------------------------------------------------------------- c. template and pins
# Copies of build/cells/oxrail__inv_1.lef (the LEF stage template judges) with one figure 5 nm off.
set g_tpl [file join $gdir template]
file mkdir $g_tpl
set g_lef_cell [file join $g_cells $g_inv.lef]
set g_lef0 [ox_read $g_lef_cell]

# TEXT with, inside MACRO CELL (and PIN PIN when given), the text OLD replaced by NEW (exactly once).
proc gates_lef_edit {text cell pin old new} {
    if {![regexp -indices "(?w)^MACRO $cell\$.*?^END $cell\$" $text m]} { ox_fail "LEF: no MACRO $cell" }
    lassign $m a b
    if {$pin ne ""} {
        # \s*? non-greedy: a Tcl RE takes its preference from its first quantifier, and a greedy one
        # made .*? run on to the last "END $pin" of the file (another cell's pin of the same name)
        if {![regexp -indices -start $a "(?w)^\\s*?PIN $pin\$.*?^\\s*?END $pin\$" $text m] || [lindex $m 1] > $b} {
            ox_fail "LEF: no PIN $pin in $cell"
        }
        lassign $m a b
    }
    set part [string range $text $a $b]
    set n 0
    for {set i [string first $old $part]} {$i >= 0} {set i [string first $old $part [expr {$i + 1}]]} { incr n }
    if {$n != 1} { ox_fail "LEF: '$old' found $n times in $cell $pin (want 1)" }
    return [string replace $text $a $b [string map [list $old $new] $part]]
}
proc gates_rect {x1 y1 x2 y2} { format "RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2 }
# Write TEXT as NAME.lef in the template folder and run the template check on it.
proc gates_template {name text} {
    set f [file join $::g_tpl $name.lef]
    ox_write $f $text
    ox_chk_template $::g_inv $f $::g_sch
}

ox_test "gates template inside: oxrail__inv_1.lef as built (on the template)" {
    gates_passes { gates_template as_built $g_lef0 }
}
# The cell's template shapes as built: pin -> rect, and the width.
set g_w [lindex [dict get [ox_lef_macro $g_lef_cell $g_inv] size] 0]
set g_tpl_rects [dict create]
foreach p {VDD VSS PC NC} {
    foreach r [dict get [ox_lef_macro $g_lef_cell $g_inv] pins $p] {
        if {[lindex $r 0] in {met1 met2}} { dict set g_tpl_rects $p [lrange $r 1 end] }
    }
}
# TEXT with the cell SIZE W x H and the rails and stripes spanning x 0..W, VDD on the top edge H.
proc gates_resize {text w h} {
    global ox g_inv g_tpl_rects g_w
    set t [gates_lef_edit $text $g_inv "" "SIZE [gates_um $g_w] BY [gates_um $ox(height)] ;" "SIZE [gates_um $w] BY [gates_um $h] ;"]
    dict for {p r} $g_tpl_rects {
        lassign $r x1 y1 x2 y2
        if {$p eq "VDD"} { set dy [expr {$h - $ox(height)}] } else { set dy 0 }
        set t [gates_lef_edit $t $g_inv $p [gates_rect {*}$r] [gates_rect $x1 [expr {$y1 + $dy}] $w [expr {$y2 + $dy}]]]
    }
    return $t
}
foreach {h want} {6.125 fail 6.115 fail} {
    ox_test "gates template past: height $h (VDD rail on the top edge with it)" {
        gates_fails { gates_template height_$h [gates_resize $g_lef0 $g_w $h] } "height $h, template"
    }
}
foreach {w want} {1.385 fail 1.375 fail 1.840 pass} {
    set sites [format %.4f [expr {$w / $ox(site_w)}]]
    ox_test "gates template [gates_kind $want]: width $w ($sites sites; rails and stripes span it)" {
        if {$want eq "pass"} {
            gates_passes { gates_template width_$w [gates_resize $g_lef0 $w $ox(height)] }
        } else {
            gates_fails { gates_template width_$w [gates_resize $g_lef0 $w $ox(height)] } "width $w is not a whole number"
        }
    }
}
# The six shapes one grid step (0.005 um) past a rail or stripe (x1,y1)-(x2,y2): {what rect ...}.
proc gates_nudges {x1 y1 x2 y2} {
    list \
        "moved up"       [list $x1 [expr {$y1 + 0.005}] $x2 [expr {$y2 + 0.005}]] \
        "moved down"     [list $x1 [expr {$y1 - 0.005}] $x2 [expr {$y2 - 0.005}]] \
        "top edge in"    [list $x1 $y1 $x2 [expr {$y2 - 0.005}]] \
        "bottom edge in" [list $x1 [expr {$y1 + 0.005}] $x2 $y2] \
        "left end in"    [list [expr {$x1 + 0.005}] $y1 $x2 $y2] \
        "right end in"   [list $x1 $y1 [expr {$x2 - 0.005}] $y2]
}
foreach p {VDD VSS PC NC} {
    ox_test "gates template past: $p rail/stripe moved up, down, narrowed at top, bottom, short at left, right by 0.005" {
        lassign [dict get $g_tpl_rects $p] x1 y1 x2 y2
        set msgs {}
        foreach {what r} [gates_nudges $x1 $y1 $x2 $y2] {
            set t [gates_lef_edit $g_lef0 $g_inv $p [gates_rect $x1 $y1 $x2 $y2] [gates_rect {*}$r]]
            set msg [gates_fails { gates_template ${p}_[string map {" " _} $what] $t } "^$p is not the template's"]
            ox_expect {[string first ";" $msg] < 0} "$p $what: more than the $p shape flagged: $msg"
            lappend msgs "$what: [gates_rect {*}$r]"
        }
        string cat "each flagged '$p is not the template's ...' only (" [join $msgs "; "] ")"
    }
}
# Signal pin A (li1 0.145 2.805 0.560 3.315 as built) cut down so that one edge sits on a pin grid
# point (passes) or 0.005 short of it (fails). Grid points x 0.23 + i 0.46, y 0.17 + j 0.34.
set g_a [lrange [lindex [dict get [ox_lef_macro $g_lef_cell $g_inv] pins A] 0] 1 end]
lassign $g_a g_ax1 g_ay1 g_ax2 g_ay2
foreach {side inside past} [list \
    left   [list 0.230 $g_ay1 $g_ax2 $g_ay2] [list 0.235 $g_ay1 $g_ax2 $g_ay2] \
    right  [list $g_ax1 $g_ay1 0.230 $g_ay2] [list $g_ax1 $g_ay1 0.225 $g_ay2] \
    bottom [list $g_ax1 3.230 $g_ax2 $g_ay2] [list $g_ax1 3.235 $g_ax2 $g_ay2] \
    top    [list $g_ax1 $g_ay1 $g_ax2 2.890] [list $g_ax1 $g_ay1 $g_ax2 2.885]] {
    ox_test "gates pin grid: A's $side edge on a grid point passes ([gates_rect {*}$inside]), 0.005 short fails ([gates_rect {*}$past])" {
        set old [gates_rect {*}$g_a]
        gates_passes { gates_template pin_A_${side}_on [gates_lef_edit $g_lef0 $g_inv A $old [gates_rect {*}$inside]] }
        gates_fails { gates_template pin_A_${side}_short [gates_lef_edit $g_lef0 $g_inv A $old [gates_rect {*}$past]] } \
            [string map {. \\.} "^A covers no point of the $ox(site_w) x $ox(track) pin grid\$"]
    }
}

# SITE and SYMMETRY of the single form: the inverter's LEF with the double form's site, or with
# SYMMETRY Y only, fails.
ox_test "gates template past: oxrail__inv_1 with SITE [dict get $ox(form,2) site], with SYMMETRY Y" {
    set s2 [dict get $ox(form,2) site]
    set m1 [gates_fails { gates_template site_dbl [gates_lef_edit $g_lef0 $g_inv "" "SITE $ox(site) ;" "SITE $s2 ;"] } \
        "^SITE '$s2', template $ox(site)\$"]
    set m2 [gates_fails { gates_template sym_y [gates_lef_edit $g_lef0 $g_inv "" "SYMMETRY X Y ;" "SYMMETRY Y ;"] } \
        "^SYMMETRY 'Y', template X Y\$"]
    string cat $m1 " / " $m2
}

# ---------------------------------------------------------------- c2. template: the double-height form
# The double-height cells (two phase pairs PC1 NC1 PC2 NC2 in the schematic): copies of their
# built LEF with one figure 5 nm off, or the single form's SITE or SYMMETRY.
foreach g_dbl [lmap c [dict keys [ox_cells]] {expr {[ox_mag_rows [file join $g_cells $c.mag]] == 2 ? $c : [continue]}}] {
    set g_dlef0 [ox_read [file join $g_cells $g_dbl.lef]]
    set g_dsch [file join $ox_root build sch $g_dbl.spice]
    set g_dm [ox_lef_macro [file join $g_cells $g_dbl.lef] $g_dbl]
    set g_dw [lindex [dict get $g_dm size] 0]
    set g_dh [dict get $ox(form,2) height]
    proc gates_template_dbl {cell sch name text} {
        set f [file join $::g_tpl $name.lef]
        ox_write $f $text
        ox_chk_template $cell $f $sch
    }
    ox_test "gates template inside: $g_dbl.lef as built (double height, SITE [dict get $ox(form,2) site], SYMMETRY Y)" {
        gates_passes { gates_template_dbl $g_dbl $g_dsch dbl_as_built $g_dlef0 }
    }
    # the template's shapes as built: {pin rect}, the two VSS rails apart
    set g_dshapes {}
    foreach p {PC1 NC1 PC2 NC2 VDD VSS} {
        foreach r [dict get $g_dm pins $p] {
            if {[lindex $r 0] in {met1 met2}} { lappend g_dshapes [list $p [lrange $r 1 end]] }
        }
    }
    ox_test "gates template: $g_dbl has the double form's 7 template shapes" {
        ox_expect {[llength $g_dshapes] == 7} "shapes: $g_dshapes"
        set g_dshapes
    }
    foreach h [list [expr {$g_dh + 0.005}] [expr {$g_dh - 0.005}]] {
        ox_test "gates template past: $g_dbl height [gates_um $h] (the top VSS rail on the top edge with it)" {
            set t [gates_lef_edit $g_dlef0 $g_dbl "" "SIZE [gates_um $g_dw] BY [gates_um $g_dh] ;" "SIZE [gates_um $g_dw] BY [gates_um $h] ;"]
            set top [lindex [lsearch -inline -index 0 [lreverse $g_dshapes] VSS] 1]
            lassign $top x1 y1 x2 y2
            set dy [expr {$h - $g_dh}]
            set t [gates_lef_edit $t $g_dbl VSS [gates_rect {*}$top] [gates_rect $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]]
            gates_fails { gates_template_dbl $g_dbl $g_dsch dbl_height_$h $t } "^height [gates_um $h], template $g_dh\$"
        }
    }
    foreach shape $g_dshapes {
        lassign $shape p r
        lassign $r x1 y1 x2 y2
        set where [expr {$p eq "VSS" ? ($y1 < 1 ? " (bottom rail)" : " (top rail)") : ""}]
        ox_test "gates template past: $g_dbl $p$where moved up, down, narrowed at top, bottom, short at left, right by 0.005" {
            set msgs {}
            foreach {what r2} [gates_nudges $x1 $y1 $x2 $y2] {
                set t [gates_lef_edit $g_dlef0 $g_dbl $p [gates_rect $x1 $y1 $x2 $y2] [gates_rect {*}$r2]]
                set msg [gates_fails { gates_template_dbl $g_dbl $g_dsch dbl_${p}_[string map {" " _} $what] $t } "^$p is not the template's"]
                ox_expect {[string first ";" $msg] < 0} "$p $what: more than the $p shape flagged: $msg"
                lappend msgs "$what: [gates_rect {*}$r2]"
            }
            string cat "each flagged '$p is not the template's ...' only (" [join $msgs "; "] ")"
        }
    }
    ox_test "gates template past: $g_dbl with SITE $ox(site), with SYMMETRY X Y" {
        set s2 [dict get $ox(form,2) site]
        set m1 [gates_fails { gates_template_dbl $g_dbl $g_dsch dbl_site1 [gates_lef_edit $g_dlef0 $g_dbl "" "SITE $s2 ;" "SITE $ox(site) ;"] } \
            "^SITE '$ox(site)', template $s2\$"]
        set m2 [gates_fails { gates_template_dbl $g_dbl $g_dsch dbl_sym_xy [gates_lef_edit $g_dlef0 $g_dbl "" "SYMMETRY Y ;" "SYMMETRY X Y ;"] } \
            "^SYMMETRY 'X Y', template Y\$"]
        string cat $m1 " / " $m2
    }
}

# ---------------------------------------------------------------- d. LEF equality and pins on shapes
set g_lefd [file join $gdir lef]
file mkdir $g_lefd
set g_lef_view [file join $ox_root views oxrail.lef]
set g_view [ox_read $g_lef_view]
ox_test "gates LEF equality inside: an identical copy of views/oxrail.lef passes" {
    ox_write [file join $g_lefd same.lef] $g_view
    gates_passes { ox_chk_same_file [file join $g_lefd same.lef] $g_lef_view }
}
ox_test "gates LEF equality past: one character changed, one newline added or dropped at the end" {
    # the last digit of oxrail__inv_1's SIZE width
    set i [string first "SIZE [gates_um $g_w] BY" $g_view [string first "MACRO $g_inv" $g_view]]
    ox_expect {$i >= 0} "$g_lef_view: no SIZE [gates_um $g_w] in $g_inv"
    set j [expr {$i + 9}]
    set c [string index $g_view $j]
    set line [llength [split [string range $g_view 0 $j] \n]]
    set res {}
    foreach {name text why} [list \
        one_char [string replace $g_view $j $j [expr {($c + 1) % 10}]] "line $line: committed" \
        newline_added "$g_view\n" "committed \\d+ lines, regenerated \\d+" \
        newline_dropped [string range $g_view 0 end-1] "committed \\d+ lines, regenerated \\d+"] {
        ox_write [file join $g_lefd $name.lef] $text
        lappend res "$name: [gates_fails { ox_chk_same_file [file join $g_lefd $name.lef] $g_lef_view } $why]"
    }
    join $res " / "
}
ox_test "gates LEF pins inside: views/oxrail.lef pins exactly on their shapes pass" {
    gates_passes { ox_chk_lef_pins $g_lef_view $g_inv [file join $g_cells $g_inv.mag] }
}
foreach {pin side} {A left A right A bottom A top PC top} {
    set r [lrange [lsearch -inline -index 0 [dict get [ox_lef_macro $g_lef_view $g_inv] pins $pin] \
        [expr {$pin eq "A" ? "li1" : "met2"}]] 1 end]
    lassign $r x1 y1 x2 y2
    switch $side {
        left   { set x1 [expr {$x1 - 0.005}] }
        right  { set x2 [expr {$x2 + 0.005}] }
        bottom { set y1 [expr {$y1 - 0.005}] }
        top    { set y2 [expr {$y2 + 0.005}] }
    }
    ox_test "gates LEF pins past: $pin reaching 0.005 past its shape on the $side ([gates_rect $x1 $y1 $x2 $y2])" {
        set f [file join $g_lefd pin_${pin}_$side.lef]
        ox_write $f [gates_lef_edit $g_view $g_inv $pin [gates_rect {*}$r] [gates_rect $x1 $y1 $x2 $y2]]
        set area [format %.4f [expr {0.005 * ($side in {left right} ? $y2 - $y1 : $x2 - $x1)}]]
        gates_fails { ox_chk_lef_pins $f $g_inv [file join $g_cells $g_inv.mag] } "$pin \\S+ .* is $area um2 off its shape"
    }
}

# ---------------------------------------------------------------- e. XOR equal-to-kit
# The exact copy of kit inv_1 reported equal is stage xor's self-test; here one kit shape grown
# by 0.005: inv_1's input pad (li1 0.32..0.65 x 1.075..1.315) 0.005 wider on the right.
ox_test "gates XOR past: kit inv_1 with its li1 input pad 0.005 wider is not equal, XOR 0.0012 um2" {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { ox_fail "PYTHON_EXE is not set" }
    set hd [file join [ox_kit] libs.ref sky130_fd_sc_hd]
    set py [list $::env(PYTHON_EXE) [file join $ox_root scripts kit_xor.py] \
        --kit-gds [file join $hd gds sky130_fd_sc_hd.gds] --kit-lef [file join $hd lef sky130_fd_sc_hd.lef]]
    set d [file join $gdir xor]
    file mkdir $d
    set g [file join $d oxrail__grown_1.gds]
    if {[catch {exec {*}$py --extract sky130_fd_sc_hd__inv_1 oxrail__grown_1 $g --add-li1 0.65 1.075 0.655 1.315 2>@1} e]} {
        ox_fail "kit_xor.py --extract: $e"
    }
    set tsv [file join $d grown.tsv]
    if {[catch {exec {*}$py --out [file join $d grown.md] --tsv $tsv $g 2>@1} e]} { ox_fail "kit_xor.py exit non-zero: $e" }
    set lines [split [string trim [ox_read $tsv]] \n]
    set row [dict create]
    foreach k [split [lindex $lines 0] \t] v [split [lindex $lines 1] \t] { dict set row $k $v }
    set want [format %.4f [expr {0.005 * (1.315 - 1.075)}]]
    ox_expect {[dict get $row equal] eq "-"} "reported equal to [dict get $row equal]"
    ox_expect {[dict get $row nearest] eq "sky130_fd_sc_hd__inv_1" && [dict get $row xor_um2] eq $want} \
        "nearest [dict get $row nearest] XOR [dict get $row xor_um2] um2, want sky130_fd_sc_hd__inv_1 $want"
    format "equal: -, nearest %s, XOR %s um2 (0.005 x 0.240)" [dict get $row nearest] [dict get $row xor_um2]
}

# ---------------------------------------------------------------- f. Liberty comparison
# Copies of build/views/oxrail__tt_025C_1v80.lib with one number changed, compared with the
# original by ox_lib_compare (numbers 1 %; times in delay/transition tables 1 % or 0.5 ps).
set g_libd [file join $gdir liberty]
file mkdir $g_libd
set g_lib [file join $ox_root build views oxrail__tt_025C_1v80.lib]
set g_lib0 [ox_read $g_lib]
set g_flat [ox_lib_parse $g_lib]

# Number K (from 0) of attribute ATTR (KIND attr, such as capacitance) or of the values of the first
# table ATTR (KIND table, such as cell_rise) of pin PIN of the inverter: {start end value} in the text.
proc gates_lib_find {pin kind attr k} {
    set t $::g_lib0
    if {![regexp -indices "(?w)^\\s*cell \\(\"?$::g_inv\"?\\)" $t c]} { ox_fail "$::g_lib: no cell $::g_inv" }
    if {![regexp -indices -start [lindex $c 0] "(?w)^\\s*pin \\(\"?$pin\"?\\)" $t p]} { ox_fail "$::g_lib: no pin $pin" }
    if {$kind eq "table"} {
        # "\\\u007b": a literal brace for the regexp, written so that Tcl's brace counting ignores it
        set re "(?w)^\\s*$attr \\(\"\[^\"\]*\"\\) \\\u007b\[^\}\]*?values\\(\""
    } else {
        set re "(?w)^\\s*$attr : "
    }
    if {![regexp -indices -start [lindex $p 0] $re $t m]} { ox_fail "$::g_lib: no $attr in pin $pin" }
    set at [expr {[lindex $m 1] + 1}]
    for {set i 0} {$i <= $k} {incr i} {
        if {![regexp -indices -start $at -- {-?[0-9.]+(?:[eE][-+]?\d+)?} $t n]} { ox_fail "$::g_lib: no number $k in $attr" }
        set at [expr {[lindex $n 1] + 1}]
    }
    lassign $n a b
    return [list $a $b [string range $t $a $b]]
}
# Write the library with that number set to NEW; compare; return the mismatches.
proc gates_lib_try {name where new} {
    lassign $where a b
    set f [file join $::g_libd $name.lib]
    ox_write $f [string replace $::g_lib0 $a $b [format %.9g $new]]
    return [ox_lib_compare $::g_lib $f]
}
# Check one case: mismatches MM of a change that must PASS or FAIL naming KEYRE.
proc gates_lib_judge {mm want keyre} {
    if {$want eq "pass"} {
        if {[llength $mm]} { ox_fail "failed, should pass: [join $mm {; }]" }
        return "no mismatch"
    }
    if {[llength $mm] != 1} { ox_fail "want 1 mismatch, got [llength $mm]: [join $mm {; }]" }
    if {![regexp -- $keyre [lindex $mm 0]]} { ox_fail "mismatch not on /$keyre/: [lindex $mm 0]" }
    return [lindex $mm 0]
}

ox_test "gates Liberty inside: an identical copy compares equal" {
    file copy -force $g_lib [file join $g_libd same.lib]
    set mm [ox_lib_compare $g_lib [file join $g_libd same.lib]]
    ox_expect {![llength $mm]} "mismatches between copies: [lrange $mm 0 2]"
    format "%d attributes, no mismatch" [dict size $g_flat]
}
# non-time number: input capacitance of A; time where 1 % rules: the last cell_rise entry (slowest
# corner, > 50 ps); time where 0.5 ps rules: the first fall_transition entry (< 50 ps).
set g_cap [gates_lib_find A attr capacitance 0]
set g_slow [gates_lib_find Y table cell_rise 6]
set g_fast [gates_lib_find Y table fall_transition 0]
foreach {label where unit cases keyre} [list \
    "A capacitance" $g_cap pf {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {pin\(A\)#0/capacitance#0\[0\]: .*\(limit 1 %\)} \
    "Y cell_rise value 6" $g_slow ns {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {cell_rise\([^)]*\)#0/values#0\[6\]: .*\(limit 1 % or 0.5 ps\)} \
    "Y fall_transition value 0" $g_fast ns {+0.0006 fail -0.0006 fail +0.0004 pass -0.0004 pass} {fall_transition\([^)]*\)#0/values#0\[0\]: .*\(limit 1 % or 0.5 ps\)}] {
    set v [lindex $where 2]
    foreach {change want} $cases {
        if {[string index $change 0] in {+ -}} {
            set new [expr {$v + $change}]
            set how "[format %+.1f [expr {$change * 1000}]] ps"
        } else {
            set new [expr {$v * $change}]
            set how "[format %+.1f [expr {($change - 1) * 100}]] %"
        }
        ox_test "gates Liberty [gates_kind $want]: $label $v $unit $how -> [format %.9g $new]: [gates_verb $want]" {
            if {$label eq "Y cell_rise value 6"} { ox_expect {$v > 0.05} "$label is $v ns, not above 50 ps: 1 % does not rule" }
            if {$label eq "Y fall_transition value 0"} { ox_expect {$v < 0.05} "$label is $v ns, not below 50 ps: 0.5 ps does not rule" }
            gates_lib_judge [gates_lib_try [string map {" " _} $label]_$change $where $new] $want $keyre
        }
    }
}

# ---------------------------------------------------------------- g. extracted simulation levels
# ox_sim_judge (the judgement inside ox_sim_check) fed levels as fractions of the tt VDD; the other
# level of the pair is held at its rail so that only the one judged can fail.
set g_vdd [dict get [ox_corner tt] vdd]
# kind, expected Y, level as a fraction of VDD ("limit": exactly at the limit, computed as
# ox_sim_judge computes it), pass or fail
foreach {kind y frac want} {
    full 1 0.89 fail  full 1 0.91 pass  full 1 limit fail
    full 0 0.11 fail  full 0 0.09 pass  full 0 limit fail
    benn 1 0.94 fail  benn 1 0.96 pass  benn 1 limit pass
    benn 0 0.06 fail  benn 0 0.04 pass  benn 0 limit pass
} {
    set what [expr {$kind eq "full" ? "full rails" : "Bennett"}]
    set lim [expr {$kind eq "full" ? $ox_sim(full_hi) : $ox_sim(benn_hi)}]
    if {$frac eq "limit"} {
        set v [expr {$y ? $lim * $g_vdd : (1 - $lim) * $g_vdd}]
        set name "at the limit"
        set pct [expr {round(($y ? $lim : 1 - $lim) * 100)}]
    } else {
        set v [expr {$frac * $g_vdd}]
        set name [gates_kind $want]
        set pct [expr {round($frac * 100)}]
    }
    set rail [expr {$y ? $g_vdd : 0.0}]
    ox_test "gates sim levels $name: $what Y=$y at $pct % of $g_vdd V ([format %.4f $v] V): [gates_verb $want]" {
        if {$kind eq "full"} { set fails [ox_sim_judge $g_vdd $y $v $rail] } else { set fails [ox_sim_judge $g_vdd $y $rail $v] }
        if {$want eq "pass"} {
            ox_expect {![llength $fails]} "failed, should pass: [join $fails {; }]"
            string cat "no failure"
        } else {
            ox_expect {[llength $fails] == 1 && [string match "$what: *" [lindex $fails 0]]} \
                "want one '$what' failure, got: [join $fails {; }]"
            lindex $fails 0
        }
    }
}

# ---------------------------------------------------------------- h. inputs removed or garbled
# Each gate fed an input that is missing, empty, cut short or not what it claims to be must fail, its
# message naming the input and the problem. The damaged inputs of ../shared/cases/c-4-gate-inputs-garbled
# as they stand (a tap | inverter | tap row GDS cut at 3000 bytes, an empty netlist, a .subckt without
# .ends, the inverter's LEF with pin A's RECT left out), and copies of the built files damaged here.
set g_case [file normalize [file join $ox_root .. shared cases c-4-gate-inputs-garbled]]
set g_in [file join $gdir inputs]
file mkdir $g_in
# The case's file NAME, or an error naming the missing case file.
proc gates_case_file {name} {
    set f [file join $::g_case $name]
    if {![file readable $f]} { ox_fail "$f: no such case file (../shared beside the clone)" }
    return $f
}
# A fresh folder DIR under the inputs folder holding FILES (each copied in under its own name): the checks
# write their reports beside their input, and the case's files are not to be written.
proc gates_in_dir {dir args} {
    set d [file join $::g_in $dir]
    file delete -force $d
    file mkdir $d
    foreach f $args { file copy $f $d }
    return $d
}
foreach {what setup why} {
    "the case's tap | inverter | tap row GDS cut at 3000 bytes"
        { set d [gates_in_dir kl_cut [gates_case_file row_oxrail__inv_1.truncated.gds]]; set f [file join $d row_oxrail__inv_1.truncated.gds] }
        {row_oxrail__inv_1\.truncated\.gds: klayout failed: .*Unexpected end-of-file}
    "a text file named .gds"
        { set f [file join [gates_in_dir kl_text] row.gds]; ox_write $f "not a GDS\n" }
        {row\.gds: klayout failed: .*unknown format}
    "no GDS"
        { set f [file join [gates_in_dir kl_none] row.gds] }
        {row\.gds: no GDS}
} {
    ox_test "gates input KLayout DRC: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_klayout_drc $f 1 } $why
    }
}
foreach {what setup why} {
    "no layout of the cell"
        { set d [gates_in_dir mg_none]; set top row_oxrail__inv_1 }
        {no layout row_oxrail__inv_1\.mag in .*mg_none}
    "the case's row GDS cut at 3000 bytes"
        { set d [gates_in_dir mg_cut]; file copy [gates_case_file row_oxrail__inv_1.truncated.gds] [file join $d row_oxrail__inv_1.gds]; set top [file join $d row_oxrail__inv_1.gds] }
        {row_oxrail__inv_1\.gds: Magic cannot read it: .*Unexpected EOF}
    "a .mag cut short (tests/cases/oxrail__inv_1_truncated.mag)"
        { set d [gates_in_dir mg_mag]; file copy [file join $ox_root tests cases oxrail__inv_1_truncated.mag] [file join $d oxrail__inv_1.mag]; set top oxrail__inv_1 }
        {oxrail__inv_1\.mag: Magic cannot read it: .*format error}
} {
    ox_test "gates input Magic DRC: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_magic_drc $d $top } $why
    }
}
foreach {what setup why} {
    "the case's empty schematic netlist"
        { set lay $g_lay; set sch [gates_case_file empty.spice] }
        {schematic netlist .*empty\.spice: empty}
    "the case's schematic .subckt without .ends"
        { set lay $g_lay; set sch [gates_case_file oxrail__inv_1.no_ends.spice] }
        {schematic netlist .*no_ends\.spice: \.subckt oxrail__inv_1 has no \.ends}
    "no schematic netlist"
        { set lay $g_lay; set sch [file join $g_in no_such.spice] }
        {schematic netlist .*no_such\.spice: no such netlist}
    "a schematic netlist of another cell"
        { set lay $g_lay; set sch [file join $ox_root build sch oxrail__nand2_1.spice] }
        {schematic netlist .*oxrail__nand2_1\.spice: no \.subckt oxrail__inv_1}
    "a schematic netlist without its devices"
        { set lay $g_lay; set sch [file join $g_in no_devices.spice]; ox_write $sch [regsub -all -line {^[XxMm]\S*\s[^\n]*$} [ox_read $g_sch] ""] }
        {layout has 1 sky130_fd_pr__nfet_01v8, schematic 0}
    "the case's empty layout netlist"
        { set lay [gates_case_file empty.spice]; set sch $g_sch }
        {layout netlist .*empty\.spice: empty}
} {
    ox_test "gates input LVS: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_lvs [gates_in_dir lvs] $g_inv $lay $sch } $why
    }
}
foreach {what setup why} {
    "an empty LEF"           { ox_write [set f [file join $g_in empty.lef]] "" }                                       {empty\.lef: no MACRO oxrail__inv_1}
    "no LEF"                 { set f [file join $g_in no_such.lef] }                                                    {no_such\.lef: no such LEF}
    "a LEF of another cell"  { set f [file join $g_cells oxrail__nand2_1.lef] }                                         {oxrail__nand2_1\.lef: no MACRO oxrail__inv_1}
    "a MACRO without SIZE"   { ox_write [set f [file join $g_in no_size.lef]] [regsub -line {^\s*SIZE [^\n]*$} $g_lef0 ""] } {no_size\.lef: oxrail__inv_1 has no SIZE}
} {
    ox_test "gates input template: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_template $g_inv $f $g_sch } $why
    }
}
foreach {what setup why} {
    "the case's LEF with pin A's RECT left out"
        { set f [gates_case_file oxrail__inv_1.pin_A_without_rect.lef]; set mag [file join $g_cells $g_inv.mag] }
        {pin_A_without_rect\.lef: pin A has no shape \(no RECT\)$}
    "every RECT left out"
        { ox_write [set f [file join $g_in no_rect.lef]] [regsub -all -line {^\s*RECT [^\n]*$} $g_lef0 ""]; set mag [file join $g_cells $g_inv.mag] }
        {no_rect\.lef: pin A has no shape \(no RECT\); pin Y has no shape .*; pin VSS has no shape \(no RECT\)$}
    "pin A left out (a port of the layout)"
        { ox_write [set f [file join $g_in no_pin_A.lef]] [regsub {\n\s*PIN A\n.*?\n\s*END A\n} $g_lef0 "\n"]; set mag [file join $g_cells $g_inv.mag] }
        {no_pin_A\.lef: no PIN A \(a port of oxrail__inv_1\.mag\)$}
    "no layout"
        { set f $g_lef_cell; set mag [file join $g_in no_such.mag] }
        {no_such\.mag: no such layout}
} {
    ox_test "gates input LEF pins: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_lef_pins $f $g_inv $mag } $why
    }
}
ox_test "gates input LEF pins inside: the inverter's LEF as built passes" {
    gates_passes { ox_chk_lef_pins $g_lef_cell $g_inv [file join $g_cells $g_inv.mag] }
}
# A LEF line the reader cannot take (scripts/lef.tcl), in each block of a MACRO and outside it, fails
# both checks that read a LEF, naming the file and the line: the two files of
# ../shared/cases/c-8-lef-unparsed-line as they stand (a RECT of three numbers, a RECT with a letter O
# for a zero, each on line 19, in PIN A's PORT), and copies of the built LEF with one line put in.
# The template check and the LEF-pin check of LEF file F.
proc gates_lef_check {check f} {
    if {$check eq "template"} { return [ox_chk_template $::g_inv $f $::g_sch] }
    ox_chk_lef_pins $f $::g_inv [file join $::g_cells $::g_inv.mag]
}
# The built LEF with LINES put after its first line matching regexp AFTER, written as NAME.lef; returns
# {file number-of-the-last-line-put}.
proc gates_lef_put {name after lines} {
    set t [split $::g_lef0 \n]
    set k [lsearch -regexp $t $after]
    if {$k < 0} { ox_fail "$::g_lef_cell: no line /$after/" }
    set f [file join $::g_in $name.lef]
    ox_write $f [join [linsert $t [expr {$k + 1}] {*}[split $lines \n]] \n]
    list $f [expr {$k + 1 + [llength [split $lines \n]]}]
}
set g_c8 [file normalize [file join $ox_root .. shared cases c-8-lef-unparsed-line]]
set g_lef_lines {}
foreach {name line} {rect_three_numbers "RECT 0.145 2.805 0.560 ;" rect_letter "RECT 0.145 2.805 0.56O 3.315 ;"} {
    set f [file join $g_c8 oxrail__inv_1.$name.lef]
    lappend g_lef_lines "the case's $name.lef" $f "$name\\.lef line 19: '[regsub -all {\.} $line {\.}]' is no RECT of a LEF: RECT takes four numbers"
}
foreach {name after lines why} {
    rect_five    {^\s+RECT }          "        RECT 0.145 2.805 0.560 3.315 0.100 ;"  {'RECT 0\.145 2\.805 0\.560 3\.315 0\.100 ;' is no RECT of a LEF}
    obs_letter   {^\s*OBS$}           "      LAYER li1 ;\n        RECT 0.100 6.020 1.38O 6.120 ;" {'RECT 0\.100 6\.020 1\.38O 6\.120 ;' is no RECT of a LEF}
    pin_unknown  {^\s*DIRECTION INPUT} "    DIRECTON INPUT ;"                        {PIN A of MACRO oxrail__inv_1 takes no 'DIRECTON'}
    size_no_by   {^\s*SIZE }          "  SIZE 1.380 6.120 ;"                          {'SIZE 1\.380 6\.120 ;' is no SIZE of a LEF: SIZE takes a width BY a height}
    size_twice   {^\s*SIZE }          "  SIZE 1.380 BY 6.120 ;"                       {a second SIZE in MACRO oxrail__inv_1}
    rect_no_semi {^\s+RECT }          "        RECT 0.145 2.805 0.560 3.315"         {'RECT 0\.145 2\.805 0\.560 3\.315 END END A PIN Y \.\.\.' is no RECT of a LEF: RECT takes four numbers, x1 y1 x2 y2 \(it runs on to the ';' on line 23\)}
    rect_first   {^\s*PORT$}          "        RECT 0.145 2.805 0.560 3.315 ;"       {a RECT of PIN A before any LAYER}
    obs_first    {^\s*OBS$}           "        RECT 0.100 6.020 1.380 6.120 ;"       {a RECT of OBS of MACRO oxrail__inv_1 before any LAYER}
    file_unknown {^VERSION }          "LIBRARY oxrail ;"                               {the file takes no 'LIBRARY'}
} {
    lassign [gates_lef_put $name $after $lines] f n
    lappend g_lef_lines "$name: '[lindex [split $lines \n] end]' put in" $f "$name\\.lef line $n: $why"
}
# cut short inside PIN Y's PORT; PIN A closed by END B; a line after END LIBRARY
set f [file join $g_in cut.lef]
ox_write $f [lindex [regexp -inline {^.*?\n\s*RECT 0\.820 [^\n]*\n} $g_lef0] 0]
lappend g_lef_lines "cut after PIN Y's RECT" $f {cut\.lef: PORT of PIN Y of MACRO oxrail__inv_1 \(line \d+\) has no END: cut short}
set f [file join $g_in end_b.lef]
ox_write $f [regsub -line {^  END A$} $g_lef0 "  END B"]
lappend g_lef_lines "PIN A closed by 'END B'" $f {end_b\.lef line \d+: PIN A of MACRO oxrail__inv_1 \(line 12\) ends with 'END B', not 'END A'}
set f [file join $g_in after_end.lef]
ox_write $f "[string trimright $g_lef0]\nEND oxrail__inv_1\n"
lappend g_lef_lines "a line after END LIBRARY" $f {after_end\.lef line \d+: 'END' after END LIBRARY}
foreach {what f why} $g_lef_lines {
    foreach check {template pins} {
        ox_test "gates input LEF line ($check check): $what fails naming the file and the line" {
            gates_fails { gates_lef_check $check $f } $why
        }
    }
}
# Inside: the built LEF with a comment line, a RECT over two lines and tabs: both checks as on the LEF as built.
set f [file join $g_in spread.lef]
ox_write $f [regsub -line {^(\s+RECT \S+ \S+) (\S+ \S+ ;)$} "# a comment line\n$g_lef0" "\\1\t\n\t\\2"]
foreach check {template pins} {
    ox_test "gates input LEF line inside ($check check): a comment line and a RECT over two lines read as the LEF as built" {
        set want [gates_lef_check $check $g_lef_cell]
        set got [gates_passes { gates_lef_check $check $f }]
        ox_expect {$got eq $want} "'$got', as built '$want'"
        set got
    }
}
foreach {what setup why} {
    "a folder without the tap's layout" { set d [gates_in_dir tap_none] }
        {oxrail__tap_1\.mag: no such layout}
    "an empty .mag"                     { set d [gates_in_dir tap_empty]; ox_write [file join $d $g_tap.mag] "" }
        {oxrail__tap_1\.mag: no FIXED_BBOX}
    "a .mag with a garbled rect line"   { set d [gates_in_dir tap_garbled]; ox_write [file join $d $g_tap.mag] [regsub -line {^rect (-?\d+) (-?\d+) [^\n]*$} [ox_read [file join $g_cells $g_tap.mag]] {rect \1 \2 x}] }
        {oxrail__tap_1\.mag: Magic cannot read it: .*format error}
} {
    ox_test "gates input tap DC: $what fails naming it" {
        eval $setup
        gates_fails { ox_chk_tap_dc $d $g_tap } $why
    }
}
