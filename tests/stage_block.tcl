# Stage block: the Bennett-clocked block (block/<top>.v, the 2-bit adder/subtractor oxrail_addsub2) from
# RTL to a signed-off GDS, in build/tests/block from build/views and build/cells (the build and lef
# stages make them); stage sta times the routed block left there.
#   synthesis (yosys, block/synth.tcl): every logic cell of the library is used, the TG multiplexer and
#     the conditional inverter as the RTL's own instances only; with ABC allowed every cell, it maps
#     logic onto one of them and synthesis fails; an RTL yosys can only write with an assign
#     (tests/cases/block_rtl_assign.v) or a constant (block_rtl_const.v) fails;
#   levels (ox_blk_levels) of tests/cases/block_levels.v (conditional inverters pushed up to an R0 row,
#     multiplexers in the row of their data) equal the levels worked out in that file's comments,
#     independently of ox_blk_levels; a multiplexer whose
#     select comes from the level of its data (block_levels_mux_select.v) fails;
#   the mapped netlist and the RTL equal the behavioural model block/<top>_model.v on all 32 input
#     vectors (iverilog); a copy with one NAND2 swapped for a NOR2, and one with the multiplexer's data
#     swapped, fail, naming a vector;
#   place and route (block/pnr.tcl): 0 detailed-route violations; taps by tapcell and as fill, every
#     row filled site for site; every cell of level k in row k (a conditional inverter R0 over rows
#     k-1 and k), in the placed and the routed DEF; copies of the DEF with a cell, the multiplexer, the
#     conditional inverter moved to the next row fail, and the inverter mirrored (MX) in place; each
#     moved a site along its row passes;
#   check_power_grid passes for VDD, VSS and every PC_k / NC_k; with PC_1's rail cut 1 dbu wide
#     between its block pin and the core it fails on PC_1 only; cut into two abutting pieces it passes;
#     a conditional inverter's PC2 connected to the phase net of its lower row fails on that net; to
#     its own row's it passes;
#   OpenRCX: one SPEF per rc corner with every net, total C min < nom < max;
#   the merged GDS: Magic drc(full) 0, KLayout sky130A_mr.drc 0, netgen LVS against the mapped netlist
#     expanded with the cells' xschem netlists (ports a0 .. co, PC_k, NC_k, VDD, VSS), property errors
#     included; a copy with a met2 bar across the PC_1 and PC_2 block pins fails LVS; a reference with
#     a conditional inverter's PC2 on its lower row's phase net fails LVS against the layout;
#   a PNG of the merged GDS.
# Gate cases of the router check: synthetic router logs and drt.rpt in the router's own format
# (build/tests/block_drt): one violation fails, zero passes, a log and report that disagree error.
source [file join $ox_root block block_lib.tcl]
set bdir [ox_scratch block]
set bcase [ox_scratch block_cases]

# ---- synthesis, levels, simulation ------------------------------------------------
ox_test "block: synthesis of block/$ox_blk(top).v uses every logic cell, no assign, no constant" {
    set blk_syn [ox_blk_synth $bdir]
    set blk_logic [lsort [dict keys [dict filter [ox_blk_cell_dirs] script {c p} {expr {"output" in [dict values $p]}}]]]
    set blk_used [lsort [dict keys [dict get $blk_syn cells]]]
    ox_expect {$blk_used eq $blk_logic} "the mapped netlist uses {$blk_used}, the library's logic cells are {$blk_logic}"
    string cat "[join [lmap {k v} [dict get $blk_syn cells] {string cat "$v $k"}] {, }], [dict get $blk_syn depth] levels"
}

ox_test "block gate: with ABC allowed every logic cell, it maps logic onto a cell the RTL places itself, and synthesis fails" {
    set blk_all [lsort [dict keys [dict filter [ox_blk_cell_dirs] script {c p} {expr {"output" in [dict values $p]}}]]]
    set blk_rc [catch {ox_blk_synth [file join $bcase synth_abc_all] "" $blk_all} blk_why]
    ox_expect {$blk_rc} "synthesis passed with ABC allowed {$blk_all}"
    ox_expect {[string match "*the RTL * instantiates*ABC may map onto*" $blk_why]} "synthesis failed for another reason: $blk_why"
    set blk_why
}

