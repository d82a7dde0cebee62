# Stage sta: OpenSTA reads the regenerated Liberty file of every corner of tech/signoff.tcl
# (build/views) with no error or warning and links the block's mapped netlist with them. Then the routed
# block that stage block left in build/tests/block is timed at each corner with its Liberty, the
# OpenRCX SPEF of its rc corner and block/oxrail.sdc: setup and hold slack >= 0, no max_transition,
# max_capacitance or max_fanout violation, and the SDC's all_inputs/all_outputs take the signal ports
# only, never a supply or phase net (block/block_lib.tcl: ox_blk_sta, ox_blk_sta_problems).
# The worst setup path of each corner names the timing arc at each cell (block/sta_arcs.tcl): its state
# (the `when` of its timing group, - for none) is a timing group of the corner's Liberty for that cell,
# pin and related pin, of a sense that allows the path's transitions (ox_blk_path_state_problems), and
# the path's cell delay is the SDC's late derate times that arc's delay (ox_blk_path_delay_problems);
# a second run names the same; the worst paths of reports/block.md name states of the Liberty.
# Control: the Liberty reader fails on a Liberty file that lacks one of the block's cells.
# Gate cases, with the same checker on copies of block/oxrail.sdc with one value moved (build/tests/sta):
# the setup slack (clock period) and the hold slack (min output delay) set to just below zero fail
# and just above pass; a max_transition, max_capacitance and max_fanout limit just below the
# largest value on any pin of the block fails and just above passes. A pin may carry its own limit,
# tighter than the library's (the spec's ceiling), and OpenSTA checks each pin against the tighter of
# its own and the SDC's: the pin of the least slack then need not hold the largest value, so that
# value is measured first with a probe limit below every limit the Liberty holds. In copies of the
# Liberty, the own max_transition of the cell input pin of the largest transition, and the own
# max_capacitance of the cell output pin of the largest capacitance, just below that value fail and
# just above pass (OpenSTA reads each pin's own limit).
# The path-state gate: on the tt path's arcs, a made-up `when`, another pin's state, a missing `when`,
# a `when` on an arc without one and a transition against the state's sense each fail, every state of
# the pin passes; a made-up `when` in reports/block.md fails. The path-delay gate: a cell delay 1e-9 ns
# past its tolerance above and below fails, 1e-9 ns within passes; another state named in its place fails.
source [file join $ox_root block block_lib.tcl]
set sta_dir [ox_scratch sta]
set sta_blk [file join $ox_root build tests block]

# How far past each limit the gate cases go.
set sta_step_ns     0.001   ;# slack and transition (ns)
set sta_step_pf     0.0001  ;# capacitance (pF)
set sta_step_fanout 0.001   ;# fanout

# Read the Liberty files LIBS {corner file ...} into sta as corners and link the block's mapped
# netlist (build/tests/block/<top>.mapped.v, left by stage block).
# Returns the problems: missing files, any Error/Warning line, sta stopping early.
proc ox_sta_read {dir tag libs} {
    set probs {}
    set s "define_corners [dict keys $libs]\n"
    dict for {c f} $libs {
        if {![file exists $f]} { lappend probs "$f is missing"; continue }
        append s "read_liberty -corner $c [list [file normalize $f]]\n"
    }
    if {[llength $probs]} { return $probs }
    set v [ox_blk_mapped $::sta_blk]
    if {![file exists $v]} { return [list "$v is missing: stage block synthesizes the block first"] }
    append s "read_verilog [list $v]\n"
    append s "link_design $::ox_blk(top)\nputs OXEND\n"
    set tcl [file join $dir $tag.tcl]
    set log [file join $dir $tag.log]
    ox_write $tcl $s
    catch {exec sta -no_init -exit $tcl >& $log < /dev/null}
    set out [ox_read $log]
    foreach l [split $out \n] {
        if {[regexp {^(Error|Warning)} $l]} { lappend probs $l }
    }
    if {![regexp -line {^OXEND$} $out]} { lappend probs "sta stopped before linking (see $log)" }
    return $probs
}

set sta_libs [dict create]
foreach c $ox_corner_order { dict set sta_libs $c [ox_blk_corner_lib $c] }

ox_test "sta reads the [join $ox_corner_order {, }] Liberty files without error or warning" {
    set sta_probs [ox_sta_read $sta_dir libs $sta_libs]
    if {[llength $sta_probs]} { ox_fail [join $sta_probs { | }] }
    string cat "[join [lmap {c f} $sta_libs {file tail $f}] {, }] read, $::ox_blk(top) linked"
}

ox_test "sta control: a Liberty file without the cell fails" {
    set sta_lib [dict get $sta_libs tt]
    ox_expect {[file exists $sta_lib]} "$sta_lib is missing"
    set sta_text [ox_read $sta_lib]
    set sta_n [regsub -all {cell \("oxrail__inv_1"\)} $sta_text {cell ("oxrail__inv_1_gone")} sta_text]
    ox_expect {$sta_n == 1} "$sta_lib: no cell oxrail__inv_1 to rename"
    ox_write [file join $sta_dir broken.lib] $sta_text
    set sta_probs [ox_sta_read $sta_dir broken [dict create tt [file join $sta_dir broken.lib]]]
    ox_expect {[llength $sta_probs] > 0} "the Liberty reader passed a library without oxrail__inv_1"
    lindex $sta_probs 0
}

