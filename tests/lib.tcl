# oxrail test framework: sourced by tests/run.tcl and by each stage file tests/stage_*.tcl.
#
#   ox_test NAME BODY   run BODY; it passes when BODY returns (its result is the detail shown)
#                       and fails when BODY errors (the error message is the reason).
#   ox_fail REASON      fail the current test with REASON.
#   ox_expect COND REASON   ox_fail REASON unless expression COND is true.
# Each test prints one line: "PASS name: detail" or "FAIL name: reason".

source [file join [file dirname [info script]] .. scripts oxrail.tcl]

set ::ox_npass 0
set ::ox_nfail 0
set ::ox_failed {}

proc ox_fail {reason} { return -code error -errorcode OXFAIL $reason }
proc ox_expect {cond reason} {
    if {![uplevel 1 [list expr $cond]]} { ox_fail $reason }
}

proc ox_test {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} res opts]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc == 0 || $rc == 2} {
        incr ::ox_npass
        puts "PASS $name: $res ($dt s)"
    } else {
        incr ::ox_nfail
        lappend ::ox_failed $name
        if {[dict get $opts -errorcode] ne "OXFAIL"} {
            set res "error: $res"
        }
        puts "FAIL $name: [string map {\n { | }} $res] ($dt s)"
    }
    flush stdout
}

# Run BODY in the caller with the environment variables of dict VARS set, then put them back.
proc ox_with_env {vars body} {
    global env
    set saved {}
    dict for {k v} $vars {
        dict set saved $k [expr {[info exists env($k)] ? [list 1 $env($k)] : [list 0 ""]}]
        set env($k) $v
    }
    set rc [catch {uplevel 1 $body} res opts]
    dict for {k s} $saved {
        lassign $s had old
        if {$had} { set env($k) $old } else { unset -nocomplain env($k) }
    }
    return -options $opts $res
}

# Scratch folder for one stage or worker, fresh each run.
proc ox_scratch {name} {
    set d [file join $::ox_root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The ngspice ledger of stage STAGE (scripts/oxrail.tcl, ox_ledger_add): tests/run.tcl points
# OX_SPICE_LEDGER at it while the stage runs.
proc ox_ledger_file {stage} { return [file join $::ox_root build tests ledger $stage.txt] }
# One line on ledger FILE: the runs that ran, those reused, the work of those that ran (time points x
# circuit equations, in millions), and the same per cell ("-": decks of no cell); "" when it holds no run.
proc ox_ledger_summary {file} {
    if {[catch {ox_ledger_read $file} lines]} { return "ledger unreadable: $lines" }
    if {![llength $lines]} { return "" }
    set cells {}; set all {0 0 0}
    dict for {c t} [ox_ledger_totals $lines] {
        lassign $t r p u
        lappend cells "$c $r runs [ox_mwork $p] M work[expr {$u ? " ($u reused)" : ""}]"
        set all [lmap a $all b $t {expr {$a + $b}}]
    }
    lassign $all r p u
    return "$r runs ($u more reused), [ox_mwork $p] M work (time points x equations); per cell: [join $cells {, }]"
}
# WORK in millions, to 3 figures.
proc ox_mwork {work} { format %.3g [expr {$work / 1e6}] }
source [file join $::ox_root scripts checks.tcl]
source [file join $::ox_root char libcheck.tcl]

# Liberty text TEXT with the attribute ATTR of pin PIN of cell CELL set to VALUE, for gate cases;
# exactly one such attribute must be there (an error naming WHAT otherwise). The first quantifier
# .*? is non-greedy, which makes the whole Tcl RE prefer the shortest match: the first pin PIN after
# the cell, and ATTR before any '}' (within that pin, ahead of its subgroups).
proc ox_lib_text_pin_set {text cell pin attr value what} {
    set exp "(cell \\(\"$cell\"\\).*?pin \\(\"$pin\"\\)\[^\}\]*?\\n\\s+$attr\\s*:\\s*)\[-+0-9.eE\]+(\\s*;)"
    if {[regsub -all $exp $text "\\1$value\\2" text] != 1} { error "$what: not one $attr of cell $cell pin $pin" }
    return $text
}

# A scratch folder build/tests/NAME holding copies of the built .mag cells, CELL edited by Magic
# with EDITS (scripts/magic_edit.tcl operations).
proc ox_damaged {name cell edits} {
    set d [ox_scratch $name]
    foreach f [glob [file join $::ox_root build cells *.mag]] { file copy $f $d }
    ox_magic $d edit.log [file join $::ox_root scripts magic_edit.tcl] $cell {*}$edits
    return $d
}

# Planted-fault cases tests/cases/<cell>_<fault>.edits: Magic edit operations on the built cell
# (scripts/magic_edit.tcl, one "erase|paint TYPE x1 y1 x2 y2" a line, in um), with comment lines
# "# fault: WHAT", one "# fails: CHECK" for each check that must catch it (LVS, sim), and, for a
# planted fault of the roster (../shared/spec/library.tcl spec_fault), "# spec: NAME" naming it.
# Returns a list of dicts: file cell name fault fails edits spec ("" without a spec line).
# Errors naming a malformed file.
proc ox_fault_cases {} {
    set out {}
    set cells [ox_cells]
    foreach f [lsort [glob -nocomplain [file join $::ox_root tests cases *.edits]]] {
        set base [file rootname [file tail $f]]
        if {![regexp {^(oxrail__[a-z0-9]+_[0-9]+)_(\w+)$} $base - cell name] || ![dict exists $cells $cell]} {
            error "$f: not named <cell>_<fault>.edits after a cell of the library"
        }
        set d [dict create file $f cell $cell name $name fault "" fails {} edits {} spec ""]
        foreach line [split [ox_read $f] \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[regexp {^#\s*fault:\s*(.+)$} $line - w]} { dict set d fault $w; continue }
            if {[regexp {^#\s*spec:} $line]} {
                if {![regexp {^#\s*spec:\s*(\w+)$} $line - w] || [dict get $d spec] ne ""} {
                    error "$f: '$line' (one '# spec: NAME' line, NAME a planted fault of the roster)"
                }
                dict set d spec $w; continue
            }
            if {[regexp {^#\s*fails:\s*(\S+)$} $line - w]} {
                if {$w ni {LVS sim}} { error "$f: '# fails: $w' (LVS or sim)" }
                dict lappend d fails $w; continue
            }
            if {[string match #* $line]} continue
            if {[llength $line] != 6 || [lindex $line 0] ni {erase paint}
                    || ![string is double -strict [lindex $line 2]] || ![string is double -strict [lindex $line 5]]} {
                error "$f: not an edit 'erase|paint TYPE x1 y1 x2 y2': $line"
            }
            dict lappend d edits {*}$line
        }
        if {[dict get $d fault] eq "" || ![llength [dict get $d fails]] || ![llength [dict get $d edits]]} {
            error "$f: needs a '# fault:' line, '# fails:' lines and edits"
        }
        lappend out $d
    }
    return $out
}
