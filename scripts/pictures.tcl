#!/usr/bin/env tclsh
# Pictures of every lab cell: OUTDIR/<cell>.png, its layout (build/cells/<cell>.gds, from
# `make cells`) in the kit's layer colours, and OUTDIR/<cell>_energy.png, its Bennett-clocked
# energy per cycle vs ramp from reports/characterisation.md.
# Usage: tclsh scripts/pictures.tcl [OUTDIR]   (default build/pictures; `make pictures`)
# Prints one line per picture; on the first failure its message on stderr, exit 2.
source [file join [file dirname [info script]] oxrail.tcl]

set pictures_layout_width 600

# The cells of labs/*/ (ox_cells, without the cells of cells/).
proc lab_cells {} {
    set labs [file join $::ox_root labs]
    lsort [dict keys [dict filter [ox_cells] script {cell dir} {
        expr {[file dirname $dir] eq $labs}
    }]]
}

# Run a picture command; returns its stdout line, errors with its own message.
proc picture_run {args} {
    if {[catch {exec -ignorestderr {*}$args < /dev/null 2>@1} out]} { error [string trim $out] }
    return [string trim $out]
}

proc pictures {outdir} {
    set p [ox_python_problem]
    if {$p ne ""} { error $p }
    set lyp [file join [ox_kit] libs.tech klayout tech sky130A.lyp]
    set report [file join $::ox_root reports characterisation.md]
    file mkdir $outdir
    foreach cell [lab_cells] {
        set gds [file join $::ox_root build cells $cell.gds]
        if {![file exists $gds]} { error "$gds is missing: run `make cells` first" }
        puts [picture_run $::env(PYTHON_EXE) [file join $::ox_root scripts layout_png.py] \
            $gds [file join $outdir $cell.png] --lyp $lyp --width $::pictures_layout_width]
        puts [picture_run [info nameofexecutable] [file join $::ox_root scripts energy_png.tcl] \
            $report $cell [file join $outdir ${cell}_energy.png]]
    }
}

set outdir [expr {$argc ? [lindex $argv 0] : [file join $ox_root build pictures]}]
if {$argc > 1} {
    puts stderr {usage: tclsh scripts/pictures.tcl [OUTDIR]}
    exit 2
}
if {[catch {pictures $outdir} err]} {
    puts stderr "pictures: $err"
    exit 2
}
