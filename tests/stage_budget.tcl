# Stage budget: a count budget, not a clock. Each cell's ngspice work (transient time points x circuit
# equations: scripts/oxrail.tcl ox_spice_work), summed over the stages' ledgers
# (build/tests/ledger/<stage>.txt, written by both runners; the runs that ran, a reused one costs nothing),
# must stay within tests/budget.tcl, calibrated by tests/calibrate_budget.tcl so that the roster of
# ../shared/spec/library.tcl fits the CI's hour on 2 cores. (A run's own start-up, 0.05 s with the model
# include, is no count of its own: the calibration leaves it in the other time a cell.) Decks of no cell
# (the kit's, the block's) are the fixed part of that calibration and have no budget here. A cell past
# the budget is listed, not failed, while UNMET.md holds a row `CELL count budget` (bn-style scope:
# without the row it fails again).
# Gate cases: synthetic ledgers in build/tests/budget/, one past and at and one inside, a cell past among
# cells within, reused runs and decks of no cell not counted, two stages summed, a malformed line, the
# UNMET.md scope (the row's cell listed, another cell and no row failed).
source [file join $ox_root tests budget.tcl]
set bud_dir [ox_scratch budget]

# Failure texts of the per-cell TOTALS (ox_ledger_totals) against the budget WORK, a cell a text.
proc ox_budget_judge {totals work} {
    set bad {}
    dict for {c t} $totals {
        if {$c eq "-"} continue
        set p [lindex $t 1]
        if {$p > $work} { lappend bad "$c: work $p (time points x equations), budget $work (tests/budget.tcl)" }
    }
    return $bad
}
# The cells of UNMET.md's rows `CELL count budget` (read from TEXT, UNMET.md's): theirs is a figure not yet
# met, listed by the stage instead of failed.
proc ox_budget_unmet {text} {
    lmap {- c} [regexp -all -inline -line {^\|\s*`(oxrail__\w+) count budget`} $text] { set c }
}
# The verdict on cell CELL's TOTAL {runs work reused} against WORK, with UNMET cells UNMET: {ok text}.
proc ox_budget_verdict {cell total work unmet} {
    set bad [ox_budget_judge [dict create $cell $total] $work]
    lassign $total r p u
    set text [format "%d runs, work %d (%d more reused)" $r $p $u]
    if {![llength $bad]} { return [list 1 $text] }
    if {$cell in $unmet} { return [list 1 "[lindex $bad 0]: listed in UNMET.md (`$cell count budget`), not failed"] }
    return [list 0 [lindex $bad 0]]
}
# The ledger lines of FILES, in order.
proc ox_budget_lines {files} {
    set all {}
    foreach f $files { set all [concat $all [ox_ledger_read $f]] }
    return $all
}

# ---- the measured run
set bud_files [lsort [lsearch -all -inline -not [glob -nocomplain [file join $ox_root build tests ledger *.txt]] */budget.txt]]
ox_test "budget: the calibration's roster is the cells of ../shared/spec/library.tcl" {
    set f [file normalize [file join $ox_root .. shared spec library.tcl]]
    ox_expect {[file readable $f]} "$f: no such specification"
    set n [apply {{f} { source $f; array size spec_cell }} $f]
    ox_expect {$n == $ox_budget(roster)} "tests/budget.tcl: roster $ox_budget(roster), the specification has $n cells"
    format "%d cells" $n
}
ox_test "budget: the stages' ledgers (build/tests/ledger)" {
    set with {}
    foreach f $bud_files { if {[llength [ox_ledger_read $f]]} { lappend with [file rootname [file tail $f]] } }
    ox_expect {[llength $with]} "no ngspice run in build/tests/ledger (run the stages that run ngspice first)"
    format "%d ngspice runs in %s" [llength [ox_budget_lines $bud_files]] [join $with { }]
}
set bud_totals [ox_ledger_totals [ox_budget_lines $bud_files]]
set bud_unmet [ox_budget_unmet [ox_read [file join $ox_root UNMET.md]]]
foreach cell [dict keys [ox_cells]] {
    ox_test "budget $cell: work at most $ox_budget(work) (time points x equations)" {
        set t [expr {[dict exists $bud_totals $cell] ? [dict get $bud_totals $cell] : {0 0 0}}]
        lassign [ox_budget_verdict $cell $t $ox_budget(work) $bud_unmet] ok text
        if {!$ok} { ox_fail $text }
        set text
    }
}
if {[dict exists $bud_totals -]} {
    ox_test "budget: decks of no cell (the fixed part, not judged)" {
        lassign [dict get $bud_totals -] r p u
        format "%d runs, work %d (%d more reused)" $r $p $u
    }
}

