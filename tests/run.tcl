#!/usr/bin/env tclsh
# oxrail: every check. Prints UNMET.md, one line per test, each stage's wall time,
# and ends with "N passed, N failed"; exits non-zero on any failure.
# Usage: tclsh tests/run.tcl [stage ...]   (stages: see the list below; default all)
source [file join [file dirname [info script]] lib.tcl]

# Stages in order; each is tests/stage_<name>.tcl. Stage kit (the kit, the tools, PYTHON_EXE) always
# runs first; every stage after build reads build/'s cells and views: on a fresh clone name build too.
set stages {kit build spec template drc lvs tap sim lef liberty bench block sta bennett xor pictures gates damaged lab models budget}

puts "== UNMET.md"
puts [string trimright [ox_read [file join $ox_root UNMET.md]]]
puts ""

set want [expr {[llength $argv] ? $argv : $stages}]
if {[lindex $want 0] ne "kit"} { set want [concat kit [lsearch -all -inline -not -exact $want kit]] }
if {[llength $want] > 1 && "build" ni $want && ![file exists [file join $ox_root build views oxrail.lef]]} {
    puts "note: no build/views yet: the stages after build read its output; run `tclsh tests/run.tcl build [join [lrange $want 1 end] { }]`"
}
set home_note [ox_env_home]
if {$home_note ne ""} { puts $home_note }
# Every ngspice run goes to the stage's ledger; a deck run before in this run is reused (scripts/sim.tcl).
set env(OX_SPICE_CACHE) [file join $ox_root build tests spice_cache]
file delete -force $env(OX_SPICE_CACHE)
file mkdir [file join $ox_root build tests ledger]
set t_all [clock milliseconds]
foreach s $want {
    set f [file join $ox_root tests stage_$s.tcl]
    puts "== stage $s"
    flush stdout
    set env(OX_SPICE_LEDGER) [ox_ledger_file $s]
    ox_write $env(OX_SPICE_LEDGER) ""
    set t0 [clock milliseconds]
    if {![file exists $f]} {
        ox_test "stage $s" { ox_fail "tests/stage_$s.tcl is missing" }
    } elseif {[catch {source $f} err]} {
        ox_test "stage $s" [list ox_fail "tests/stage_$s.tcl stopped: $err"]
    }
    puts [format "-- stage %s: %.1f s" $s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ledger [ox_ledger_summary $env(OX_SPICE_LEDGER)]
    if {$ledger ne ""} { puts "-- stage $s ngspice: $ledger" }
    flush stdout
}
unset env(OX_SPICE_LEDGER)
puts [format "-- all stages: %.1f s" [expr {([clock milliseconds] - $t_all) / 1000.0}]]
if {$ox_nfail} { puts "failed: [join $ox_failed {, }]" }
puts "$ox_npass passed, $ox_nfail failed"
exit [expr {$ox_nfail ? 1 : 0}]
