# oxrail: shared tclsh procs for builds and checks (kit check, tool runs, arrays).
# Source from tclsh: source [file join $root scripts oxrail.tcl]

set ::ox_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ox_root tech template.tcl]
source [file join $::ox_root tech signoff.tcl]
source [file join $::ox_root scripts spice_models.tcl]

# Why the kit the template names is not usable here, or "" when it is.
proc ox_kit_problem {} {
    global ox env
    set pdk  [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$pdk ne $ox(pdk)} {
        return "PDK is '$pdk', oxrail is drawn for $ox(pdk)"
    }
    if {$root eq "" || ![file isdirectory [file join $root $pdk libs.tech magic]]} {
        return "PDK_ROOT '$root' holds no $pdk kit (no $pdk/libs.tech/magic)"
    }
    return ""
}

# The kit folder ($PDK_ROOT/sky130A); stops with "nokit: ..." and exit 3 when it is unusable.
proc ox_kit {} {
    set p [ox_kit_problem]
    if {$p ne ""} { puts "nokit: $p"; exit 3 }
    return [file join $::env(PDK_ROOT) $::ox(pdk)]
}

# The tools on PATH that each entry point runs: a lab's check.tcl, and the whole build and test run.
set ::ox_tools(lab) {magic netgen xschem ngspice klayout iverilog vvp}
set ::ox_tools(all) [concat $::ox_tools(lab) {openroad sta yosys gnuplot}]

# Why PYTHON_EXE cannot serve (the KLayout scripts run in it), or "" when it can.
proc ox_python_problem {} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    if {$py eq ""} {
        return "PYTHON_EXE is not set: set it to a Python 3 that has the klayout module (export PYTHON_EXE=/path/to/python3)"
    }
    if {[auto_execok $py] eq ""} { return "PYTHON_EXE '$py' is not an executable program" }
    lassign [ox_exec [list $py -c "import klayout.db, klayout.lay"]] rc out
    if {$rc} {
        return "PYTHON_EXE '$py' cannot import the klayout module ([expr {$out eq "" ? "it exits with an error" : [lindex [split $out \n] end]}])"
    }
    return ""
}

# Why this machine cannot run TOOLS (ox_tools), one text a problem; empty when it can. The kit
# itself is ox_kit's. The project's own path reaches every tool: a space or a shell character in it
# would split or escape their arguments, so such a path is refused.
proc ox_env_problems {tools} {
    set bad {}
    if {[regexp {[^A-Za-z0-9_./+=,@%:~-]} $::ox_root]} {
        lappend bad "the project lies in '$::ox_root': a path with a space or a shell character splits the tools' arguments; clone it to a plain path"
    }
    set missing {}
    foreach t $tools { if {[auto_execok $t] eq ""} { lappend missing $t } }
    if {[llength $missing]} { lappend bad "not on PATH: [join $missing {, }] (README, Tools)" }
    set p [ox_python_problem]
    if {$p ne ""} { lappend bad $p }
    return $bad
}

# HOME for the tools, which keep their settings there (Magic, xschem, KLayout, ngspice): the user's
# when it is a writable folder, else build/home, made here. Returns a note saying which, or "" when
# HOME serves. xschem runs that start together fail where HOME has no .xschem yet: it is made first.
proc ox_env_home {} {
    global env
    set h [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    set why ""
    if {$h eq ""} {
        set why "HOME is not set"
    } elseif {![file isdirectory $h]} {
        set why "HOME '$h' is not a folder"
    } elseif {![file writable $h]} {
        set why "HOME '$h' is not writable"
    }
    if {$why ne ""} {
        set h [file join $::ox_root build home]
        file mkdir $h
        set env(HOME) $h
    }
    file mkdir [file join $h .xschem]
    return [expr {$why eq "" ? "" : "note: $why; the tools keep their settings in [ox_rel $h] instead"}]
}

# Stop with exit 3 unless the kit, TOOLS and PYTHON_EXE serve (each problem on its own line, the kit's
# as "nokit: ..."); then set HOME up (ox_env_home), printing its note.
proc ox_env_ready {tools} {
    ox_kit
    set bad [ox_env_problems $tools]
    if {[llength $bad]} {
        foreach b $bad { puts "environment: $b" }
        exit 3
    }
    set note [ox_env_home]
    if {$note ne ""} { puts $note }
}

# PATH relative to the project when it lies inside it, else PATH.
proc ox_rel {path} {
    set p [file normalize $path]
    set r $::ox_root/
    return [expr {[string first $r $p] == 0 ? [string range $p [string length $r] end] : $p}]
}

# Cores this process may use (its CPU affinity): the count of parallel ngspice runs. Not plain
# `nproc`, which answers OMP_NUM_THREADS, and the Makefile sets that to 1 for each ngspice run.
proc ox_nproc {} { return [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc] }

proc ox_magicrc {} { return [file join [ox_kit] libs.tech magic sky130A.magicrc] }

# Run a Magic batch script in folder DIR; output to DIR/LOGNAME, which it returns.
proc ox_magic {dir logname script args} {
    set log [file join $dir $logname]
    ox_run $dir $log magic -dnull -noconsole -rcfile [ox_magicrc] $script {*}$args
    return $log
}

# Width and height (um) of a cell from the FIXED_BBOX of its .mag.
proc ox_mag_size {mag} {
    if {![file readable $mag]} { error "$mag: no such layout" }
    set f [open $mag]; set t [read $f]; close $f
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t - x1 y1 x2 y2]} {
        error "$mag: no FIXED_BBOX property (not an oxrail cell?)"
    }
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Width (um) of a cell from the FIXED_BBOX of its .mag.
proc ox_mag_width {mag} { lindex [ox_mag_size $mag] 0 }

