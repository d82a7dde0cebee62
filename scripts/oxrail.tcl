# oxrail: shared tclsh procs for builds and checks (kit check, tool runs, arrays).
# Source from tclsh: source [file join $root scripts oxrail.tcl]

set ::ox_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ox_root tech template.tcl]
source [file join $::ox_root tech signoff.tcl]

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

# Run a command in folder DIR, output to LOG; error naming the log on failure.
proc ox_run {dir log args} {
    set rc [catch {exec -ignorestderr sh -c {cd "$1" && shift && exec "$@"} sh $dir {*}$args >& $log < /dev/null} err]
    if {$rc} { error "[lindex $args 0] failed (see $log)" }
}

# xschem netlist of SCH (LVS form, top as subcircuit) into OUTDIR/<cell>.spice.
proc ox_xschem {sch outdir} {
    if {![file readable $sch]} { error "$sch: no such schematic" }
    file mkdir $outdir
    set cell [file rootname [file tail $sch]]
    set out [file join $outdir $cell.spice]
    file delete $out
    ox_run $outdir [file join $outdir $cell.xschem.log] xschem -n -s -q -x \
        --rcfile [file join [ox_kit] libs.tech xschem xschemrc] \
        --tcl "set lvs_netlist 1; set top_is_subckt 1" -o [file normalize $outdir] [file normalize $sch]
    if {![file exists $out] || ![regexp -line "^\\.subckt $cell " [ox_read $out]]} {
        error "$sch: xschem wrote no subcircuit $cell (malformed schematic? see [file join $outdir $cell.xschem.log])"
    }
    return $out
}

proc ox_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc ox_write {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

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
