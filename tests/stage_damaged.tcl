# Stage damaged: copies of the real cells and views, each damaged in one way, that the checks
# must catch. Made in build/tests/damaged/<case>/ from the freshly built cells; nothing else is touched.
set cdir [file join $ox_root build cells]
set inv oxrail__inv_1
set tap oxrail__tap_1

# 1. A spacing cut below its rule: the pull-up source li1 column drawn down to 0.085 um from
#    the A pad (li.3 asks 0.17). Both DRC tools, in tap | inv | tap, must flag it.
set d [ox_damaged damaged/li_spacing $inv {paint locali 0.39 3.40 0.56 3.82}]
ox_drc_contexts $d $d [list $inv] $tap
ox_test "damaged li1 spacing: Magic DRC flags it" {
    if {![catch {ox_chk_magic_drc $d row_$inv} res]} { ox_fail "passed: $res" }
    ox_expect {[string match "*li.3*" $res]} "failed, but not on li.3: $res"
    set res
}
ox_test "damaged li1 spacing: KLayout DRC flags it" {
    if {![catch {ox_chk_klayout_drc [file join $d row_$inv.gds] 1} res]} { ox_fail "passed: $res" }
    ox_expect {[string match "*li.3*" $res]} "failed, but not on li.3: $res"
    set res
}

# 2. The planted faults of tests/cases/*.edits (ox_fault_cases), among them the inverter's drain link
#    cut and its input's only poly contact removed: each copy fails every check its "# fails:" lines
#    name (LVS: netgen; sim: the extracted simulation at tt).
foreach fc [ox_fault_cases] {
    set c [dict get $fc cell]
    set d [ox_damaged damaged/[dict get $fc name] $c [dict get $fc edits]]
    ox_magic $d out.log [file join $ox_root scripts magic_out.tcl] $c lvs rc
    foreach chk [dict get $fc fails] {
        ox_test "damaged $c: [dict get $fc fault]: $chk fails" {
            if {$chk eq "LVS"} {
                set rc [catch {ox_chk_lvs $d $c [file join $d $c.lvs.spice] [file join $ox_root build sch $c.spice]} res]
            } else {
                set rc [catch {ox_chk_sim $c [file join $d $c.rc.spice] tt [file join $d sim]} res]
            }
            if {!$rc} { ox_fail "passed: $res" }
            set res
        }
    }
}

# 3. The tap's n-tap contact removed: the tap DC test fails.
set d [ox_damaged damaged/tap_no_ntap $tap {erase nsubdiffcont 0.0 5.5 0.46 6.12}]
ox_test "damaged: n-tap contact removed: tap DC test fails" {
    if {![catch {ox_chk_tap_dc $d $tap} res]} { ox_fail "passed: $res" }
    set res
}