# ---- the calibration (tests/calibrate_budget.tcl) on synthetic decks of known cost
source [file join $ox_root tests calibrate_budget.tcl]
ox_test "budget calibration: the fit recovers 50 us a unit of work; the budget fills the target, one unit more passes it" {
    set lines {}
    foreach p {1000 20000 300000 4000000} { lappend lines [list d.sp oxrail__inv_1 $p ran [expr {50e-6 * $p}]] }
    lappend lines [list k.sp - 9 ran 1000.0] [list r.sp oxrail__inv_1 9 reused 1000.0]
    lassign [ox_cal_fit $lines] b rms n
    ox_expect {abs($b - 50e-6) < 1e-15 && $n == 4} "fit b $b over $n decks, want 5e-05 over 4 (no kit deck, no reused run)"
    set parts [dict create F 600.0 F_spice 0.0 o 40.0]
    lassign [ox_cal_budget $b $parts] work t
    set more [expr {600 + $cal(roster) * (40 + $b * ($work + 1) / $cal(cores))}]
    ox_expect {$t <= $cal(target_s) && $more > $cal(target_s)} "budget work $work: $t s, one unit more $more s, target $cal(target_s) s"
    format "b %.1f us; budget work %d: %.6f s, one unit more %.6f s (target %d s)" [expr {$b * 1e6}] $work $t $more $cal(target_s)
}
ox_test "budget calibration: the fit goes through the origin (a run's start-up is in the other time a cell)" {
    set lines {}
    foreach p {20000 300000 4000000} { lappend lines [list d.sp oxrail__inv_1 $p ran [expr {50e-6 * $p - 0.5}]] }
    lassign [ox_cal_fit $lines] b
    set want [expr {(20000 * (1.0 - 0.5) + 300000 * 14.5 + 4000000 * 199.5) / (20000.0 ** 2 + 300000.0 ** 2 + 4000000.0 ** 2)}]
    ox_expect {abs($b - $want) < 1e-15} "fit b $b, want $want"
    format "b %.4f us" [expr {$b * 1e6}]
}
ox_test "budget calibration: a run log without every stage's wall time is refused naming it and the stages" {
    set f [file join $bud_dir part.log]
    ox_write $f "-- stage kit: 1.0 s\n-- stage build: 600.0 s\n"
    ox_expect {[catch {ox_cal_walls $f} e]} "a log of two stages was taken"
    ox_expect {[string match "$f: no wall time of stage spec, template, *" $e]} "unclear error: $e"
    set e
}

# ---- gate cases: synthetic ledgers
set P $ox_budget(work)
# A ledger file NAME in bud_dir: for each {cell runs work ?how?}, RUNS lines splitting WORK.
proc bud_ledger {name spec} {
    set f [file join $::bud_dir $name.txt]
    set h [open $f w]
    foreach s $spec {
        lassign $s cell runs work how
        if {$how eq ""} { set how ran }
        for {set i 0} {$i < $runs} {incr i} {
            set p [expr {$i == 0 ? $work - ($runs - 1) : 1}]
            puts $h [list build/tests/x/$cell/d$i.sp $cell $p $how 3.0]
        }
    }
    close $h
    return $f
}
proc bud_case {files} { ox_budget_judge [ox_ledger_totals [ox_budget_lines $files]] $::P }
set c oxrail__inv_1
foreach {what spec want} [list \
    "work one past"         [list [list $c 3 [expr {$P + 1}]]] "$c: work [expr {$P + 1}] (time points x equations)" \
    "work at the budget"    [list [list $c 3 $P]] "" \
    "work one inside"       [list [list $c 3 [expr {$P - 1}]]] "" \
    "many runs within the work" [list [list $c 500 $P]] "" \
    "one cell past among cells within" [list [list oxrail__nand2_1 2 $P] [list $c 2 [expr {$P + 1}]] [list oxrail__nor2_1 1 1]] "$c: work [expr {$P + 1}] (time points x equations)" \
    "reused runs not counted" [list [list $c 2 $P] [list $c 5 [expr {5 * $P}] reused]] "" \
    "decks of no cell not counted" [list [list $c 2 $P] [list - 2 [expr {$P + 1}]]] ""] {
    ox_test "budget gate: $what [expr {$want eq "" ? "passes" : "fails"}]" {
        set bad [bud_case [list [bud_ledger case $spec]]]
        if {$want eq ""} {
            ox_expect {![llength $bad]} "failed: $bad"
            return "passed"
        }
        ox_expect {[llength $bad] == 1 && [string match "$want, budget *" [lindex $bad 0]]} "want one failure '$want', got: $bad"
        lindex $bad 0
    }
}
ox_test "budget gate: two stages' ledgers summed, one unit past in all fails" {
    set f1 [bud_ledger s1 [list [list $c 1 1]]]
    set f2 [bud_ledger s2 [list [list $c 2 $P]]]
    set bad [bud_case [list $f1 $f2]]
    ox_expect {[llength $bad] == 1 && [string match "$c: work [expr {$P + 1}] *" [lindex $bad 0]]} "want one failure on work, got: $bad"
    lindex $bad 0
}
ox_test "budget gate: UNMET.md's `CELL count budget` row lists that cell past the budget; another cell past, and the cell without the row, fail" {
    set past [list 2 [expr {$P + 1}] 0]
    set rows "| `$c count budget` | x | y | z |\n| `oxrail__inv_4` | x | y | not built yet |\n"
    set unmet [ox_budget_unmet $rows]
    ox_expect {$unmet eq [list $c]} "the rows give '$unmet', want $c"
    lassign [ox_budget_verdict $c $past $P $unmet] ok1 t1
    lassign [ox_budget_verdict oxrail__nand2_1 $past $P $unmet] ok2 t2
    lassign [ox_budget_verdict $c $past $P {}] ok3 t3
    lassign [ox_budget_verdict $c [list 2 $P 0] $P {}] ok4 t4
    ox_expect {$ok1 && [string match "*listed in UNMET.md*" $t1]} "the row's cell past: $t1"
    ox_expect {!$ok2} "another cell past passed: $t2"
    ox_expect {!$ok3} "the cell past without the row passed: $t3"
    ox_expect {$ok4} "the cell at the budget without a row failed: $t4"
    string cat "listed: $t1; failed: $t2; failed: $t3"
}
ox_test "budget gate: a ledger line without ngspice's counts is refused naming the file and line" {
    set f [file join $bud_dir bad.txt]
    ox_write $f "[list a.sp $c 10 ran 1.0]\n[list b.sp $c - ran -]\n"
    ox_expect {[catch {ox_ledger_read $f} e]} "read without error"
    ox_expect {[string match "[ox_rel $f] line 2: work '-' of b.sp*" $e]} "unclear error: $e"
    set e
}
