# Stage kit: the kit, the tools on PATH, PYTHON_EXE and the project's path serve (else the run stops
# here, "nokit" or each problem named), and every entry point refuses a machine where they do not.
set problem [ox_kit_problem]
set env_problems [ox_env_problems $ox_tools(all)]
ox_test "kit $ox(pdk) at \$PDK_ROOT" {
    if {$problem ne ""} { ox_fail "nokit: $problem" }
    file join $env(PDK_ROOT) $ox(pdk)
}
ox_test "environment: every tool on PATH, PYTHON_EXE with the klayout module, a plain project path" {
    if {[llength $env_problems]} { ox_fail [join $env_problems "; "] }
    format "%s; PYTHON_EXE %s; HOME %s" [join $ox_tools(all) " "] $env(PYTHON_EXE) $env(HOME)
}
if {$problem ne "" || [llength $env_problems]} {
    if {$problem ne ""} { puts "nokit: $problem" }
    foreach p $env_problems { puts "environment: $p" }
    puts "$ox_npass passed, $ox_nfail failed"
    exit 1
}

set tclsh [info nameofexecutable]
set check [list $tclsh [file join $ox_root labs 01_inv_1 check.tcl]]

# An unknown kit stops every entry point with "nokit"; check.tcl with exit 3. The wrong kit is the
# made-up name nokit (never a variant of a real kit's name), and the refusal must name it.
foreach {label set names} {"PDK=nokit" {PDK nokit} "*PDK is 'nokit'*" "PDK_ROOT=/nonexistent" {PDK_ROOT /nonexistent} "*PDK_ROOT '/nonexistent'*"} {
    foreach {what cmd} [list \
            "check.tcl" $check \
            "build_cells.tcl" [list $tclsh [file join $ox_root scripts build_cells.tcl] oxrail__inv_1] \
            "check_env.tcl" [list $tclsh [file join $ox_root scripts check_env.tcl]]] {
        ox_test "nokit: $what with $label" {
            lassign [ox_exec $cmd $set] rc out
            ox_expect {$rc != 0} "exited 0 with an unknown kit"
            ox_expect {[string match "*nokit*" $out]} "no 'nokit' in its output: [string range $out 0 200]"
            ox_expect {[string match $names $out]} "its refusal does not name the value ($names): [string range $out 0 200]"
            if {$what eq "check.tcl"} { ox_expect {$rc == 3} "exit $rc, not 3: $out" }
            lindex [split $out \n] 0
        }
    }
}

# PYTHON_EXE unset, not a program, or without the klayout module; tools not on PATH: check.tcl and
# check_env.tcl stop with exit 3 naming the problem, and so does the test run (at this stage).
set py_cases [list \
    "PYTHON_EXE unset"                 {} {PYTHON_EXE} "PYTHON_EXE is not set" \
    "PYTHON_EXE not a program"         {PYTHON_EXE /nonexistent/python3} {} "PYTHON_EXE '/nonexistent/python3' is not an executable program" \
    "PYTHON_EXE without klayout"       [list PYTHON_EXE [auto_execok false]] {} "cannot import the klayout module" \
    "PATH without the tools"           [list PATH /nonexistent] {} "not on PATH: magic, netgen, xschem, ngspice, klayout, iverilog, vvp"]
foreach {what set unset want} $py_cases {
    foreach {entry cmd} [list check.tcl $check check_env.tcl [list $tclsh [file join $ox_root scripts check_env.tcl]]] {
        ox_test "environment: $what: $entry stops with exit 3 naming it" {
            lassign [ox_exec $cmd $set $unset] rc out
            ox_expect {$rc == 3} "exit $rc, not 3: $out"
            ox_expect {[string first $want $out] >= 0} "no '$want' in: $out"
            set out
        }
    }
}
ox_test "environment: PYTHON_EXE unset: the test run stops at stage kit naming it" {
    lassign [ox_exec [list $tclsh [file join $ox_root tests run.tcl] kit] {} {PYTHON_EXE}] rc out
    ox_expect {$rc != 0} "exit 0: $out"
    ox_expect {[string match "*environment: PYTHON_EXE is not set*" $out]} "no 'environment: PYTHON_EXE is not set': $out"
    ox_expect {[regexp -line {^\d+ passed, [1-9]\d* failed$} $out]} "no closing line with a failure: $out"
    lsearch -inline [split $out \n] "FAIL*"
}

# A project whose path holds a space: every tool would get its arguments split, so check.tcl refuses
# it (exit 3) naming the path; a copy of what check.tcl reads, in build/tests/kit/with space/.
ox_test "environment: a project path with a space: check.tcl stops with exit 3 naming it" {
    set d [file join [ox_scratch kit] "with space"]
    file mkdir [file join $d labs]
    foreach p {scripts tech} { file copy [file join $ox_root $p] [file join $d $p] }
    file copy [file join $ox_root labs 01_inv_1] [file join $d labs 01_inv_1]
    lassign [ox_exec [list $tclsh [file join $d labs 01_inv_1 check.tcl]]] rc out
    ox_expect {$rc == 3} "exit $rc, not 3: $out"
    ox_expect {[string match "*the project lies in '$d'*space*" $out]} "no refusal naming '$d': $out"
    set out
}

# HOME unset or a file: the tools' settings go to build/home, and the run says so.
foreach {what set unset} [list "HOME unset" {} {HOME} "HOME a file" [list HOME [file join $ox_root README.md]]] {
    ox_test "environment: $what: check_env.tcl uses build/home and says so" {
        lassign [ox_exec [list $tclsh [file join $ox_root scripts check_env.tcl]] $set $unset] rc out
        ox_expect {$rc == 0} "exit $rc: $out"
        ox_expect {[string match "*the tools keep their settings in build/home instead*" $out]} "no note of build/home: $out"
        ox_expect {[file isdirectory [file join $ox_root build home .xschem]]} "no build/home/.xschem"
        lindex [split $out \n] 0
    }
}

# The runner of every tool and test command: a program that cannot start gives exit code -1 and the
# reason at once, beside one that runs, and a failing one gives its own exit code.
ox_test "environment: ox_exec_all: a program that cannot start is -1 with its reason, the others run" {
    set r [ox_exec_all [list [list /nonexistent/program] [list [list sh -c {echo ran; exit 3}]] [list [list true]]] 1]
    ox_expect {[lindex $r 0 0] == -1 && [string match "*/nonexistent/program*" [lindex $r 0 1]]} "not -1 with its reason: $r"
    ox_expect {[lindex $r 1] eq {3 ran} && [lindex $r 2] eq {0 {}}} "the others: [lrange $r 1 end]"
    set r
}