# ---- the routed block per corner ------------------------------------------------------
# The figures of R (an ox_blk_sta result): each limit check as value/limit at its pin of least slack
# (a pin's own limit may be tighter than the SDC's).
proc ox_sta_detail {r} {
    format "setup %.4f ns, hold %.4f ns (%s); transition %.4f/%.4g ns (%s), cap %.4f/%.4g pF (%s), fanout %g/%g (%s)" \
        [dict get $r setup_slack] [dict get $r hold_slack] [dict get $r setup_path] \
        [dict get $r slew_value] [dict get $r slew_limit] [dict get $r slew_pin] \
        [dict get $r cap_value] [dict get $r cap_limit] [dict get $r cap_pin] \
        [dict get $r fanout_value] [dict get $r fanout_limit] [dict get $r fanout_pin]
}

set sta_res [dict create]
foreach sta_c $ox_corner_order {
    ox_test "sta $sta_c+[dict get $ox_corners($sta_c) rc]: routed $::ox_blk(top) with its SPEF and block/oxrail.sdc, slacks >= 0, no limit violated" {
        ox_expect {[file exists [ox_blk_file $sta_blk .sta.v]]} \
            "[ox_blk_file $sta_blk .sta.v] is missing: stage block routes and extracts the block first"
        set sta_r [ox_blk_sta $sta_blk $sta_c [ox_blk_sdc] $sta_dir]
        dict set sta_res $sta_c $sta_r
        set sta_probs [ox_blk_sta_problems $sta_r]
        if {[llength $sta_probs]} { ox_fail "[join $sta_probs { | }] (see [dict get $sta_r log])" }
        ox_sta_detail $sta_r
    }
}

# ---- the worst setup path's arcs and their states ----------------------------------------
# Each corner's Liberty, its timing groups by cell, pin and related pin (ox_blk_lib_arcs).
set sta_libarcs [dict create]
foreach sta_c $ox_corner_order {
    if {[file exists [dict get $sta_libs $sta_c]]} {
        dict set sta_libarcs $sta_c [ox_blk_lib_arcs [ox_lib_parse [dict get $sta_libs $sta_c]]]
    }
}
set sta_derate [ox_blk_sdc_late_derate [ox_blk_sdc]]

# "inst from_rf->to_rf state" of each arc of ARCS, for a test's detail.
proc ox_sta_arcs_brief {arcs} {
    join [lmap a $arcs {
        string cat [dict get $a inst] " " [dict get $a from] "->" [dict get $a to] " " [join [dict get $a states] |]
    }] ", "
}

foreach sta_c $ox_corner_order {
    ox_test "sta $sta_c: the worst setup path names the arc of each cell, its state a timing group of the Liberty, its delay the path's" {
        ox_expect {[dict exists $sta_res $sta_c]} "no timing of corner $sta_c"
        ox_expect {[dict exists $sta_libarcs $sta_c]} "[dict get $sta_libs $sta_c] is missing"
        set sta_r [dict get $sta_res $sta_c]
        set sta_arcs [dict get $sta_r setup_arcs]
        ox_expect {[llength $sta_arcs] > 0} "no cell arc on the worst setup path [dict get $sta_r setup_path] (see [dict get $sta_r log])"
        set sta_probs [concat [ox_blk_path_state_problems $sta_arcs [dict get $sta_libarcs $sta_c]] \
                              [ox_blk_path_delay_problems $sta_arcs $sta_derate]]
        if {[llength $sta_probs]} { ox_fail [join $sta_probs { | }] }
        set sta_w [dict get $sta_r setup_worst]
        set sta_ncond [llength [lsearch -all -not -exact -index 0 [lmap sta_a $sta_arcs {dict get $sta_a states}] -]]
        string cat "[dict get $sta_w start] -> [dict get $sta_w end], slack [format %.4f [dict get $sta_w slack]] ns,\
            [llength $sta_arcs] cells, $sta_ncond through a conditional arc: " [ox_sta_arcs_brief $sta_arcs]
    }
}

ox_test "sta: the worst setup path and its arcs are the same on a second run ([lindex $ox_corner_order 0])" {
    set sta_c [lindex $ox_corner_order 0]
    ox_expect {[dict exists $sta_res $sta_c]} "no timing of corner $sta_c"
    set sta_again [ox_blk_sta $sta_blk $sta_c [ox_blk_sdc] [file join $sta_dir again]]
    foreach sta_k {setup_worst setup_arcs} {
        ox_expect {[dict get $sta_again $sta_k] eq [dict get $sta_res $sta_c $sta_k]} \
            "$sta_k differs on a second run: [dict get $sta_again $sta_k] against [dict get $sta_res $sta_c $sta_k]"
    }
    string cat "[llength [dict get $sta_again setup_arcs]] arcs, the same text"
}

