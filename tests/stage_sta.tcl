# Stage sta: OpenSTA reads the regenerated Liberty file of every corner of tech/signoff.tcl
# (build/views) with no error or warning and links the block's mapped netlist with them. Then the routed
# block that stage block left in build/tests/block is timed at each corner with its Liberty, the
# OpenRCX SPEF of its rc corner and block/oxrail.sdc: setup and hold slack >= 0, no max_transition,
# max_capacitance or max_fanout violation, and the SDC's all_inputs/all_outputs take the signal ports
# only, never a supply or phase net (block/block_lib.tcl: ox_blk_sta, ox_blk_sta_problems).
# Control: the Liberty reader fails on a Liberty file that lacks one of the block's cells.
# Gate cases, with the same checker on copies of block/oxrail.sdc with one value moved (build/tests/sta):
# the setup slack (clock period) and the hold slack (min output delay) set to just below zero fail
# and just above pass; a max_transition, max_capacitance and max_fanout limit just below the
# measured worst value fails and just above passes.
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
proc ox_sta_detail {r} {
    format "setup %.4f ns, hold %.4f ns (%s); transition %.4f/%.4g ns, cap %.4f/%.4g pF, fanout %g/%g" \
        [dict get $r setup_slack] [dict get $r hold_slack] [dict get $r setup_path] \
        [dict get $r slew_value] [dict get $r slew_limit] [dict get $r cap_value] [dict get $r cap_limit] \
        [dict get $r fanout_value] [dict get $r fanout_limit]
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

# ---- gate cases on the first corner ----------------------------------------------------
set sta_gate_corner [lindex $ox_corner_order 0]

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

foreach {sta_k sta_cmd sta_step sta_unit} [list slew max_transition $sta_step_ns " ns" \
        cap max_capacitance $sta_step_pf " pF" fanout max_fanout $sta_step_fanout ""] {
    ox_test "sta gate: $sta_cmd $sta_step below the worst value fails, $sta_step above passes" {
        ox_expect {[dict exists $sta_res $sta_gate_corner]} "no timing of corner $sta_gate_corner to compare"
        set sta_worst [dict get $sta_res $sta_gate_corner ${sta_k}_value]
        set sta_files {}
        foreach {sta_name sta_d} [list ${sta_k}_below [expr {-$sta_step}] ${sta_k}_above $sta_step] {
            set sta_v [format %.6g [expr {$sta_worst + $sta_d}]]
            lappend sta_files [ox_sta_sdc_copy $sta_name "" "" "set_$sta_cmd $sta_v \[current_design\]"]
        }
        lassign [ox_sta_gate_pair "$sta_cmd violated" {*}$sta_files] sta_rb sta_ra sta_detail
        ox_expect {[dict get $sta_ra ${sta_k}_limit] < [dict get $sta_res $sta_gate_corner ${sta_k}_limit]} \
            "[file tail [lindex $sta_files 1]]: sta kept the limit [dict get $sta_ra ${sta_k}_limit], not the SDC's"
        string cat [format "worst %.6g%s; " $sta_worst $sta_unit] $sta_detail
    }
}
