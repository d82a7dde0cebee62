#!/usr/bin/env tclsh
# Picture of one cell's Bennett-clocked energy per cycle vs ramp time, from the table of the
# report's section "## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)":
# one curve per input vector and the mean drawn thicker, log-log, by gnuplot (pngcairo).
# Usage: tclsh scripts/energy_png.tcl REPORT.md CELL OUT.png
# Writes OUT's .dat (the curves) and .gp (the gnuplot script) beside OUT.png and prints
# "energy_png: OUT.png WxH, N curves". Bad input: "energy_png: FILE: why" on stderr, exit 2.

set energy_section "## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)"
set energy_size {900 600}

# The rows "| CELL | vector | dissipated fJ | ... |" of the Bennett table in report text TEXT:
# {RAMPS CURVES}, RAMPS the ramp times in ns from the header, CURVES a dict vector -> energies (fJ),
# in the table's order. Errors say what is missing or malformed.
proc bennett_energy {text cell} {
    set at [string first "$::energy_section\n" $text]
    if {$at < 0} { error "no section \"$::energy_section\"" }
    set ramps {}
    set curves [dict create]
    foreach line [lrange [split [string range $text $at end] \n] 1 end] {
        if {[string match "## *" $line]} break
        if {![string match |* $line]} continue
        set cols [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
        if {[lrange $cols 0 2] eq {cell vector quantity}} {
            set ramps [lmap c [lrange $cols 3 end] {
                if {![regexp {^(\S+) ns$} $c - t] || ![string is double -strict $t] || $t <= 0} {
                    error "Bennett table header: column '$c' is not a ramp time 'T ns'"
                }
                set t
            }]
        } elseif {[lindex $cols 0] eq $cell && [lindex $cols 2] eq "dissipated fJ"} {
            set energies [lrange $cols 3 end]
            if {![llength $ramps] || [llength $energies] != [llength $ramps]} {
                error "Bennett table row '$line': not one energy per ramp of the header ($ramps ns)"
            }
            foreach e $energies {
                if {![string is double -strict $e] || $e <= 0} {
                    error "Bennett table row '$line': '$e' is not a positive energy (a log axis needs one)"
                }
            }
            dict set curves [lindex $cols 1] $energies
        }
    }
    if {![llength $ramps]} { error "section \"$::energy_section\" holds no table header '| cell | vector | quantity | ...'" }
    if {![dict size $curves]} { error "no 'dissipated fJ' row for cell $cell in the Bennett table" }
    return [list $ramps $curves]
}

# Data file DAT: a column of ramp times, then one column of energies a curve of NAMES.
proc energy_write_data {dat ramps curves names} {
    set lines [list "# ramp_ns $names"]
    for {set i 0} {$i < [llength $ramps]} {incr i} {
        set row [lindex $ramps $i]
        foreach name $names { lappend row [lindex [dict get $curves $name] $i] }
        lappend lines $row
    }
    set h [open $dat w]
    puts $h [join $lines \n]
    close $h
}

# The gnuplot script drawing data file DAT (columns: ramp, then NAMES) into PNG; the mean thick, black.
proc energy_plot_script {cell names dat png} {
    lassign $::energy_size w h
    set plots {}
    foreach name $names {
        set col [expr {[llength $plots] + 2}]
        set style [expr {$name eq "mean" ? {lw 4 lc rgb "black" pt 7 ps 1.3} : "lw 2 pt [expr {$col - 1}] ps 1.1"}]
        lappend plots "'$dat' using 1:$col with linespoints $style title '$name'"
    }
    return [join [list \
        "set terminal pngcairo noenhanced size $w,$h font 'sans,12'" \
        "set output '$png'" \
        "set title '$cell: Bennett-clocked energy per cycle vs ramp (tt, extracted)'" \
        "set xlabel 'ramp time (ns)'" \
        "set ylabel 'dissipated energy per cycle (fJ)'" \
        "set logscale xy" \
        "set grid xtics ytics mxtics mytics lc rgb '#dddddd'" \
        "set key top right box opaque" \
        "plot [join $plots {, }]" ""] \n]
}

# Run gnuplot on script GP in its own folder; errors carry gnuplot's own message.
proc energy_run_gnuplot {gp png} {
    if {[auto_execok gnuplot] eq ""} { error "$gp: gnuplot is not on PATH" }
    file delete $png
    set rc [catch {exec -ignorestderr sh -c {cd "$1" && exec gnuplot "$2"} sh \
        [file dirname $gp] [file tail $gp] < /dev/null 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} { error "$gp: gnuplot failed: [string trim $out]" }
    if {![file exists $png]} { error "$gp: gnuplot wrote no $png: [string trim $out]" }
}

# "WxH" of PNG file F, from its header.
proc energy_png_size {f} {
    set h [open $f rb]
    set head [read $h 24]
    close $h
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || ![binary scan $head @16II w h]} {
        error "$f: gnuplot wrote no PNG"
    }
    return ${w}x$h
}

# CELL's picture OUT.png from REPORT, with its .dat and .gp beside it; returns the curves' names.
proc energy_png {report cell png} {
    if {[catch {open $report} h]} { error "$report: cannot read it: $h" }
    set text [read $h]
    close $h
    if {[catch {bennett_energy $text $cell} res]} { error "$report: $res" }
    lassign $res ramps curves
    set names [lsearch -all -inline -exact -not [dict keys $curves] mean]
    if {[dict exists $curves mean]} { lappend names mean }
    set stem [file rootname $png]
    energy_write_data $stem.dat $ramps $curves $names
    set h [open $stem.gp w]
    puts -nonewline $h [energy_plot_script $cell $names [file tail $stem.dat] [file tail $png]]
    close $h
    energy_run_gnuplot $stem.gp $png
    return $names
}

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/energy_png.tcl REPORT.md CELL OUT.png"
    exit 2
}
lassign $argv report cell png
if {[catch {
    set names [energy_png $report $cell $png]
    set size [energy_png_size $png]
} err]} {
    puts stderr "energy_png: $err"
    exit 2
}
puts "energy_png: $png $size, [llength $names] curves"
