# oxrail: the limits each cell meets (tclsh procs, sourced by char/characterize.tcl).
#
# The library's limits (tech/signoff.tcl: max_transition 1.5 ns, max_capacitance 0.05 pF) hold for a cell
# when Y's 20-80 % transition stays within max_transition for every arc state of every input, at every
# corner, with that input at max_transition and Y loaded with max_capacitance. A cell that cannot meet
# them gets its own, tighter ones (the specification allows tighter, never looser), found in two steps on
# the characterised tables and then confirmed by simulation at the point they allow:
#   1. Y's max_capacitance: the largest load at which Y's transitions stay within max_transition with the
#      sharpest input of the tables (an output stage too weak for the load: the cinv's level-2 gate);
#   2. each input's max_transition: the largest input slew at which they stay within it at that load (a
#      transmission gate passes its input's edge on: the mux's data inputs).
# Each is read off the tables by linear interpolation between grid points, rounded down to
# ox_char(limit_res_ns) or ox_char(limit_res_pf). The confirming decks simulate every input of such a
# cell at (its max_transition, Y's max_capacitance), every arc state and corner; where a transition is
# still past the limit, the limit that was tightened steps down by one resolution step (the input's
# max_transition where it was tightened, else Y's max_capacitance) and the decks run again, at most
# ox_char(limit_rounds) times.

set ::ox_char(limit_res_ns) 0.01
set ::ox_char(limit_res_pf) 0.001
set ::ox_char(limit_rounds) 5

# Y's transitions (ns, both edges) at slew row I of the tables, interpolated in load at LOAD: the largest
# over every arc state of every input of CELL (or of the inputs PINS) and every corner of RES
# (characterize.tcl's results).
proc ox_limit_worst {res cell i load {pins {}}} {
    set w 0.0
    dict for {corner cr} [dict get $res $cell] {
        if {![dict exists $cr pin]} continue
        dict for {pin r} [dict get $cr pin] {
            if {[llength $pins] && $pin ni $pins} continue
            foreach arc [dict get $r arcs] {
                foreach t {rise_transition fall_transition} {
                    set w [expr {max($w, [ox_limit_along $::ox_char(loads) [lindex [dict get $arc $t] $i] $load])}]
                }
            }
        }
    }
    return $w
}
# The value at X of the piecewise-linear curve through (XS, YS).
proc ox_limit_along {xs ys x} {
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        if {$x <= [lindex $xs $k+1]} break
    }
    set k [expr {min($k, [llength $xs] - 2)}]
    lassign [lrange $xs $k $k+1] x0 x1
    lassign [lrange $ys $k $k+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}
# The largest X (grid XS, rounded down to RES) at which the curve through (XS, YS) stays within LIM, on
# the line between the last grid point within it and the first past it; the grid's last X when none is
# past it; "" when even the first is.
proc ox_limit_crossing {xs ys lim res} {
    if {[lindex $ys 0] > $lim} { return "" }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $ys $k] > $lim} {
            lassign [lrange $xs $k-1 $k] x0 x1
            lassign [lrange $ys $k-1 $k] y0 y1
            set x [expr {$x0 + ($lim - $y0) / ($y1 - $y0) * ($x1 - $x0)}]
            return [expr {floor($x / $res + 1e-9) * $res}]
        }
    }
    return [lindex $xs end]
}

# Limits of CELL read off the tables in RES: dict ycap (pF) and slew (input pin -> ns).
proc ox_limits_from_tables {res cell inputs} {
    global ox_char
    set lim $::ox_limit(max_transition_ns)
    set ys [lmap l $ox_char(loads) { ox_limit_worst $res $cell 0 $l }]
    set ycap [ox_limit_crossing $ox_char(loads) $ys $lim $ox_char(limit_res_pf)]
    if {$ycap eq ""} {
        error "$cell: Y's transition exceeds $lim ns even at [lindex $ox_char(loads) 0] pF with a [lindex $ox_char(slews) 0] ns input"
    }
    set slew [dict create]
    foreach pin $inputs {
        # an input that never switches Y (no arc) keeps the library's
        if {![dict exists $res $cell [lindex $::ox_corner_order 0] pin $pin]} { dict set slew $pin $lim; continue }
        set ys {}
        for {set i 0} {$i < [llength $ox_char(slews)]} {incr i} { lappend ys [ox_limit_worst $res $cell $i $ycap $pin] }
        set s [ox_limit_crossing $ox_char(slews) $ys $lim $ox_char(limit_res_ns)]
        if {$s eq ""} { error "$cell: Y's transition exceeds $lim ns at $ycap pF with $pin at [lindex $ox_char(slews) 0] ns" }
        dict set slew $pin $s
    }
    return [dict create ycap $ycap slew $slew]
}