# 4. A LEF pin moved off its shape: the committed LEF's A pin moved 0.5 um right.
set d [ox_scratch damaged/lef_pin]
set lef [ox_read [file join $ox_root views oxrail.lef]]
set pin [regexp -inline {PIN A\n(?:[^\n]*\n)*?\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $lef]
lassign $pin whole x1 y1 x2 y2
set moved [string map [list "RECT $x1 $y1 $x2 $y2 ;" [format "RECT %.3f %s %.3f %s ;" [expr {$x1 + 0.5}] $y1 [expr {$x2 + 0.5}] $y2]] $whole]
ox_write [file join $d oxrail.lef] [string map [list $whole $moved] $lef]
ox_test "damaged: LEF pin A moved off its shape: LEF checks fail" {
    ox_expect {$whole ne $moved} "could not find pin A's RECT in views/oxrail.lef"
    set r {}
    if {![catch {ox_chk_lef_pins [file join $d oxrail.lef] $inv [file join $cdir $inv.mag]} res]} { ox_fail "pin check passed: $res" }
    lappend r $res
    if {![catch {ox_chk_same_file [file join $d oxrail.lef] [file join $ox_root views oxrail.lef]} res]} { ox_fail "equality check passed: $res" }
    lappend r $res
    join $r " / "
}

# 5. A Liberty delay halved, and an attribute dropped: the Liberty comparison fails.
set d [ox_scratch damaged/lib]
ox_test "damaged: one Liberty delay halved (and one attribute dropped): Liberty check fails" {
    set new [file join $ox_root build views oxrail__tt_025C_1v80.lib]
    ox_expect {[file exists $new]} "$new is missing"
    set t [ox_read $new]
    # halve the first number of the first cell_fall values
    ox_expect {[regexp -indices {cell_fall \("[^"]*"\) \{[^\}]*?values\("([0-9.]+)} $t - idx]} "$new: no cell_fall values"
    lassign $idx a b
    set v [string range $t $a $b]
    set t [string replace $t $a $b [format %.6f [expr {$v / 2.0}]]]
    set bad [file join $d halved.lib]
    ox_write $bad $t
    ox_expect {[llength [ox_lib_compare $new $new]] == 0} "ox_lib_compare finds mismatches between $new and itself"
    set mm [ox_lib_compare $new $bad]
    ox_expect {[llength $mm] == 1} "expected 1 mismatch for one halved delay, got [llength $mm]: [lrange $mm 0 2]"
    # and a structural change (a dropped attribute)
    set t2 [regsub {\n\s*rise_capacitance : [^;]*;} [ox_read $new] ""]
    ox_write [file join $d dropped.lib] $t2
    set mm2 [ox_lib_compare $new [file join $d dropped.lib]]
    ox_expect {[llength $mm2] >= 1} "a dropped rise_capacitance went unnoticed"
    return "caught: [lindex $mm 0] | [lindex $mm2 0]"
}


# 6. Independent benches (tests/stage_bench.tcl, tests/bench/compare.tcl): mutated copies of the committed tt
#    Liberty and of reports/characterisation.md must each fail the bench comparison, with new mismatches on
#    the mutated entry only; the unmutated files pass; every bench gate fails just past its limit and passes
#    just inside it. No re-simulation: the comparisons use the results the bench stage saved
#    (build/tests/bench/results.tcl); without them every case below fails saying so.
source [file join $ox_root tests bench compare.tcl]
set bn_dmg [ox_scratch damaged/bench]
set bn_dR ""
catch {set bn_dR [bn_load]} bn_dR_err
proc bn_dmg_R {} {
    if {$::bn_dR eq ""} { ox_fail $::bn_dR_err }
    return $::bn_dR
}
set bn_lib0 [bn_lib_file tt]
set bn_rep0 [bn_report_file]

# Mismatch records of a Liberty (corner tt) or report file.
proc bn_dmg_cmp {what file} {
    if {$what eq "lib"} { return [bn_cmp_lib $file tt [bn_dmg_R]] }
    return [bn_cmp_report $file [bn_dmg_R]]
}
# Case: FILE (a mutated copy) must fail with new mismatches (not in the unmutated file's) on every kind of
# KINDS and on no other kind.
proc bn_dmg_check {what file kinds} {
    set base [lmap r [bn_fails [bn_dmg_cmp $what [expr {$what eq "lib" ? $::bn_lib0 : $::bn_rep0}]]] {lindex $r 2}]
    set new [lmap r [bn_fails [bn_dmg_cmp $what $file]] { expr {[lindex $r 2] in $base ? [continue] : $r} }]
    if {![llength $new]} { ox_fail "the mutated copy passes the comparison (no new mismatch)" }
    set got [lsort -unique [lmap r $new {lindex $r 1}]]
    foreach k $kinds {
        if {$k ni $got} {
            set pre [lmap r [bn_fails [bn_dmg_cmp $what [expr {$what eq "lib" ? $::bn_lib0 : $::bn_rep0}]]] { expr {[lindex $r 1] eq $k ? [lindex $r 2] : [continue]} }]
            ox_fail "no new mismatch on $k (new: [join $got {, }])[expr {[llength $pre] ? "; the unmutated file already mismatches on $k" : ""}]"
        }
    }
    foreach k $got { if {$k ni $kinds} { ox_fail "a mismatch on $k too, which was not mutated: [bn_rec_text [lindex $new [lsearch -index 1 $new $k]]]" } }
    return "caught: [join [lmap r [lrange $new 0 1] {bn_rec_text $r}] {; }][expr {[llength $new] > 2 ? " (+[expr {[llength $new] - 2}])" : ""}]"
}
# Liberty edits. The first group NAME ( ... ) { ... values( ... ) } after the first "cell (" with a pin:
# every number of its values scaled by F.
proc bn_dmg_scale_table {t name f} {
    if {![regexp -indices "\\m$name \\(\"\[^\"\]*\"\\) \\{\[^\\}\]*?values\\((\[^;\]*)\\);" $t - idx]} { error "no $name table" }
    lassign $idx a b
    set v [string range $t $a $b]
    set v [regsub -all {[-+]?\d+\.\d*(?:[eE][-+]?\d+)?} $v {[format %.6g [expr {\0 * $f}]]}]
    return [string replace $t $a $b [subst -nobackslashes -novariables [string map [list {$f} $f] $v]]]
}
proc bn_dmg_swap {t a b} {
    return [string map [list "\x02" $b "\x01" $a] [regsub -all "\\m$b \\(" [regsub -all "\\m$a \\(" $t "\x02 ("] "\x01 ("]]
}
set bn_libcases {
    "a table times 2 (cell_rise)" {cell_rise} {bn_dmg_scale_table $t cell_rise 2}
    "a table times 0.5 (fall_transition)" {fall_transition} {bn_dmg_scale_table $t fall_transition 0.5}
    "cell_rise <-> cell_fall" {cell_rise cell_fall} {bn_dmg_swap $t cell_rise cell_fall}
    "rise_transition <-> fall_transition" {rise_transition fall_transition} {bn_dmg_swap $t rise_transition fall_transition}
    "rise_power <-> fall_power" {rise_power fall_power} {bn_dmg_swap $t rise_power fall_power}
    "timing_sense flipped" {timing_sense} {
        if {![regexp {timing_sense : (\w+);} $t - s]} { error "no timing_sense" }
        set flip [expr {$s eq "negative_unate" ? "positive_unate" : "negative_unate"}]
        regsub {timing_sense : \w+;} $t "timing_sense : $flip;"
    }
    "pin capacitance set to the smaller of rise/fall" {capacitance} {
        if {![regexp -indices {\n(\s*)capacitance : ([0-9.eE+-]+);\s*rise_capacitance : ([0-9.eE+-]+);\s*fall_capacitance : ([0-9.eE+-]+);} $t - - ci ri fi]} {
            error "no capacitance / rise_capacitance / fall_capacitance lines"
        }
        set m [expr {min([string range $t {*}$ri], [string range $t {*}$fi])}]
        string replace $t {*}$ci [format %.6f $m]
    }
    "a leakage when swapped" {leakage_power} {
        set w [regexp -all -inline -indices {when : "([^"]*)";} $t]
        if {[llength $w] < 4} { error "fewer than 2 leakage whens" }
        lassign [lindex $w 1] a1 b1; lassign [lindex $w 3] a2 b2
        set w1 [string range $t $a1 $b1]; set w2 [string range $t $a2 $b2]
        string replace [string replace $t $a2 $b2 $w1] $a1 $b1 $w2
    }
}
ox_test "damaged bench: unmutated [file tail $bn_lib0] passes the bench comparison" {
    set bad [bn_fails [bn_dmg_cmp lib $bn_lib0]]
    if {[llength $bad]} { ox_fail "[llength $bad] mismatches: [join [lmap r [lrange $bad 0 2] {bn_rec_text $r}] {; }]" }
    set n [llength [bn_dmg_cmp lib $bn_lib0]]
    format "%d entries agree" $n
}
set bn_k 0
foreach {title kinds edit} $bn_libcases {
    ox_test "damaged bench Liberty: $title fails on $kinds" {
        set t [ox_read $bn_lib0]
        set m [apply [list t $edit] $t]
        ox_expect {$m ne $t} "the edit changed nothing"
        set f [file join $bn_dmg lib[incr bn_k].lib]
        ox_write $f $m
        bn_dmg_check lib $f $kinds
    }
}

# Report edits: the cell in column COL of the first row of the first table whose header holds COL and
# whose row matches ROWPAT, scaled by F.
proc bn_dmg_md {text col rowpat f} {
    set lines [split $text \n]
    set hdr ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string index $l 0] ne "|"} { set hdr ""; continue }
        set cells [lmap x [split [string trim $l |] |] { string trim $x }]
        if {$hdr eq ""} { set hdr $cells; continue }
        set k [lsearch -exact $hdr $col]
        if {$k < 0 || ![string match $rowpat $l]} continue
        set v [lindex $cells $k]
        if {![string is double -strict $v]} continue
        set cells [lreplace $cells $k $k [format %.4g [expr {$v * $f}]]]
        return [join [lreplace $lines $i $i "| [join $cells { | }] |"] \n]
    }
    error "no row '$rowpat' with a number in column '$col'"
}
set bn_repcases {
    "a Bennett sweep value times 2" {{Bennett dissipated fJ}} {bn_dmg_md $t "1 ns" "*| dissipated fJ |*" 2}
    "a delay times 0.5" {{tpLH ps}} {bn_dmg_md $t "tpLH ps" "| oxrail__*" 0.5}
    "a parked leakage times 2" {{parked leakage}} {bn_dmg_md $t "leakage pW" "*| PC = NC =*" 2}
}
ox_test "damaged bench: unmutated reports/characterisation.md passes the bench comparison" {
    set bad [bn_fails [bn_dmg_cmp rep $bn_rep0]]
    if {[llength $bad]} { ox_fail "[llength $bad] mismatches: [join [lmap r [lrange $bad 0 2] {bn_rec_text $r}] {; }]" }
    format "%d figures agree" [llength [bn_dmg_cmp rep $bn_rep0]]
}
foreach {title kinds edit} $bn_repcases {
    ox_test "damaged bench report: $title fails on $kinds" {
        set t [ox_read $bn_rep0]
        set m [apply [list t $edit] $t]
        set f [file join $bn_dmg rep[incr bn_k].md]
        ox_write $f $m
        bn_dmg_check rep $f $kinds
    }
}

