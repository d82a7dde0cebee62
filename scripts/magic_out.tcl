# Magic batch: write views of one cell from <cell>.mag (or <cell>.gds) in the current folder.
#   magic ... scripts/magic_out.tcl <cell> <what> ...
# what: gds      -> <cell>.gds
#       lvs      -> <cell>.lvs.spice   (connectivity only, for netgen)
#       rc       -> <cell>.rc.spice    (R+C extraction, for simulation)
#       lef      -> <cell>.lef
# Magic numbers the parasitic R and C elements in hash order, which differs from run to run
# (the same network, listed in another order, moves ngspice's last digits). Put them in one
# canonical order: each R or C line by its sorted nodes and value, renumbered.
proc ox_canon_rc {f} {
    set h [open $f]; set lines [split [read $h] \n]; close $h
    set out {}; set rc {R {} C {}}
    foreach l $lines {
        if {[regexp {^([RC])\d+ (\S+) (\S+) (\S+)$} $l - t a b v]} {
            dict lappend rc $t [list {*}[lsort [list $a $b]] $v]
            if {![info exists at]} { set at [llength $out] }
        } else { lappend out $l }
    }
    if {![info exists at]} return
    set el {}
    foreach t {R C} {
        set i 0
        foreach e [lsort -dictionary [dict get $rc $t]] { lappend el "$t$i [join $e { }]"; incr i }
    }
    set h [open $f w]; puts -nonewline $h [join [linsert $out $at {*}$el] \n]; close $h
}

set args [lrange $argv [lsearch -glob $argv *magic_out.tcl]+1 end]
set cell [lindex $args 0]
if {[file exists $cell.mag]} {
    load $cell -silent
} elseif {[file exists $cell.gds]} {
    gds read $cell.gds
    load $cell
} else {
    puts stderr "magic_out: no layout $cell.mag or $cell.gds in [pwd]"
    quit -noprompt
}
select top cell
foreach what [lrange $args 1 end] {
    switch -- $what {
        gds {
            gds write $cell.gds
        }
        lvs {
            extract do local
            extract no capacitance
            extract all
            ext2spice lvs
            ext2spice -o $cell.lvs.spice
        }
        rc {
            extract do local
            extract do capacitance
            extract do resistance
            extract all
            ext2spice lvs
            ext2spice cthresh 0
            extresist tolerance 10
            extresist all
            ext2spice rthresh 0
            ext2spice extresist on
            ext2spice -o $cell.rc.spice
            ox_canon_rc $cell.rc.spice
        }
        lef {
            lef write $cell.lef -pinonly
        }
        default { puts stderr "magic_out: unknown view $what" }
    }
}
quit -noprompt