# Rows a cell spans (1 single height, 2 double), from the height in its .mag; errors on another height.
proc ox_mag_rows {mag} {
    global ox
    set h [lindex [ox_mag_size $mag] 1]
    foreach rows {1 2} {
        if {abs($h - [dict get $ox(form,$rows) height]) < 0.0005} { return $rows }
    }
    error "$mag: height $h is neither the template's $ox(height) nor its double $ox(height_dbl)"
}

# The library's cells: name -> source folder (each holds <name>.tcl layout and <name>.sch).
proc ox_cells {} {
    set d [dict create]
    foreach f [lsort [glob -nocomplain [file join $::ox_root labs * oxrail__*.tcl] \
                                       [file join $::ox_root cells * oxrail__*.tcl]]] {
        dict set d [file rootname [file tail $f]] [file dirname $f]
    }
    return $d
}

# Run a command in folder DIR, output to LOG; on failure, error naming the program (a Python
# script by its name), the root cause as its log gives it (ox_log_cause) and the log.
proc ox_run {dir log args} {
    set rc [catch {exec -ignorestderr sh -c {cd "$1" && shift && exec "$@"} sh $dir {*}$args >& $log < /dev/null} err]
    if {$rc} {
        set prog [file tail [lindex $args 0]]
        if {[string match *.py [lindex $args 1]]} { set prog [file tail [lindex $args 1]] }
        error "$prog failed: [ox_log_cause $log $err] (see [ox_rel $log])"
    }
}

# The line of a tool's LOG that says why it failed: the last line naming an error (a Python
# exception's own line among them), else the last line; DEFAULT when the log is empty.
proc ox_log_cause {log default} {
    set lines {}
    if {[file readable $log]} {
        foreach l [split [ox_read $log] \n] { if {[string trim $l] ne ""} { lappend lines [string trim $l] } }
    }
    if {![llength $lines]} { return $default }
    set hits [lsearch -all -inline -regexp $lines {(?i)error|exception|fail|cannot|can't|no such|not found|unexpected}]
    return [expr {[llength $hits] ? [lindex $hits end] : [lindex $lines end]}]
}

# The "env" prefix of a command run with the environment variables of dict SET set and those named in
# UNSET removed (none when there are none).
proc ox_env_prefix {set unset} {
    if {![llength $set] && ![llength $unset]} { return {} }
    set e [list env]
    foreach v $unset { lappend e -u $v }
    dict for {k v} $set { lappend e $k=$v }
    return $e
}

# The exit code of a finished child, from catch's RC and OPTIONS.
proc ox_exit_code {rc opts} {
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
}

# Run command CMD (a list), with SET and UNSET as ox_env_prefix; returns {exit-code output}, the
# output (stdout and stderr) as the command printed it.
proc ox_exec {cmd {set {}} {unset {}}} {
    lindex [ox_exec_all [list [list $cmd $set $unset]]] 0
}

# Run the commands JOBS ({cmd set unset} each, as ox_exec) at most MAX at a time (0: all at once,
# every one started before any is waited for); returns their {exit-code output}, in order: a command
# that cannot be started gives exit code -1 and the reason.
proc ox_exec_all {jobs {max 0}} {
    set n [llength $jobs]
    if {$max < 1} { set max $n }
    set ::ox_exec_out [lrepeat $n {}]
    set ::ox_exec_left $n
    set running 0
    set next 0
    while {$::ox_exec_left} {
        while {$running < $max && $next < $n} {
            lassign [lindex $jobs $next] cmd set unset
            if {[catch {open |[concat [ox_env_prefix $set $unset] $cmd [list 2>@1]] r} ch]} {
                lset ::ox_exec_out $next [list -1 $ch]
                incr next
                incr ::ox_exec_left -1
                continue
            }
            fconfigure $ch -blocking 0
            set ::ox_exec_buf($ch) ""
            fileevent $ch readable [list ox_exec_read $ch $next]
            incr running
            incr next
        }
        # a command that could not start is already counted: wait only while some still run
        if {$running} {
            vwait ::ox_exec_left
            incr running -1
        }
    }
    return $::ox_exec_out
}
proc ox_exec_read {ch i} {
    append ::ox_exec_buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} - opts]
    lset ::ox_exec_out $i [list [ox_exit_code $rc $opts] [string trimright $::ox_exec_buf($ch)]]
    unset ::ox_exec_buf($ch)
    incr ::ox_exec_left -1
}