# Every gate just past its limit (1.1 x, both sides: fails) and just inside (0.9 x: passes), on a value of
# the bench's own results.
proc bn_dmg_sample {R gate} {
    set cell [lindex [bn_logic_cells] 0]
    set c [bn_cell $cell]
    set pin [lindex [lmap p [dict get $c inputs] { expr {[llength [bn_arc_states $c $p]] ? $p : [continue]} }] 0]
    set t [dict get $R timing $cell tt $pin [lindex [bn_arc_states $c $pin] 0] [bn_ref]]
    set lk [lindex [dict get $R leak $cell tt] 0]
    set b [lindex [lsort -real [lmap {T v} [dict get $R bennett $cell 0] {expr {([dict get $v ep] + [dict get $v eb]) * 1e15}}]] 0]
    switch $gate {
        delay      { dict get $t cell_rise }
        transition { dict get $t rise_transition }
        cap        { dict get $t rise_cap }
        power      { dict get $t fall_power }
        leak       { expr {$lk * 1e9} }
        rep_delay  { expr {[dict get $t cell_fall] * 1e3} }
        rep_cap    { expr {[dict get $t fall_cap] * 1e3} }
        rep_energy { expr {[dict get $t energy] * 1e3} }
        rep_leak   { expr {$lk * 1e12} }
        ben_energy - min_energy - min_side { set b }
        ben_resid  { dict get [lindex [dict values [dict get $R bennett $cell 0]] 0] y }
        parked     { expr {[lindex [dict get $R parked $cell] 0] * 1e12} }
        leak_part  { expr {[lindex [dict get $R parts full $cell tt] 0 1] * 1e12} }
        default    { error "no sample for gate $gate" }
    }
}
foreach gate [dict keys $bn_tol] {
    ox_test "damaged bench gate $gate: 1.1 x its limit fails on both sides, 0.9 x passes" {
        set S [bn_dmg_sample [bn_dmg_R] $gate]
        set L [bn_limit $gate $S]
        set out {}
        foreach sg {1 -1} {
            if {$gate eq "min_side"} {
                # one-sided: the neighbour's energy below the reported minimum S
                ox_expect {![bn_not_below [expr {$S - 1.1 * $L}] [format %.17g $S]]} "min_side: 1.1 x below passes"
                ox_expect {[bn_not_below [expr {$S - 0.9 * $L}] [format %.17g $S]]} "min_side: 0.9 x below fails"
                ox_expect {[bn_not_below [expr {$S + 10 * $L}] [format %.17g $S]]} "min_side: above the minimum fails"
                break
            }
            lassign [bn_within $gate [format %.17g [expr {$S + $sg * 1.1 * $L}]] $S] ok1
            lassign [bn_within $gate [format %.17g [expr {$S + $sg * 0.9 * $L}]] $S] ok2
            ox_expect {!$ok1} "[expr {$sg > 0 ? "+" : "-"}]1.1 x limit passes ($S, limit $L)"
            ox_expect {$ok2} "[expr {$sg > 0 ? "+" : "-"}]0.9 x limit fails ($S, limit $L)"
        }
        format "%.6g +- %.3g (%s)" $S $L [dict get $bn_tol $gate unit]
    }
}
ox_test "damaged bench gate limits (transition <= max_transition): just over fails, just under passes" {
    set m $::ox_limit(max_transition_ns)
    ox_expect {![bn_under_limit [expr {$m * 1.001}] $m]} "1.001 x max_transition passes"
    ox_expect {[bn_under_limit [expr {$m * 0.999}] $m]} "0.999 x max_transition fails"
    format "limit %s ns" $m
}
ox_test "damaged bench gate Liberty limit attributes (above 0, no looser than tech/signoff.tcl): 1.001 x, 0 and below fail; the library's and 0.999 x pass" {
    set out {}
    foreach key {max_transition_ns max_capacitance_pf} {
        set L $::ox_limit($key)
        foreach {fig ok} [list [format %.6f [expr {1.001 * $L}]] 0 0 0 -$L 0 "" 0 [format %.6f $L] 1 [format %.6f [expr {0.999 * $L}]] 1] {
            ox_expect {[lindex [bn_rec_le $key x $fig $L] 0] == $ok} "$key '$fig' against $L: expected [expr {$ok ? "pass" : "fail"}]"
        }
        lappend out "$key <= $L"
    }
    join $out ", "
}