# The worst setup paths of reports/block.md (section "Worst setup path of each corner"): dict
# corner -> its arcs, each {inst cell from from_rf to to_rf states}, states as the report names them
# ("-" for an arc without `when`).
proc ox_sta_report_arcs {md} {
    if {![regexp {\n### Worst setup path of each corner\n(.*?)(?:\n## |$)} $md - sec]} {
        error "no section 'Worst setup path of each corner'"
    }
    set res [dict create]
    set c ""
    foreach line [split $sec \n] {
        if {[regexp {^(\w+): \S+ -> \S+, arrival} $line - c]} { dict set res $c {}; continue }
        set cols [lmap x [split [string trim $line |] |] { string trim $x }]
        if {$c eq "" || [llength $cols] < 4 || [lindex $cols 0] in {instance ---}} continue
        if {![regexp {^(\S+) (rise|fall) -> (\S+) (rise|fall)$} [lindex $cols 2] - from frf to trf]} {
            error "row '$line': no arc 'PIN rise|fall -> PIN rise|fall'"
        }
        set states [lmap w [split [string map [list " or " \x01] [lindex $cols 3]] \x01] { string trim $w "` " }]
        dict lappend res $c [dict create inst [lindex $cols 0] cell [lindex $cols 1] from $from from_rf $frf \
            to $to to_rf $trf states $states]
    }
    return $res
}

ox_test "sta: the worst setup paths of reports/block.md name states of each corner's Liberty" {
    set sta_rep [ox_sta_report_arcs [ox_read [file join $ox_root reports block.md]]]
    set sta_n 0
    foreach sta_c $ox_corner_order {
        ox_expect {[dict exists $sta_rep $sta_c]} "reports/block.md: no worst setup path of corner $sta_c"
        ox_expect {[llength [dict get $sta_rep $sta_c]] > 0} "reports/block.md: no arc on the worst setup path of $sta_c"
        ox_expect {[dict exists $sta_libarcs $sta_c]} "[dict get $sta_libs $sta_c] is missing"
        set sta_probs [ox_blk_path_state_problems [dict get $sta_rep $sta_c] [dict get $sta_libarcs $sta_c]]
        if {[llength $sta_probs]} { ox_fail "reports/block.md, $sta_c: [join $sta_probs { | }]" }
        incr sta_n [llength [dict get $sta_rep $sta_c]]
    }
    string cat "$sta_n arcs over [join $ox_corner_order {, }]: " [ox_sta_arcs_brief [dict get $sta_rep [lindex $ox_corner_order 0]]]
}

# ---- gate cases on the first corner ----------------------------------------------------
set sta_gate_corner [lindex $ox_corner_order 0]

ox_test "sta gate: reports/block.md with a made-up when on its $sta_gate_corner path fails; as written it passes" {
    set sta_md [ox_read [file join $ox_root reports block.md]]
    set sta_rep [ox_sta_report_arcs $sta_md]
    ox_expect {[dict exists $sta_rep $sta_gate_corner]} "reports/block.md: no worst setup path of corner $sta_gate_corner"
    ox_expect {[dict exists $sta_libarcs $sta_gate_corner]} "[dict get $sta_libs $sta_gate_corner] is missing"
    set sta_la [dict get $sta_libarcs $sta_gate_corner]
    ox_expect {![llength [ox_blk_path_state_problems [dict get $sta_rep $sta_gate_corner] $sta_la]]} \
        "reports/block.md as written fails"
    # the first state in backticks of the gate corner's table, its own pin added (never in its `when`)
    set sta_arcs [dict get $sta_rep $sta_gate_corner]
    set sta_i [lsearch -not -exact -index 0 [lmap sta_a $sta_arcs {dict get $sta_a states}] -]
    ox_expect {$sta_i >= 0} "reports/block.md: no conditional arc on the $sta_gate_corner path"
    set sta_a [lindex $sta_arcs $sta_i]
    set sta_w [lindex [dict get $sta_a states] 0]
    set sta_bad "$sta_w&[dict get $sta_a from]"
    set sta_at [string first "\n$sta_gate_corner: " $sta_md]
    set sta_row [string first "| [dict get $sta_a inst] | " $sta_md $sta_at]
    set sta_cell [string first "| `$sta_w` |" $sta_md $sta_row]
    ox_expect {$sta_at >= 0 && $sta_row > $sta_at && $sta_cell > $sta_row} "reports/block.md: no row of [dict get $sta_a inst] with `$sta_w` on the $sta_gate_corner path"
    set sta_md2 [string replace $sta_md $sta_cell [expr {$sta_cell + [string length "| `$sta_w` |"] - 1}] "| `$sta_bad` |"]
    set sta_p [ox_blk_path_state_problems [dict get [ox_sta_report_arcs $sta_md2] $sta_gate_corner] $sta_la]
    ox_expect {[llength $sta_p] == 1 && [string first "when $sta_bad " [lindex $sta_p 0]] >= 0} \
        "the report with when $sta_bad on [dict get $sta_a inst]: [llength $sta_p] problems, not one naming it: [join $sta_p { | }]"
    lindex $sta_p 0
}

# The worst path's arcs of the gate corner with arc I's key K set to V.
proc ox_sta_arc_case {arcs i k v} { lset arcs $i [dict replace [lindex $arcs $i] $k $v]; return $arcs }
proc ox_sta_flip {rf} { expr {$rf eq "rise" ? "fall" : "rise"} }

ox_test "sta gate: a path state that is not a timing group of the Liberty fails, each kind; every state of the pin passes" {
    ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner"
    set sta_arcs [dict get $sta_res $sta_gate_corner setup_arcs]
    set sta_la [dict get $sta_libarcs $sta_gate_corner]
    set sta_ci [lsearch -not -exact -index 0 [lmap sta_a $sta_arcs {dict get $sta_a states}] -]
    set sta_ui [lsearch -exact -index 0 [lmap sta_a $sta_arcs {dict get $sta_a states}] -]
    ox_expect {$sta_ci >= 0} "the worst path of $sta_gate_corner crosses no conditional arc to build the cases on"
    set sta_ca [lindex $sta_arcs $sta_ci]
    set sta_key [list [dict get $sta_ca cell] [dict get $sta_ca to] [dict get $sta_ca from]]
    set sta_when [lindex [dict get $sta_ca states] 0]
    set sta_pin_whens [lmap sta_g [dict get $sta_la $sta_key] {lindex $sta_g 0}]
    # a state of another pin of the same cell that is none of this pin's
    set sta_other ""
    dict for {sta_k sta_gs} $sta_la {
        if {[lrange $sta_k 0 1] ne [lrange $sta_key 0 1] || $sta_k eq $sta_key} continue
        foreach sta_g $sta_gs { if {[lindex $sta_g 0] ni $sta_pin_whens && [lindex $sta_g 0] ne "-"} { set sta_other [lindex $sta_g 0]; break } }
        if {$sta_other ne ""} break
    }
    ox_expect {$sta_other ne ""} "[dict get $sta_ca cell]: no other pin with a state that $sta_key lacks"
    # past: each must fail with one problem naming what was changed
    set sta_cases [list \
        "made-up when $sta_when&[dict get $sta_ca from]" [ox_sta_arc_case $sta_arcs $sta_ci states [list "$sta_when&[dict get $sta_ca from]"]] "$sta_when&[dict get $sta_ca from]" \
        "another pin's state $sta_other" [ox_sta_arc_case $sta_arcs $sta_ci states [list $sta_other]] $sta_other \
        "no when on a conditional arc" [ox_sta_arc_case $sta_arcs $sta_ci states -] "an arc without when" \
        "the path's transition against the state's sense" [ox_sta_arc_case $sta_arcs $sta_ci to_rf [ox_sta_flip [dict get $sta_ca to_rf]]] "when $sta_when is"]
    if {$sta_ui >= 0} {
        set sta_ua [lindex $sta_arcs $sta_ui]
        lappend sta_cases "a when on an arc without one" [ox_sta_arc_case $sta_arcs $sta_ui states [list $sta_when]] "when $sta_when is not" \
            "an arc without when against its sense" [ox_sta_arc_case $sta_arcs $sta_ui to_rf [ox_sta_flip [dict get $sta_ua to_rf]]] "arc is"
    }
    set sta_names {}
    foreach {sta_name sta_case sta_want} $sta_cases {
        set sta_p [ox_blk_path_state_problems $sta_case $sta_la]
        ox_expect {[llength $sta_p] == 1} "$sta_name: [llength $sta_p] problems, not 1: [join $sta_p { | }]"
        ox_expect {[string first $sta_want [lindex $sta_p 0]] >= 0} "$sta_name: the problem does not name '$sta_want': [lindex $sta_p 0]"
        lappend sta_names $sta_name
    }
    # inside: the path as timed, and each state of the pin with transitions its sense allows
    set sta_p [ox_blk_path_state_problems $sta_arcs $sta_la]
    ox_expect {![llength $sta_p]} "the path as timed fails: [join $sta_p { | }]"
    foreach sta_g [dict get $sta_la $sta_key] {
        lassign $sta_g sta_w sta_sense
        set sta_trf [expr {$sta_sense eq "negative_unate" ? [ox_sta_flip [dict get $sta_ca from_rf]] : [dict get $sta_ca from_rf]}]
        set sta_case [ox_sta_arc_case [ox_sta_arc_case $sta_arcs $sta_ci states [list $sta_w]] $sta_ci to_rf $sta_trf]
        set sta_p [ox_blk_path_state_problems $sta_case $sta_la]
        ox_expect {![llength $sta_p]} "state $sta_w ($sta_sense) of [dict get $sta_ca inst] fails: [join $sta_p { | }]"
    }
    string cat "[llength $sta_names] fail ([join $sta_names {; }]); [dict get $sta_ca inst] [dict get $sta_ca from]->[dict get $sta_ca to] in each of its\
        [llength $sta_pin_whens] states ([join $sta_pin_whens {, }]) passes"
}

ox_test "sta gate: a cell delay $ox_blk(arc_delay_tol) ns + 1e-9 from the derate times its arc's fails, 1e-9 within passes, above and below" {
    ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner"
    set sta_arcs [dict get $sta_res $sta_gate_corner setup_arcs]
    # the conditional arc with the most states of its transition (the first of them), so that another
    # state can be named in its place
    set sta_ci -1
    set sta_most 0
    foreach sta_a $sta_arcs {
        set sta_n [llength [dict get $sta_a candidates]]
        if {[dict get $sta_a states] ne "-" && $sta_n > $sta_most} { set sta_ci [lsearch -exact $sta_arcs $sta_a]; set sta_most $sta_n }
    }
    ox_expect {$sta_ci >= 0} "the worst path of $sta_gate_corner crosses no conditional arc to build the cases on"
    set sta_ca [lindex $sta_arcs $sta_ci]
    set sta_st [lindex [dict get $sta_ca states] 0]
    set sta_d [lindex [lsearch -inline -exact -index 0 [dict get $sta_ca candidates] $sta_st] 1]
    set sta_on [expr {$sta_derate * $sta_d}]
    set sta_tol $::ox_blk(arc_delay_tol)
    foreach {sta_side sta_sign} {above 1 below -1} {
        foreach {sta_what sta_off sta_fails} [list past [expr {$sta_tol + 1e-9}] 1 inside [expr {$sta_tol - 1e-9}] 0] {
            set sta_v [format %.10f [expr {$sta_on + $sta_sign * $sta_off}]]
            set sta_p [ox_blk_path_delay_problems [ox_sta_arc_case $sta_arcs $sta_ci delay $sta_v] $sta_derate]
            if {$sta_fails} {
                ox_expect {[llength $sta_p] == 1 && [string first "state $sta_st" [lindex $sta_p 0]] >= 0} \
                    "$sta_what $sta_side ($sta_v ns against $sta_on): [llength $sta_p] problems, not one naming state $sta_st: [join $sta_p { | }]"
            } else {
                ox_expect {![llength $sta_p]} "$sta_what $sta_side ($sta_v ns against $sta_on) fails: [join $sta_p { | }]"
            }
        }
    }
    # the other states of the same transition, named in its place, fail unless their arcs tie
    set sta_others {}
    foreach sta_c [dict get $sta_ca candidates] {
        lassign $sta_c sta_w sta_dw
        if {$sta_w in [dict get $sta_ca states]} continue
        set sta_p [ox_blk_path_delay_problems [ox_sta_arc_case $sta_arcs $sta_ci states [list $sta_w]] $sta_derate]
        set sta_apart [expr {abs([dict get $sta_ca delay] - $sta_derate * $sta_dw) > $sta_tol}]
        ox_expect {[llength $sta_p] == $sta_apart} "state $sta_w (arc $sta_dw ns) named instead of $sta_st: [llength $sta_p] problems: [join $sta_p { | }]"
        lappend sta_others "$sta_w [expr {$sta_apart ? "fails" : "ties, passes"}]"
    }
    string cat "[dict get $sta_ca inst] [dict get $sta_ca from]->[dict get $sta_ca to] when $sta_st: [format %.9f $sta_on] ns +-(tol +-1e-9);\
        other states of the transition: [expr {[llength $sta_others] ? [join $sta_others {, }] : "none"}]"
}

ox_test "sta gate: a phase net among the block's ports fails (all_inputs would take it)" {
    # a copy of the routed block's STA netlist and SPEF with PC_1 added as an input port
    set sta_pd [file join $sta_dir ports_case]
    file mkdir $sta_pd
    set sta_v [ox_read [ox_blk_file $sta_blk .sta.v]]
    ox_expect {[regsub {\(a0,} $sta_v {(PC_1, a0,} sta_v] == 1} "[ox_blk_file $sta_blk .sta.v]: no port list starting with a0"
    ox_expect {[regsub {\n input a0;} $sta_v "\n input PC_1;\n input a0;" sta_v] == 1} "[ox_blk_file $sta_blk .sta.v]: no 'input a0;'"
    ox_write [ox_blk_file $sta_pd .sta.v] $sta_v
    set sta_rc [dict get $ox_corners($sta_gate_corner) rc]
    file copy -force [ox_blk_file $sta_blk .$sta_rc.spef] [ox_blk_file $sta_pd .$sta_rc.spef]
    set sta_r [ox_blk_sta $sta_pd $sta_gate_corner]
    set sta_p [lsearch -all -inline [ox_blk_sta_problems $sta_r] "*supply or phase nets*"]
    ox_expect {[llength $sta_p] == 1} "the timing check did not flag PC_1 among the ports: [ox_blk_sta_problems $sta_r]"
    ox_expect {[string match "*PC_1*" [lindex $sta_p 0]]} "the problem does not name PC_1: $sta_p"
    string cat "[lindex $sta_p 0]; the routed block's ports ([dict get $sta_res $sta_gate_corner ports]) pass"
}

# Copy of block/oxrail.sdc named NAME in the stage folder, with regsub EXP -> SUB applied to
# exactly one line (when EXP is not "") and the line EXTRA appended.
proc ox_sta_sdc_copy {name exp sub extra} {
    set src [ox_blk_sdc]
    set t [ox_read $src]
    if {$exp ne ""} {
        if {[regsub -line $exp $t $sub t] != 1} { error "$src: no single line matching '$exp'" }
    }
    append t "\n# gate case, added by tests/stage_sta.tcl\n$extra\n"
    set f [file join $::sta_dir $name.sdc]
    ox_write $f $t
    return $f
}

# One gate pair on the gate corner: SDC copy BELOW (just past the limit) must fail with only
# KIND problems, ABOVE (just inside) must pass. Returns {result-below result-above detail}.
proc ox_sta_gate_pair {kind below above} {
    global sta_blk sta_dir sta_gate_corner
    set rb [ox_blk_sta $sta_blk $sta_gate_corner $below $sta_dir]
    set pb [ox_blk_sta_problems $rb]
    set ra [ox_blk_sta $sta_blk $sta_gate_corner $above $sta_dir]
    set pa [ox_blk_sta_problems $ra]
    if {![llength $pb]} { ox_fail "the timing check passed [file tail $below]: [ox_sta_detail $rb]" }
    set other [lsearch -all -inline -not -glob $pb "*$kind*"]
    if {[llength $other]} { ox_fail "[file tail $below] failed for another reason than $kind: [join $other { | }]" }
    if {[llength $pa]} { ox_fail "the timing check failed [file tail $above]: [join $pa { | }]" }
    return [list $rb $ra "[file tail $below]: [lindex $pb 0]; [file tail $above] passes"]
}

# The number captured by EXP in block/oxrail.sdc (WHAT names it in the error).
proc ox_sta_sdc_value {exp what} {
    set f [ox_blk_sdc]
    if {![regexp -line $exp [ox_read $f] - v] || ![string is double -strict $v]} { error "$f: no $what" }
    return $v
}

ox_test "sta gate: setup slack -$sta_step_ns ns fails, +$sta_step_ns ns passes (clock period moved)" {
    ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner to move"
    set sta_period [ox_sta_sdc_value {^create_clock.*-period\s+(\S+)} "create_clock -period"]
    set sta_slack [dict get $sta_res $sta_gate_corner setup_slack]
    set sta_files {}
    foreach {sta_name sta_d} [list setup_below [expr {-$sta_step_ns}] setup_above $sta_step_ns] {
        set sta_v [format %.6f [expr {$sta_period - $sta_slack + $sta_d}]]
        lappend sta_files [ox_sta_sdc_copy $sta_name {(^create_clock.*-period\s+)\S+} "\\1$sta_v" ""]
    }
    lassign [ox_sta_gate_pair "setup (max) slack" {*}$sta_files] sta_rb sta_ra sta_detail
    foreach sta_x [list $sta_rb $sta_ra] sta_want [list -$sta_step_ns $sta_step_ns] {
        ox_expect {abs([dict get $sta_x setup_slack] - $sta_want) < 1e-4} \
            "the moved period gave setup slack [dict get $sta_x setup_slack] ns, not $sta_want ns"
    }
    set sta_detail
}

ox_test "sta gate: hold slack -$sta_step_ns ns fails, +$sta_step_ns ns passes (min output delay moved)" {
    ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner to move"
    set sta_od [ox_sta_sdc_value {^set_output_delay\s+(\S+)} "set_output_delay"]
    ox_expect {[regexp -line {^set_output_delay\s.*-clock\s+(\S+)} [ox_read [ox_blk_sdc]] - sta_clk]} \
        "[ox_blk_sdc]: set_output_delay names no -clock"
    set sta_slack [dict get $sta_res $sta_gate_corner hold_slack]
    set sta_files {}
    foreach {sta_name sta_d} [list hold_below [expr {-$sta_step_ns}] hold_above $sta_step_ns] {
        set sta_v [format %.6f [expr {$sta_od - $sta_slack + $sta_d}]]
        lappend sta_files [ox_sta_sdc_copy $sta_name "" "" "set_output_delay -min $sta_v -clock $sta_clk \[all_outputs\]"]
    }
    lassign [ox_sta_gate_pair "hold (min) slack" {*}$sta_files] sta_rb sta_ra sta_detail
    foreach sta_x [list $sta_rb $sta_ra] sta_want [list -$sta_step_ns $sta_step_ns] {
        ox_expect {abs([dict get $sta_x hold_slack] - $sta_want) < 1e-4} \
            "the moved output delay gave hold slack [dict get $sta_x hold_slack] ns, not $sta_want ns"
    }
    set sta_detail
}

# The smallest limit ATTR (max_transition, max_capacitance or max_fanout) in the Liberty FILE: its
# default_ATTR and every pin's own ATTR. Errors naming the file when it holds none.
proc ox_sta_lib_min_limit {file attr} {
    set vals {}
    dict for {k v} [ox_lib_parse $file] {
        if {[regexp "/(default_)?$attr#\\d+\$" $k]} { lappend vals $v }
    }
    if {![llength $vals]} { error "$file holds no $attr" }
    return [tcl::mathfunc::min {*}$vals]
}

# The largest value of limit check K (slew, cap, fanout; SDC command set_CMD) on any pin of the
# routed block at the gate corner. The check's own worst value (limit - slack at the pin of least
# slack) is not it when pins carry limits of their own: a probe SDC sets the design limit to half the
# smallest limit of the Liberty and the SDC, so that every pin is checked against the probe alone
# and the pin of least slack holds the largest value. Returns {value result-of-the-probe}.
proc ox_sta_largest {k cmd} {
    global sta_blk sta_dir sta_gate_corner
    set lib_min [ox_sta_lib_min_limit [ox_blk_corner_lib $sta_gate_corner] $cmd]
    set sdc_v [ox_sta_sdc_value "^set_$cmd\\s+(\\S+)" "set_$cmd"]
    set probe [format %.6g [expr {min($lib_min, $sdc_v) / 2.0}]]
    set f [ox_sta_sdc_copy ${k}_probe "" "" "set_$cmd $probe \[current_design\]"]
    set r [ox_blk_sta $sta_blk $sta_gate_corner $f $sta_dir]
    set lim [dict get $r ${k}_limit]
    if {$lim eq "" || abs($lim - $probe) > 1e-6 * $probe} {
        error "[file tail $f]: sta checked the pin of least slack against [expr {$lim eq "" ? "no limit" : $lim}], not the probe's $probe"
    }
    return [list [dict get $r ${k}_value] $r]
}

foreach {sta_k sta_cmd sta_step sta_unit} [list slew max_transition $sta_step_ns " ns" \
        cap max_capacitance $sta_step_pf " pF" fanout max_fanout $sta_step_fanout ""] {
    ox_test "sta gate: $sta_cmd $sta_step below the largest value on any pin fails, $sta_step above passes" {
        ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner to compare"
        lassign [ox_sta_largest $sta_k $sta_cmd] sta_worst sta_rp
        set sta_files {}
        foreach {sta_name sta_d} [list ${sta_k}_below [expr {-$sta_step}] ${sta_k}_above $sta_step] {
            set sta_v [format %.6g [expr {$sta_worst + $sta_d}]]
            lappend sta_files [ox_sta_sdc_copy $sta_name "" "" "set_$sta_cmd $sta_v \[current_design\]"]
        }
        lassign [ox_sta_gate_pair "$sta_cmd violated" {*}$sta_files] sta_rb sta_ra sta_detail
        ox_expect {[dict get $sta_ra ${sta_k}_limit] < [dict get $sta_res $sta_gate_corner ${sta_k}_limit]} \
            "[file tail [lindex $sta_files 1]]: sta kept the limit [dict get $sta_ra ${sta_k}_limit], not the SDC's"
        string cat [format "largest %.6g%s at %s; " $sta_worst $sta_unit [dict get $sta_rp ${sta_k}_pin]] $sta_detail
    }
}

# ---- each pin's own limit in the Liberty ------------------------------------------------
# The spec lets a cell's pin carry its own max_transition (an input) or max_capacitance (Y), tighter
# than the library's; OpenSTA checks each pin against the tighter of its own and the SDC's. The gate
# moves one cell pin's own limit in a copy of the gate corner's Liberty just below and just above the
# largest value on the block's instances of that pin.

# Every instance pin of the routed block at the gate corner with LIB: dict pin -> {cell libpin
# direction slew cap}, the figures the limit checks compare (slew in ns, the pin's net capacitance in
# pF). The SDC's design limits are set far below every value, so that report_check_types
# -violators lists every pin with its figure.
proc ox_sta_pin_figures {lib} {
    global sta_blk sta_dir sta_gate_corner
    set rc [dict get $::ox_corners($sta_gate_corner) rc]
    set d [file join $sta_dir pin_figures]
    file mkdir $d
    set s "read_liberty [list [file normalize $lib]]\n"
    append s "read_verilog [list [ox_blk_file $sta_blk .sta.v]]\nlink_design $::ox_blk(top)\n"
    append s "read_sdc [list [ox_blk_sdc]]\n"
    append s "set_max_transition 1e-9 \[current_design\]\nset_max_capacitance 1e-9 \[current_design\]\n"
    append s "read_spef [list [ox_blk_file $sta_blk .$rc.spef]]\n"
    append s {foreach p [get_pins -hierarchical *] {
    puts "OXPIN [get_full_name $p] [get_property [get_cells -of_objects $p] ref_name] [get_property $p lib_pin_name] [get_property $p direction]"
}
}
    append s "puts OXCHECKS\nreport_check_types -max_slew -max_capacitance -violators -digits 6\nputs OXEND\n"
    set tcl [file join $d figures.tcl]
    set log [file join $d figures.log]
    ox_write $tcl $s
    catch {exec sta -no_init -exit $tcl >& $log < /dev/null}
    set t [ox_read $log]
    if {![regexp -line {^OXEND$} $t]} { error "sta stopped before the end of $tcl (see $log)" }
    set figs [dict create]
    foreach {- n cell libpin dir} [regexp -all -inline -line {^OXPIN (\S+) (\S+) (\S+) (\S+)$} $t] {
        dict set figs $n [dict create cell $cell libpin $libpin direction $dir slew "" cap ""]
    }
    set checks ""
    regexp {OXCHECKS\n(.*)OXEND} $t - checks
    set key ""
    foreach line [split $checks \n] {
        if {$line eq "max slew"} { set key slew; continue }
        if {$line eq "max capacitance"} { set key cap; continue }
        if {$key ne "" && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((?:VIOLATED|MET)\)$} $line - n - v]
                && [dict exists $figs $n]} {
            dict set figs $n $key $v
        }
    }
    if {![dict size $figs]} { error "sta listed no instance pin (see $log)" }
    return $figs
}

# The instance pin of direction DIR with the largest figure FIG (slew or cap) in FIGS
# (ox_sta_pin_figures): {pin cell libpin value}.
proc ox_sta_pin_largest {figs dir fig} {
    set best {}
    dict for {n f} $figs {
        if {[dict get $f direction] ne $dir || [dict get $f $fig] eq ""} continue
        if {![llength $best] || [dict get $f $fig] > [lindex $best 3]} {
            set best [list $n [dict get $f cell] [dict get $f libpin] [dict get $f $fig]]
        }
    }
    if {![llength $best]} { error "no $dir pin with a $fig figure" }
    return $best
}

set sta_pin_figs ""
foreach {sta_attr sta_pdir sta_fig sta_k sta_step sta_unit} [list \
        max_transition input slew slew $sta_step_ns " ns" max_capacitance output cap cap $sta_step_pf " pF"] {
    ox_test "sta gate: an $sta_pdir pin's own $sta_attr in the Liberty $sta_step below its largest value fails, $sta_step above passes" {
        set sta_lib [ox_blk_corner_lib $sta_gate_corner]
        if {$sta_pin_figs eq ""} { set sta_pin_figs [ox_sta_pin_figures $sta_lib] }
        lassign [ox_sta_pin_largest $sta_pin_figs $sta_pdir $sta_fig] sta_ipin sta_cell sta_pin sta_v
        set sta_out {}
        foreach {sta_side sta_d} [list below [expr {-$sta_step}] above $sta_step] {
            set sta_d_dir [file join $sta_dir pin_${sta_attr}_$sta_side]
            file mkdir $sta_d_dir
            set sta_f [file join $sta_d_dir [file tail $sta_lib]]
            ox_write $sta_f [ox_lib_text_pin_set [ox_read $sta_lib] $sta_cell $sta_pin $sta_attr \
                [format %.6f [expr {$sta_v + $sta_d}]] $sta_lib]
            set sta_r [ox_blk_sta $sta_blk $sta_gate_corner "" $sta_d_dir $sta_f]
            lappend sta_out $sta_r [ox_blk_sta_problems $sta_r]
        }
        lassign $sta_out sta_rb sta_pb sta_ra sta_pa
        set sta_name "$sta_cell $sta_pin $sta_attr"
        ox_expect {[llength $sta_pb]} "$sta_name [format %.6f [expr {$sta_v - $sta_step}]] passed: [ox_sta_detail $sta_rb]"
        set sta_other [lsearch -all -inline -not -glob $sta_pb "*$sta_attr violated*"]
        ox_expect {![llength $sta_other]} "$sta_name below: failed for another reason: [join $sta_other { | }]"
        set sta_wp [dict get $sta_rb ${sta_k}_pin]
        ox_expect {[dict exists $sta_pin_figs $sta_wp] && [dict get $sta_pin_figs $sta_wp cell] eq $sta_cell
                   && [dict get $sta_pin_figs $sta_wp libpin] eq $sta_pin} \
            "$sta_name below: the violation is at $sta_wp, not an instance of $sta_cell $sta_pin"
        ox_expect {![llength $sta_pa]} "$sta_name [format %.6f [expr {$sta_v + $sta_step}]] failed: [join $sta_pa { | }]"
        string cat [format "largest %s at %s (%s %s) %.6g%s; " $sta_fig $sta_ipin $sta_cell $sta_pin $sta_v $sta_unit] \
            "below: [lindex $sta_pb 0]; above passes"
    }
}