# xschem netlist of SCH (LVS form, top as subcircuit) into OUTDIR/<cell>.spice.
proc ox_xschem {sch outdir} {
    if {![file readable $sch]} { error "$sch: no such schematic" }
    file mkdir $outdir
    set cell [file rootname [file tail $sch]]
    set out [file join $outdir $cell.spice]
    file delete $out
    # undo_type memory: of many xschem runs started in the same second, some otherwise exit 1 with no netlist
    ox_run $outdir [file join $outdir $cell.xschem.log] xschem -n -s -q -x \
        --rcfile [file join [ox_kit] libs.tech xschem xschemrc] \
        --tcl "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory" -o [file normalize $outdir] [file normalize $sch]
    if {![file exists $out] || ![regexp -line "^\\.subckt $cell " [ox_read $out]]} {
        error "$sch: xschem wrote no subcircuit $cell (malformed schematic? see [file join $outdir $cell.xschem.log])"
    }
    return $out
}

proc ox_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc ox_write {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- The ngspice ledger: one line a run when OX_SPICE_LEDGER names a file (tests/run.tcl: one a stage,
# build/tests/ledger/<stage>.txt; child processes inherit it). A line is a Tcl list of five:
#   deck     the deck's path (from the project when inside it)
#   cell     the oxrail cell its path names (ox_path_cell), else -
#   work     ngspice's "Transient timepoints" times its "Circuit Equations" (0 for an .op deck): a
#            count that follows its time (a time point of a deck of twice the copies costs twice as
#            much; per point alone the decks' cost spread 25 x, per point and equation 2.4 x, measured
#            over the characterisation's decks); - when the log has neither
#   how      ran, or reused (the log of the same deck run before in the same test run)
#   elapsed  ngspice's "Total elapsed time (seconds)" of that run; - when the log has none
# Written by both runners (scripts/sim.tcl, tests/bench/simulate.tcl), which make every deck print them.
proc ox_ledger_add {deck log how} {
    if {![info exists ::env(OX_SPICE_LEDGER)] || $::env(OX_SPICE_LEDGER) eq ""} return
    set deck [string map {\n " "} [ox_rel $deck]]
    set h [open $::env(OX_SPICE_LEDGER) a]
    puts $h [list $deck [ox_path_cell $deck] [ox_spice_work $log] $how \
        [ox_spice_count $log {Total elapsed time \(seconds\)}]]
    close $h
}
# ngspice's counts in every deck (both runners, for the ledger): `.options acct` after the title line makes a deck without a control
# section print them at its end ("Total elapsed time (seconds) = S", "Transient timepoints = N", 0
# for an .op); a control section prints them by `rusage everything` before its .endc.
proc ox_spice_acct {text} {
    regsub {\n} $text "\n.options acct\n" text
    regsub -nocase {\n\.endc\n(?!.*\n\.endc\n)} $text "\nrusage everything\n.endc\n" text
    return $text
}

# The work of a run (ox_ledger_add) from its LOG: transient time points times circuit equations, else -.
proc ox_spice_work {log} {
    set p [ox_spice_count $log {Transient timepoints}]
    set e [ox_spice_count $log {Circuit Equations}]
    expr {[string is wideinteger -strict $p] && [string is wideinteger -strict $e] ? wide($p) * $e : "-"}
}
# The last "WHAT = N" ngspice printed in LOG (WHAT a regular expression), else -.
proc ox_spice_count {log what} {
    set m [regexp -all -inline -line "^$what = (\[0-9.eE+-\]+)" $log]
    return [expr {[llength $m] ? [lindex $m end] : "-"}]
}
# The library cell (ox_cells) that PATH names: the innermost part of the path naming one, the longest
# name first, not followed by a letter or digit; - when none does.
proc ox_path_cell {path} {
    set cells [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} [dict keys [ox_cells]]]
    foreach part [lreverse [file split $path]] {
        foreach c $cells { if {[regexp "$c\(?!\[A-Za-z0-9\])" $part]} { return $c } }
    }
    return -
}
# The lines of ledger FILE, each {deck cell work how elapsed}; an error names the file and line of a
# malformed one (a deck whose log held no counts among them).
proc ox_ledger_read {file} {
    if {![file readable $file]} { error "[ox_rel $file]: no such ledger" }
    set out {}; set n 0
    foreach line [split [ox_read $file] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} k] || $k != 5} { error "[ox_rel $file] line $n: not a ledger line (deck cell work how elapsed): $line" }
        lassign $line deck cell work how elapsed
        if {$how ni {ran reused}} { error "[ox_rel $file] line $n: '$how' is neither ran nor reused" }
        if {![string is wideinteger -strict $work] || $work < 0} {
            error "[ox_rel $file] line $n: work '$work' of $deck is not a count (its log holds no ngspice counts)"
        }
        if {![string is double -strict $elapsed] || $elapsed < 0} {
            error "[ox_rel $file] line $n: elapsed time '$elapsed' of $deck is not a time in seconds (its log holds no ngspice counts)"
        }
        lappend out $line
    }
    return $out
}
# Per cell (- for the decks of no cell) of ledger LINES: dict cell -> {runs work reused}, the runs and
# work of the runs that ran, and the count of runs reused.
proc ox_ledger_totals {lines} {
    set t [dict create]
    foreach l $lines {
        lassign $l deck cell work how
        if {![dict exists $t $cell]} { dict set t $cell {0 0 0} }
        lassign [dict get $t $cell] r p u
        if {$how eq "ran"} { incr r; incr p $work } else { incr u }
        dict set t $cell [list $r $p $u]
    }
    return [lsort -stride 2 -index 0 $t]
}

