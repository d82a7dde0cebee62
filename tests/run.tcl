#!/usr/bin/env tclsh
# oxrail: every check. Prints UNMET.md, one line per test, each stage's wall time,
# and ends with "N passed, N failed"; exits non-zero on any failure.
# Usage: tclsh tests/run.tcl [stage ...]   (stages: see the list below; default all)
source [file join [file dirname [info script]] lib.tcl]

# Stages in order; each is tests/stage_<name>.tcl.
set stages {kit build spec template drc lvs tap sim lef liberty bench block sta bennett xor gates damaged lab}

puts "== UNMET.md"
puts [string trimright [ox_read [file join $ox_root UNMET.md]]]
puts ""

set want [expr {[llength $argv] ? $argv : $stages}]
set t_all [clock milliseconds]
foreach s $want {
    set f [file join $ox_root tests stage_$s.tcl]
    puts "== stage $s"
    flush stdout
    set t0 [clock milliseconds]
    if {![file exists $f]} {
        ox_test "stage $s" { ox_fail "tests/stage_$s.tcl is missing" }
    } elseif {[catch {source $f} err]} {
        ox_test "stage $s" [list ox_fail "tests/stage_$s.tcl stopped: $err"]
    }
    puts [format "-- stage %s: %.1f s" $s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    flush stdout
}
puts [format "-- all stages: %.1f s" [expr {([clock milliseconds] - $t_all) / 1000.0}]]
if {$ox_nfail} { puts "failed: [join $ox_failed {, }]" }
puts "$ox_npass passed, $ox_nfail failed"
exit [expr {$ox_nfail ? 1 : 0}]
