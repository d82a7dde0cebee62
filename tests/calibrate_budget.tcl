#!/usr/bin/env tclsh
# oxrail: calibrate the count budget of stage budget from a measured run, and write tests/budget.tcl.
# Usage: tclsh tests/calibrate_budget.tcl RUN.LOG [LEDGER_DIR]
#   RUN.LOG     the printout of a whole run of tests/run.tcl (`make test`), on the cores below
#   LEDGER_DIR  that run's ngspice ledgers, <stage>.txt a stage (default build/tests/ledger)
# The model, in seconds:
#   1. a run of a cell's deck takes b x its work (transient time points x circuit equations,
#      scripts/oxrail.tcl ox_spice_work): b by least squares through the origin over the elapsed times
#      ngspice gave for each of the cells' decks that ran (ox_cal_fit); a run's own start-up (0.05 s with
#      the model include) is left in o;
#   2. a run of n cells on `cores` cores takes F + n x (o + c / cores) (ox_cal_parts):
#      F  the stages that do not grow with the cells (`fixed`), with the ngspice time of the other
#         stages' decks of no cell (the kit's) on the cores;
#      o  the other stages' wall time less their ngspice time on the cores, a cell of the library's;
#      c  a cell's ngspice time, b x work;
#   3. the budget is the work that puts the roster at `target_s` (ox_cal_budget).
if {![info exists ::ox_root]} { source [file join [file dirname [info script]] .. scripts oxrail.tcl] }

set cal(cores)    2
set cal(target_s) 3000        ;# 50 min: the CI's hour with 10 min of room
set cal(roster)   19          ;# cells of ../shared/spec/library.tcl (stage budget compares them)
set cal(fixed)    {kit spec block sta bennett gates models budget}

# Stage wall times printed in LOG ("-- stage S: T s"): dict stage -> seconds. Errors naming the log
# when a stage of tests/run.tcl is missing from it.
proc ox_cal_walls {log} {
    if {![file readable $log]} { error "$log: no such run log" }
    set w [dict create]
    foreach {- s t} [regexp -all -inline -line {^-- stage (\S+): ([0-9.]+) s$} [ox_read $log]] { dict set w $s $t }
    regexp -line {^set stages \{(.*)\}} [ox_read [file join $::ox_root tests run.tcl]] - stages
    set miss [lmap s $stages { expr {[dict exists $w $s] ? [continue] : $s} }]
    if {[llength $miss]} { error "$log: no wall time of stage [join $miss {, }] (calibrate from a whole run of tests/run.tcl)" }
    return $w
}

# Least squares of elapsed = b x work through the origin over ledger LINES of a cell that ran: {b rms n}.
proc ox_cal_fit {lines} {
    set xs {}; set ys {}
    foreach l $lines {
        lassign $l deck cell work how elapsed
        if {$cell ne "-" && $how eq "ran"} { lappend xs $work; lappend ys $elapsed }
    }
    set n [llength $xs]
    if {$n < 1} { error "no deck of a cell ran: nothing to fit" }
    set sxx [tcl::mathop::+ {*}[lmap x $xs { expr {double($x) * $x} }]]
    if {$sxx == 0} { error "every deck of a cell has work 0: no cost a unit of work to fit" }
    set b [expr {[tcl::mathop::+ {*}[lmap x $xs y $ys { expr {double($x) * $y} }]] / $sxx}]
    if {$b <= 0} { error [format "the fit gives no cost a unit of work (%.4g s a unit)" $b] }
    set ss 0.0
    foreach x $xs y $ys { set ss [expr {$ss + ($y - $b * $x) ** 2}] }
    return [list $b [expr {sqrt($ss / $n)}] $n]
}

# F and o from the stage wall times WALLS and the ledgers LEDGERS (dict stage -> lines) of a library of
# NCELLS cells: dict F F_spice o.
proc ox_cal_parts {walls ledgers ncells} {
    global cal
    set F 0.0; set Fs 0.0; set other 0.0
    dict for {s t} $walls {
        if {$s in $cal(fixed)} { set F [expr {$F + $t}]; continue }
        set other [expr {$other + $t}]
        foreach l [expr {[dict exists $ledgers $s] ? [dict get $ledgers $s] : {}}] {
            lassign $l deck cell p how e
            if {$how ne "ran"} continue
            set other [expr {$other - $e / $cal(cores)}]
            if {$cell eq "-"} { set Fs [expr {$Fs + $e / $cal(cores)}] }
        }
    }
    return [dict create F [expr {$F + $Fs}] F_spice $Fs o [expr {max(0.0, $other / $ncells)}]]
}