# Write OUTDIR/TOP.mag (default DIR), an abutted arrangement of the .mag cells in DIR.
# ROWS: bottom-up list of rows, each {ORIENT cell cell ...}:
#   R0, MX  a row of single-height cells, one row high, upright or mirrored (VDD at the bottom);
#   R0+MX   a band two rows high: each single-height cell stands R0 with itself MX on top, each
#           double-height cell stands R0 across both rows (its upper row is an MX row).
proc ox_array_mag {dir top rows {outdir ""}} {
    global ox
    if {$outdir eq ""} { set outdir $dir }
    set f [open [file join $outdir $top.mag] w]
    puts $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
    set h [expr {round($ox(height) * 200)}]
    set y 0; set i 0
    foreach row $rows {
        set orient [lindex $row 0]
        if {$orient ni {R0 MX R0+MX}} { close $f; error "ox_array_mag: orientation '$orient' (R0, MX or R0+MX)" }
        set x 0
        foreach c [lrange $row 1 end] {
            set mag [file join $dir $c.mag]
            set w [expr {round([ox_mag_width $mag] * 200)}]
            set n [ox_mag_rows $mag]
            if {$n == 2 && $orient ne "R0+MX"} { close $f; error "ox_array_mag: double-height $c in an $orient row (only in an R0+MX band)" }
            set place [list R0 $y]
            if {$orient eq "MX"} { set place [list MX [expr {$y + $h}]] }
            if {$orient eq "R0+MX" && $n == 1} { lappend place MX [expr {$y + 2 * $h}] }
            foreach {o ty} $place {
                puts $f "use $c ${c}_[incr i] [file normalize $dir]"
                puts $f "timestamp 0"
                puts $f [expr {$o eq "R0" ? "transform 1 0 $x 0 1 $ty" : "transform 1 0 $x 0 -1 $ty"}]
                puts $f "box 0 0 $w [expr {$n * $h}]"
            }
            incr x $w
        }
        incr y [expr {$orient eq "R0+MX" ? 2 * $h : $h}]
    }
    puts $f "<< end >>"
    close $f
}