# 1 when LIMITS (ox_limits_from_tables) are the library's own.
proc ox_limits_are_library {limits} {
    if {[dict get $limits ycap] < $::ox_limit(max_capacitance_pf)} { return 0 }
    dict for {pin s} [dict get $limits slew] { if {$s < $::ox_limit(max_transition_ns)} { return 0 } }
    return 1
}

# Confirming decks of cell SPEC's LIMITS: {job what} pairs, one per input and corner, in DIR/<corner>/.
proc ox_limit_decks {spec limits dir} {
    set out {}
    dict for {pin s} [dict get $limits slew] {
        foreach corner $::ox_corner_order {
            lappend out [ox_bench_timing $spec $corner $pin [list $s] [list [dict get $limits ycap]] \
                [file join $dir $corner limit_[dict get $spec cell]_$pin]] [list $pin $corner]
        }
    }
    return $out
}
# The worst of Y's transitions (ns) in a confirming deck's LOG.
proc ox_limit_judge {spec corner pin limits log where} {
    set r [ox_parse_timing $spec $corner $pin [list [dict get $limits slew $pin]] [list [dict get $limits ycap]] $log $where]
    set w 0.0
    foreach arc [dict get $r arcs] {
        foreach t {rise_transition fall_transition} { set w [expr {max($w, [lindex [dict get $arc $t] 0 0])}] }
    }
    return $w
}
# 1 when Y's worst transition T (ns) at a cell's limits is within the library's max_transition.
proc ox_limit_met {t} { expr {$t <= $::ox_limit(max_transition_ns)} }
# LIMITS one step tighter after PIN failed: its max_transition where it was tightened, else Y's max_capacitance.
proc ox_limit_step {limits pin} {
    global ox_char
    set s [dict get $limits slew $pin]
    if {$s < $::ox_limit(max_transition_ns)} {
        dict set limits slew $pin [expr {round($s / $ox_char(limit_res_ns) - 1) * $ox_char(limit_res_ns)}]
    } else {
        dict set limits ycap [expr {round([dict get $limits ycap] / $ox_char(limit_res_pf) - 1) * $ox_char(limit_res_pf)}]
    }
    return $limits
}

# The limits of every cell of SPECS (dict cell -> spec) from the results RES, confirmed by simulation
# (JOBS parallel runs, decks under DIR). Returns dict cell -> limits (ycap, slew); prints each cell whose
# limits are tighter than the library's, with the worst transition simulated at them.
proc ox_cell_limits {specs res jobs dir} {
    set out [dict create]
    set open {}
    dict for {cell spec} $specs {
        if {![llength [dict get $spec inputs]]} continue
        dict set out $cell [ox_limits_from_tables $res $cell [dict get $spec inputs]]
        if {![ox_limits_are_library [dict get $out $cell]]} { lappend open $cell }
    }
    for {set round 0} {[llength $open]} {incr round} {
        if {$round >= $::ox_char(limit_rounds)} {
            error "limits of [join $open {, }] not confirmed after $round rounds of decks"
        }
        set decks {}; set what {}
        set ran $out   ;# the limits this round's decks simulate
        foreach cell $open {
            foreach {job w} [ox_limit_decks [dict get $specs $cell] [dict get $ran $cell] [file join $dir r$round]] {
                lappend decks $job; lappend what [list $cell {*}$w]
            }
        }
        set logs [ox_spice_parallel $jobs $decks]
        set next {}
        set stepped {}
        set worst [dict create]
        foreach w $what job $decks log $logs {
            lassign $w cell pin corner
            set t [ox_limit_judge [dict get $specs $cell] $corner $pin [dict get $ran $cell] $log [file join {*}[lrange $job 0 1]].sp]
            # one step a round for an input past the limit at any corner
            if {![ox_limit_met $t] && [list $cell $pin] ni $stepped} {
                lappend stepped [list $cell $pin]
                dict set out $cell [ox_limit_step [dict get $out $cell] $pin]
                if {$cell ni $next} { lappend next $cell }
            }
            if {![dict exists $worst $cell] || $t > [dict get $worst $cell]} { dict set worst $cell $t }
        }
        foreach cell $open {
            if {$cell in $next} continue
            set l [dict get $out $cell]
            puts [format "limits %s: Y max_capacitance %s pF, %s; Y's worst transition there %.4f ns" $cell \
                [dict get $l ycap] [join [lmap {p s} [dict get $l slew] {format "%s %g ns" $p $s}] {, }] [dict get $worst $cell]]
        }
        set open $next
    }
    return $out
}
