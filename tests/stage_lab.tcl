# Stage lab: each lab's check.tcl grades its reference layout clean, fails the planted-fault
# student layouts with the reason, refuses bad input naming the file, and changes no input.
set labs [lsort [glob -nocomplain -directory [file join $ox_root labs] -type d *]]

proc ox_lab_run {lab args} {
    set rc [catch {exec tclsh [file join $lab check.tcl] {*}$args 2>@1} out]
    return [list $rc $out]
}

foreach lab $labs {
    set l [file tail $lab]
    ox_test "lab $l: reference layout passes every check" {
        lassign [ox_lab_run $lab] rc out
        set fails [lsearch -all -inline [split $out \n] FAIL*]
        ox_expect {$rc == 0} "exit $rc: [join $fails { | }]"
        set n [llength [lsearch -all [split $out \n] PASS*]]
        ox_expect {$n >= 6} "only $n PASS lines: $out"
        format "%d checks passed" $n
    }
}

# Planted faults: tests/cases/<cell>_<fault>.mag with the words the failing line must hold.
set lab1 [file join $ox_root labs 01_inv_1]
set cases [file join $ox_root tests cases]
ox_test "lab 01_inv_1: pfet_01v8 pull-up (not hvt) fails LVS naming the device" {
    set f [file join $cases oxrail__inv_1_pfet01v8.mag]
    set before [ox_read $f]
    lassign [ox_lab_run $lab1 $f] rc out
    ox_expect {[ox_read $f] eq $before} "the check changed its input $f"
    ox_expect {$rc != 0} "passed a pfet_01v8 pull-up"
    set line [lsearch -inline [split $out \n] "FAIL LVS*"]
    ox_expect {[string match "*sky130_fd_pr__pfet_01v8 *" $line] || [string match "*sky130_fd_pr__pfet_01v8,*" $line]} \
        "no LVS failure naming sky130_fd_pr__pfet_01v8: $out"
    set line
}
# The planted faults of tests/cases/*.edits, each applied to the built cell: its lab's check.tcl
# fails it on every check the case names, with the reason.
foreach fc [ox_fault_cases] {
    set c [dict get $fc cell]
    set lab [dict get [ox_cells] $c]
    if {![file exists [file join $lab check.tcl]]} continue
    ox_test "lab [file tail $lab]: [dict get $fc fault]: check.tcl fails [join [dict get $fc fails] { and }]" {
        set d [ox_damaged lab/[dict get $fc name] $c [dict get $fc edits]]
        set f [file join $d [dict get $fc name].mag]
        file rename [file join $d $c.mag] $f
        set before [ox_read $f]
        lassign [ox_lab_run $lab $f] rc out
        ox_expect {[ox_read $f] eq $before} "the check changed its input $f"
        ox_expect {$rc != 0} "passed the planted fault: $out"
        set lines {}
        foreach chk [dict get $fc fails] {
            set pat [dict get {LVS "FAIL LVS*" sim "FAIL extracted simulation*"} $chk]
            set line [lsearch -inline [split $out \n] $pat]
            ox_expect {$line ne ""} "no line '$pat': $out"
            lappend lines [string range $line 0 160]
        }
        join $lines " | "
    }
}

foreach {what f} [list \
        truncated [file join $cases oxrail__inv_1_truncated.mag] \
        missing   [file join $ox_root build tests no_such_layout.gds]] {
    ox_test "lab 01_inv_1: $what layout refused naming the file" {
        lassign [ox_lab_run $lab1 $f] rc out
        ox_expect {$rc != 0} "accepted a $what layout"
        ox_expect {[string match "*[file tail $f]*" $out]} "error does not name the file: $out"
        set out
    }
}
ox_test "lab 01_inv_1: GDS of the reference passes" {
    set f [file join $ox_root build cells oxrail__inv_1.gds]
    lassign [ox_lab_run $lab1 $f] rc out
    ox_expect {$rc == 0} "exit $rc: $out"
    format "%d checks passed" [llength [lsearch -all [split $out \n] PASS*]]
}