foreach {blk_case blk_what} {assign "an assign (a buffer)" const "a constant (a tie cell)"} {
    ox_test "block gate: synthesis of an RTL that needs $blk_what fails" {
        set blk_d [file join $bcase synth_$blk_case]
        set blk_rc [catch {ox_blk_synth $blk_d [file join $ox_root tests cases block_rtl_$blk_case.v]} blk_why]
        ox_expect {$blk_rc} "synthesis passed tests/cases/block_rtl_$blk_case.v"
        ox_expect {[string match "*cannot build*" $blk_why]} "synthesis failed for another reason: $blk_why"
        set blk_why
    }
}

ox_test "block: levels of tests/cases/block_levels.v as its comments work them out" {
    set blk_lv [ox_blk_levels [file join $ox_root tests cases block_levels.v]]
    set blk_want {x1 1 x2 1 x3 2 x4 3 x5 4 x6 2 c1 2 c2 4 c3 4 m1 3 m2 3 x7 4}
    ox_expect {[lsort -stride 2 $blk_lv] eq [lsort -stride 2 $blk_want]} "levels {$blk_lv}, want {$blk_want}"
    string cat $blk_lv
}

ox_test "block gate: a multiplexer whose select comes from the level of its data fails the levels" {
    set blk_f [file join $ox_root tests cases block_levels_mux_select.v]
    set blk_rc [catch {ox_blk_levels $blk_f} blk_why]
    ox_expect {$blk_rc} "ox_blk_levels passed $blk_f: [expr {$blk_rc ? "" : $blk_why}]"
    ox_expect {[string match "*m1 *select S_N comes from level 1 (x2), not strictly below its data A0 from level 1 (x1)*" $blk_why]} \
        "ox_blk_levels failed for another reason: $blk_why"
    set blk_why
}

ox_test "block: levels of the mapped netlist" {
    set blk_lv [ox_blk_read_levels [ox_blk_levels_file $bdir]]
    ox_expect {$blk_lv eq [ox_blk_levels [ox_blk_mapped $bdir]]} "[ox_blk_levels_file $bdir] differs from ox_blk_levels"
    join [lmap {k v} [ox_blk_level_cells $blk_lv] {string cat "$k: [llength $v]"}] {, }
}

ox_test "block: the mapped netlist and the RTL equal the behavioural model on every input vector (iverilog)" {
    set blk_sim [ox_blk_sim [ox_blk_mapped $bdir] [file join $bdir sim]]
    if {[llength [dict get $blk_sim mismatches]]} { ox_fail "mapped and RTL vs model: [join [dict get $blk_sim mismatches] {; }]" }
    string cat "[dict get $blk_sim vectors] vectors, all equal"
}