# The budget {work seconds} from the cost B of a unit of work and PARTS: the roster at target_s.
proc ox_cal_budget {b parts} {
    global cal
    set c [expr {$cal(cores) * (($cal(target_s) - [dict get $parts F]) / $cal(roster) - [dict get $parts o])}]
    if {$c <= 0} {
        error [format "the roster cannot fit in %d s: the fixed stages (%.0f s) and %d x the other per-cell time (%.0f s) leave no ngspice time" \
            $cal(target_s) [dict get $parts F] $cal(roster) [dict get $parts o]]
    }
    set work [expr {wide(floor($c / $b))}]
    set t [expr {[dict get $parts F] + $cal(roster) * ([dict get $parts o] + $b * $work / $cal(cores))}]
    return [list $work $t]
}

# The text of tests/budget.tcl.
proc ox_cal_file {log fit parts budget ncells ndecks} {
    global cal
    lassign $fit b rms nfit
    lassign $budget work t
    set fixed [lsearch -all -inline -not -exact $cal(fixed) budget]
    set s "# oxrail: the count budget of one cell, judged by stage budget (tests/stage_budget.tcl): its ngspice\n"
    append s "# work (transient time points x circuit equations) summed over every stage of `make test` (the\n"
    append s "# ledgers in build/tests/ledger/; the runs that ran, a reused run costs nothing).\n"
    append s "# Written by tests/calibrate_budget.tcl (the model is stated there); to re-calibrate from a whole\n"
    append s "# measured run on $cal(cores) cores: tclsh tests/run.tcl > run.log; tclsh tests/calibrate_budget.tcl run.log\n"
    append s "# Calibrated from [file tail $log], $ndecks ngspice runs, $ncells cells:\n"
    append s [format "#   fit over the cells' %d decks that ran: b = %.4f us a unit of work (rms %.2f s)\n" $nfit [expr {$b * 1e6}] $rms]
    append s [format "#   fixed F = %.0f s (stages %s, and %.0f s of ngspice on decks of no cell on %d cores)\n" \
        [dict get $parts F] [join $fixed { }] [dict get $parts F_spice] $cal(cores)]
    append s [format "#   other time a cell o = %.1f s (the other stages' wall less their ngspice on %d cores, over %d cells)\n" \
        [dict get $parts o] $cal(cores) $ncells]
    append s [format "#   roster: F + %d x (o + b work / %d) = %.0f s <= target %d s\n" $cal(roster) $cal(cores) $t $cal(target_s)]
    append s "set ox_budget(roster) $cal(roster)\n"
    append s "set ox_budget(work) $work\n"
    return $s
}

proc ox_cal_main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tests/calibrate_budget.tcl RUN.LOG \[LEDGER_DIR\]"; exit 2
    }
    lassign $argv log dir
    if {$dir eq ""} { set dir [file join $::ox_root build tests ledger] }
    if {[catch {
        set walls [ox_cal_walls $log]
        set ledgers [dict create]
        set all {}
        foreach s [dict keys $walls] {
            set f [file join $dir $s.txt]
            if {![file exists $f]} continue
            dict set ledgers $s [ox_ledger_read $f]
            set all [concat $all [dict get $ledgers $s]]
        }
        set ncells [dict size [ox_cells]]
        set fit [ox_cal_fit $all]
        set parts [ox_cal_parts $walls $ledgers $ncells]
        set budget [ox_cal_budget [lindex $fit 0] $parts]
        set ndecks [llength [lsearch -all -index 3 -exact $all ran]]
        set text [ox_cal_file $log $fit $parts $budget $ncells $ndecks]
    } e]} { puts stderr "calibrate_budget: $e"; exit 2 }
    ox_write [file join $::ox_root tests budget.tcl] $text
    puts -nonewline $text
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { ox_cal_main $argv }