foreach {blk_case blk_what blk_from blk_to} {
    swapped "one NAND2 swapped for a NOR2" {oxrail__nand2_1} {oxrail__nor2_1}
    muxdata "the multiplexer's data A0 and A1 swapped" {(oxrail__mux2_1 \w+ \(\.A0\()(\w+)(\), \.A1\()(\w+)} {\1\4\3\2}
} {
    ox_test "block gate: the mapped netlist with $blk_what fails, naming a vector" {
        set blk_t [ox_read [ox_blk_mapped $bdir]]
        ox_expect {[regsub $blk_from $blk_t $blk_to blk_t] == 1} "no match for $blk_from in [ox_blk_mapped $bdir]"
        set blk_f [file join $bcase $blk_case.mapped.v]
        ox_write $blk_f $blk_t
        set blk_sim [ox_blk_sim $blk_f [file join $bcase sim_$blk_case]]
        set blk_bad [dict get $blk_sim mismatches]
        ox_expect {[llength $blk_bad]} "the simulation passed $blk_f"
        ox_expect {[regexp {^a0=[01] a1=[01] b0=[01] b1=[01] sub=[01]: model} [lindex $blk_bad 0]]} "the mismatch names no vector: [lindex $blk_bad 0]"
        string cat "[llength $blk_bad] of [dict get $blk_sim vectors] vectors differ, first: [lindex $blk_bad 0]"
    }
}

# ---- place and route ----------------------------------------------------------------
ox_test "block: place and route, one row per level, 0 detailed-route violations" {
    set blk_pnr [ox_blk_pnr $bdir]
    set blk_why [ox_blk_drt_problem $bdir]
    if {$blk_why ne ""} { ox_fail $blk_why }
    # the tap as well tap and as fill: every row filled site for site, so it runs unbroken
    ox_expect {[dict get $blk_pnr welltaps] > 0 && [dict get $blk_pnr fill_taps] > 0} \
        "[dict get $blk_pnr welltaps] well taps, [dict get $blk_pnr fill_taps] taps as fill"
    # every power clock pin: a pair a row of each cell (the conditional inverter has two)
    set blk_info [ox_blk_cell_info]
    set blk_nclk 0
    dict for {m n} [dict get $blk_pnr masters] {
        incr blk_nclk [expr {2 * $n * ([dict exists $blk_info $m] ? [llength [dict get $blk_info $m pairs]] : 1)}]
    }
    ox_expect {[dict get $blk_pnr clock_pins_connected] == $blk_nclk} \
        "[dict get $blk_pnr clock_pins_connected] power clock pins connected to phase rails, the cells have $blk_nclk"
    foreach blk_row [dict get $blk_pnr row_info] {
        ox_expect {[dict get $blk_row sites_filled] == [dict get $blk_pnr row_sites]} \
            "row [dict get $blk_row row]: [dict get $blk_row sites_filled] of [dict get $blk_pnr row_sites] sites filled"
    }
    string cat "[dict get $blk_pnr cells] cells ([join [lmap {k v} [dict get $blk_pnr masters] {string cat "$v $k"}] {, }]),\
        [dict get $blk_pnr rows] rows of [dict get $blk_pnr site], wirelength [dict get $blk_pnr wirelength_um] um, 0 violations"
}

ox_test "block: every cell of level k in row k (placed and routed DEF)" {
    set blk_lv [ox_blk_read_levels [ox_blk_levels_file $bdir]]
    foreach blk_def [list [ox_blk_file $bdir .placed.def] [ox_blk_file $bdir .def]] {
        set blk_p [ox_blk_row_check $blk_def $blk_lv]
        if {[llength $blk_p]} { ox_fail "[file tail $blk_def]: [join $blk_p {; }]" }
    }
    string cat "[dict size $blk_lv] cells in the rows of their levels"
}

# Copy of the routed DEF with instance INST's placement moved by DX sites and DY rows, and its
# orientation set to ORIENT (a DEF orientation, N or FS) when given.
proc ox_blk_def_moved {inst dx dy name {orient ""}} {
    global bdir bcase ox
    set t [ox_read [ox_blk_file $bdir .def]]
    set exp "(\\n\\s*-\\s+$inst\\s+\\S+\\s+\\+\\s+PLACED\\s+\\(\\s*)(-?\\d+)\\s+(-?\\d+)(\\s*\\)\\s+)(\\S+)"
    if {![regexp $exp $t - - x y - o]} { error "no placed $inst in [ox_blk_file $bdir .def]" }
    set x2 [expr {$x + round($dx * $ox(site_w) * 1000)}]
    set y2 [expr {$y + round($dy * $ox(height) * 1000)}]
    if {$orient eq ""} { set orient $o }
    if {[regsub $exp $t "\\1$x2 $y2\\4$orient" t] != 1} { error "could not move $inst" }
    set f [file join $bcase $name.def]
    ox_write $f $t
    return $f
}

# The first instance of each kind in the levels: a one-row cell, the multiplexer, the conditional
# inverter (none when synthesis failed: the cases below then fail on it).
set blk_lv {}
set blk_first [dict create]
set blk_top 0
catch {
    set blk_lv [ox_blk_read_levels [ox_blk_levels_file $bdir]]
    set blk_nl [ox_blk_netlist [ox_blk_mapped $bdir]]
    foreach {blk_i blk_l} $blk_lv {
        set blk_m [dict get $blk_nl insts $blk_i master]
        set blk_kind [expr {$blk_m in {oxrail__mux2_1 oxrail__cinv_1} ? $blk_m : "a one-row cell"}]
        if {![dict exists $blk_first $blk_kind]} { dict set blk_first $blk_kind $blk_i }
    }
    set blk_top [tcl::mathfunc::max {*}[dict values $blk_lv]]
}
foreach blk_kind {"a one-row cell" oxrail__mux2_1 oxrail__cinv_1} {
    ox_test "block gate: $blk_kind moved to the next row fails the row check; moved a site along its row it passes" {
        ox_expect {[dict exists $blk_first $blk_kind]} "the block has no $blk_kind"
        set blk_i [dict get $blk_first $blk_kind]
        # up a row, or down from the top row
        set blk_dy [expr {[dict get $blk_lv $blk_i] < $blk_top ? 1 : -1}]
        set blk_p [ox_blk_row_check [ox_blk_def_moved $blk_i 0 $blk_dy row_moved_$blk_i] $blk_lv]
        ox_expect {[llength $blk_p] == 1} "moved $blk_i by $blk_dy row: [llength $blk_p] problems ({$blk_p}), want 1"
        ox_expect {[string match "$blk_i (level *) is in row *" [lindex $blk_p 0]]} "the problem does not name $blk_i's row: $blk_p"
        set blk_q [ox_blk_row_check [ox_blk_def_moved $blk_i 1 0 site_right_$blk_i] $blk_lv]
        ox_expect {![llength $blk_q]} "moved $blk_i one site along its row: $blk_q"
        string cat "[lindex $blk_p 0]; a site along its row passes"
    }
}
ox_test "block gate: the conditional inverter mirrored (MX) in place fails the row check" {
    ox_expect {[dict exists $blk_first oxrail__cinv_1]} "the block has no oxrail__cinv_1"
    set blk_i [dict get $blk_first oxrail__cinv_1]
    set blk_p [ox_blk_row_check [ox_blk_def_moved $blk_i 0 0 mirrored_$blk_i FS] $blk_lv]
    ox_expect {[llength $blk_p] == 1 && [string match "$blk_i (level *) is placed MX in row *, whose orientation is R0" [lindex $blk_p 0]]} \
        "mirrored $blk_i: {$blk_p}"
    lindex $blk_p 0
}

ox_test "block: check_power_grid connects VDD, VSS and every phase net" {
    set blk_pg [ox_blk_power_grid $bdir]
    set blk_bad [dict filter $blk_pg script {k v} {expr {![dict get $v ok]}}]
    if {[dict size $blk_bad]} { ox_fail "not connected: [join [lmap {k v} $blk_bad {string cat "$k [dict get $v detail]"}] {; }]" }
    string cat "[dict size $blk_pg] nets connected: [join [dict keys $blk_pg] { }]"
}

ox_test "block gate: PC_1's rail cut 1 dbu wide fails check_power_grid on PC_1 only; cut with no gap passes" {
    set blk_past [ox_blk_power_grid $bdir {cut PC_1 1} [file join $bcase pg_cut1]]
    set blk_bad [dict keys [dict filter $blk_past script {k v} {expr {![dict get $v ok]}}]]
    ox_expect {$blk_bad eq "PC_1"} "with PC_1's rail cut, the nets that fail are {$blk_bad}, want {PC_1}"
    set blk_in [ox_blk_power_grid $bdir {cut PC_1 0} [file join $bcase pg_cut0]]
    set blk_bad0 [dict keys [dict filter $blk_in script {k v} {expr {![dict get $v ok]}}]]
    ox_expect {![llength $blk_bad0]} "with PC_1's rail in two abutting pieces, {$blk_bad0} fail"
    string cat "cut: PC_1 [dict get $blk_past PC_1 detail]; abutting pieces: all connected"
}

# the conditional inverter's upper pair (PC2, its level-2 half in row k) named onto row k-1's phase net
set blk_ci [expr {[dict exists $blk_first oxrail__cinv_1] ? [dict get $blk_first oxrail__cinv_1] : "(no cinv)"}]
set blk_ck [expr {[dict exists $blk_lv $blk_ci] ? [dict get $blk_lv $blk_ci] : 0}]
ox_test "block gate: $blk_ci's PC2 connected to PC_[expr {$blk_ck - 1}] (its lower row's phase) fails check_power_grid on that net; to PC_$blk_ck it passes" {
    set blk_low PC_[expr {$blk_ck - 1}]
    set blk_past [ox_blk_power_grid $bdir [list reconnect $blk_ci PC2 $blk_low] [file join $bcase pg_pc2_low]]
    set blk_bad [dict keys [dict filter $blk_past script {k v} {expr {![dict get $v ok]}}]]
    ox_expect {$blk_bad eq $blk_low} "with $blk_ci/PC2 on $blk_low, the nets that fail are {$blk_bad}, want {$blk_low}"
    set blk_in [ox_blk_power_grid $bdir [list reconnect $blk_ci PC2 PC_$blk_ck] [file join $bcase pg_pc2_own]]
    set blk_bad0 [dict keys [dict filter $blk_in script {k v} {expr {![dict get $v ok]}}]]
    ox_expect {![llength $blk_bad0]} "with $blk_ci/PC2 on PC_$blk_ck (its own row), {$blk_bad0} fail"
    string cat "$blk_ci/PC2 on $blk_low: $blk_low [dict get $blk_past $blk_low detail]; on PC_$blk_ck: all connected"
}

ox_test "block: OpenRCX SPEF per rc corner, every net, C min < nom < max" {
    set blk_rcx [ox_blk_rcx $bdir]
    set blk_c [dict create]
    dict for {rc x} $blk_rcx { dict set blk_c $rc [dict get $x total_pf] }
    foreach {lo hi} {min nom nom max} {
        if {[dict exists $blk_c $lo] && [dict exists $blk_c $hi]} {
            ox_expect {[dict get $blk_c $lo] < [dict get $blk_c $hi]} \
                "total net C of rc corner $lo ([dict get $blk_c $lo] pF) is not below $hi ([dict get $blk_c $hi] pF)"
        }
    }
    join [lmap {rc x} $blk_rcx {format "%s %d nets %.2f fF" $rc [dict get $x nets] [expr {[dict get $x total_pf] * 1000}]}] {, }
}

# Router check gate cases. Each case: the log's last "Number of violations", the report's entries.
set drt_dir [ox_scratch block_drt]
proc ox_drt_case {dir counts nrpt} {
    file mkdir $dir
    set log "\[INFO DRT-0194\] Start detail routing.\n"
    set i 0
    foreach n $counts {
        append log "\[INFO DRT-0195\] Start ${i}th optimization iteration.\n"
        append log "    Completing 100% with $n violations.\n    elapsed time = 00:00:00, memory = 163.08 (MB).\n"
        append log "\[INFO DRT-0199\]   Number of violations = $n.\n"
        if {$n} { append log "Viol/Layer        met1\nShort            [format %4d $n]\n" }
        incr i
    }
    append log "Total wire length = 102 um.\n"
    ox_write [file join $dir pnr.log] $log
    set rpt ""
    for {set k 0} {$k < $nrpt} {incr k} {
        append rpt "violation type: Short\n\tsrcs: net:n2[expr {$k % 10}] net:VDD\n"
        append rpt "\tbbox = ( 13.9600, 12.0000 ) - ( 14.1000, 12.4800 ) on Layer met1\n"
    }
    ox_write [file join $dir drt.rpt] $rpt
    return $dir
}

ox_test "block gate: one detailed-route violation fails" {
    set d [ox_drt_case [file join $drt_dir one] {3 1} 1]
    set why [ox_blk_drt_problem $d]
    ox_expect {$why ne ""} "the router check passed a log and drt.rpt with one violation ($d)"
    ox_expect {[string match "1 detailed-route violations*Short*" $why]} "the router check did not name the violation: $why"
    set why
}

ox_test "block gate: zero detailed-route violations pass" {
    set d [ox_drt_case [file join $drt_dir zero] {3 1 0} 0]
    set why [ox_blk_drt_problem $d]
    ox_expect {$why eq ""} "the router check failed a clean log and empty drt.rpt ($d): $why"
    string cat "0 violations after 3 iterations (3, 1, 0): passes"
}

ox_test "block gate: a log and drt.rpt that disagree are an error" {
    set d [ox_drt_case [file join $drt_dir disagree] {1 0} 1]
    ox_expect {[catch {ox_blk_drt_problem $d} why]} "the router check accepted log 0 with a report of 1 ($d)"
    ox_expect {[string match "*says 0 violations*lists 1*" $why]} "unexpected message: $why"
    set why
}

# ---- the merged GDS -----------------------------------------------------------------
ox_test "block: Magic $ox_magic_drc_style 0 on the merged GDS" {
    ox_blk_merge $bdir
    set blk_r [ox_blk_magic_drc $bdir]
    if {[dict get $blk_r count] != 0} {
        ox_fail "Magic [dict get $blk_r style]: [dict get $blk_r count] errors: [join [dict get $blk_r rules] {; }]"
    }
    string cat "Magic [dict get $blk_r style] 0 errors on [file tail [ox_blk_file $bdir .gds]]"
}
# The same gate fed the row of ../shared/cases/c-7-drc-full-style (tap, 24 inverters, tap), flattened
# under the block's name as the merged GDS of a folder of its own: only the full style flags its
# latch-up distances (drc(fast) and the KLayout deck find nothing).
ox_test "block gate: the merged GDS's Magic DRC flags LU.2 and LU.3 on the row of ../shared/cases/c-7-drc-full-style" {
    set c7 [file normalize [file join $ox_root .. shared cases c-7-drc-full-style row_tap_inv24_tap.gds]]
    ox_expect {[file readable $c7]} "$c7: no such case file"
    set d [file join $bcase c7]
    file mkdir $d
    ox_run $d [file join $d flatten.log] $::env(PYTHON_EXE) [file join $ox_root scripts gds_flatten.py] \
        $c7 [ox_blk_file $d .gds] row_tap_inv24_tap $ox_blk(top)
    set r [ox_blk_magic_drc $d]
    set rules [lsort -unique [lmap x [dict get $r rules] {lindex $x 1}]]
    ox_expect {[dict get $r style] eq "drc(full)" && [dict get $r count] > 0 && $rules eq {LU.2 LU.3}} \
        "Magic [dict get $r style]: [dict get $r count] errors: [join [dict get $r rules] {; }], want LU.2 and LU.3 only"
    string cat "Magic [dict get $r style]: [dict get $r count] errors: [join [dict get $r rules] {; }]"
}

ox_test "block: KLayout sky130A_mr.drc 0 on the merged GDS" {
    set blk_r [ox_blk_klayout_drc $bdir]
    if {[dict get $blk_r count] != 0} {
        ox_fail "KLayout sky130A_mr.drc: [dict get $blk_r count] errors: [join [lmap {k v} [dict get $blk_r rules] {string cat "$v $k"}] {; }]"
    }
    string cat "KLayout sky130A_mr.drc (feol beol offgrid floating_met) 0 errors"
}

ox_test "block: netgen LVS of the merged GDS against the mapped netlist, per-level phase nets" {
    set blk_r [ox_blk_lvs $bdir]
    if {![dict get $blk_r ok]} {
        ox_fail "netgen: [dict get $blk_r result] [dict get $blk_r why] (see [dict get $blk_r report])"
    }
    string cat "netgen: circuits match uniquely ([dict get $blk_r devices] devices), ports [join [dict get $blk_r ports] { }]"
}

ox_test "block gate: a met2 bar across the PC_1 and PC_2 block pins fails LVS" {
    set blk_sm [ox_blk_summary $bdir]
    set blk_y1 [lindex [dict get $blk_sm phase_rails PC_1] 0]
    set blk_y2 [lindex [dict get $blk_sm phase_rails PC_2] 1]
    set blk_x2 [expr {min(0.5, [dict get $blk_sm clock_pin_length])}]
    set blk_g [ox_blk_paint_gds [ox_blk_file $bdir .gds] [file join $bcase shorted.gds] metal2 \
        [list 0 $blk_y1 $blk_x2 $blk_y2] [file join $bcase paint]]
    set blk_r [ox_blk_lvs $bdir $blk_g [file join $bcase lvs_shorted]]
    ox_expect {![dict get $blk_r ok]} "LVS passed $blk_g, with PC_1 and PC_2 shorted"
    string cat "PC_1 shorted to PC_2: [dict get $blk_r result] [dict get $blk_r why]"
}

ox_test "block gate: a reference with $blk_ci's PC2 on PC_[expr {$blk_ck - 1}] (its lower row's phase) fails LVS" {
    set blk_r [ox_blk_lvs $bdir "" [file join $bcase lvs_pc2_low] [dict create $blk_ci [list PC2 PC_[expr {$blk_ck - 1}]]]]
    ox_expect {![dict get $blk_r ok]} "LVS passed the layout against a reference with $blk_ci/PC2 on PC_[expr {$blk_ck - 1}]"
    string cat "$blk_ci/PC2 on PC_[expr {$blk_ck - 1}] in the reference: [dict get $blk_r result] [dict get $blk_r why]"
}

ox_test "block: PNG of the merged GDS (KLayout)" {
    set blk_png [ox_blk_png $bdir]
    ox_expect {[file size $blk_png] > 1000} "$blk_png is [file size $blk_png] bytes"
    string cat "[file tail $blk_png], [file size $blk_png] bytes"
}
