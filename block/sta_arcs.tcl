# oxrail block: the worst path of one delay kind and the timing arc taken at each cell on it, with the
# arc's state (the `when` of its Liberty timing group). Sourced by OpenSTA (sta, in the script that
# block/block_lib.tcl ox_blk_sta writes) after the design is timed; prints lines that ox_blk_sta reads:
#   OXWORST {kind max start PIN end PIN arrival NS slack NS}
#   OXARC   {inst I cell C from PIN from_rf rise|fall to PIN to_rf rise|fall delay NS arrival NS
#            states {WHEN ...} sense S candidates {{WHEN ARC_NS} ...}}
#   OXARCERR text                       (a cell on the path whose arc could not be named)
# WHEN is the `when` as the Liberty writes it (e.g. A0&!A1), "-" for a timing group without one.
#
# Why it is reconstructed: OpenSTA 3.1's Tcl API gives a path's points (pin, transition, arrival;
# `get_property PATH_END points`) but not the arc a point was reached through: a Path has no
# previous-arc accessor, no path or path-end property and no report_checks field names it (tried:
# get_property on points and path ends: arc, timing_arc, prev_arc, edge; report_checks -fields and
# -format json), and report_dcalc lists every arc of the cell, not the one taken. What it does give:
# one timing edge per Liberty timing group (get_timing_edges -from PIN -to PIN), each edge's `when`
# ([$edge cond]) and its arcs' delays ([$edge arc_delay ARC SCENE max|min]). OpenSTA's search keeps,
# at a pin and transition, the latest arrival over every enabled arc reaching it (the earliest for
# min), and every arc from the same input pin and transition starts from the same arrival: so the arc
# taken is the one of the largest delay (smallest for min) among the enabled arcs from the path's
# input pin and transition to its output pin and transition. States whose arcs tie exactly are all
# named (OpenSTA keeps one of them; which one the API does not tell).

# The Liberty form of an edge's `when`: OpenSTA prints the function it parsed with * for & and with
# parentheses around each pair ("(A0*S)*!S_N" for "A0&S&!S_N"); the project's `when`s are
# conjunctions of pins and negated pins, so the Liberty's text comes back by dropping the
# parentheses and writing & again. Anything else is returned as OpenSTA printed it (the Liberty
# check of ox_blk_path_state_problems then names it). "-" for an edge without `when`.
proc ox_sta_when {edge} {
    set c [$edge cond]
    if {$c eq ""} { return - }
    set w [string map {( "" ) "" * &} $c]
    if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*(&!?[A-Za-z_][A-Za-z0-9_]*)*$} $w]} { return $c }
    return $w
}

proc ox_sta_rf {rf} { expr {$rf eq "^" ? "rise" : "fall"} }
proc ox_sta_ns {seconds} { format %.9f [expr {$seconds * 1e9}] }

# The enabled arcs from pin FROM (transition FROM_RF, ^ or v) to pin TO (TO_RF), one per timing
# edge: a list of {when delay_seconds sense}, sorted by when (the text is the same run to run).
proc ox_sta_candidate_arcs {from from_rf to to_rf min_max} {
    set scene [sta::cmd_scene]
    set out {}
    foreach edge [get_timing_edges -from $from -to $to] {
        if {[sta::edge_disable_reason $edge] ne ""} continue
        foreach arc [$edge timing_arcs] {
            if {[$arc from_edge] ne $from_rf || [$arc to_edge] ne $to_rf} continue
            if {[sta::timing_arc_disabled $edge $arc]} continue
            lappend out [list [ox_sta_when $edge] [$edge arc_delay $arc $scene $min_max] [$edge sense]]
        }
    }
    lsort -index 0 $out
}

# The arc taken from path point IN (an input pin of a cell) to point OUT (its output pin): the
# OXARC dict of the cell, or an error naming the cell when no enabled arc joins the two.
proc ox_sta_cell_arc {in out min_max} {
    set ipin [$in pin]
    set opin [$out pin]
    set inst [get_full_name [$ipin instance]]
    set cands [ox_sta_candidate_arcs $ipin [$in edge] $opin [$out edge] $min_max]
    if {![llength $cands]} {
        error "$inst: no enabled arc [get_full_name $ipin] [$in edge] -> [get_full_name $opin] [$out edge]"
    }
    set pick [expr {$min_max eq "max" ? "max" : "min"}]
    set best [tcl::mathfunc::$pick {*}[lmap c $cands {lindex $c 1}]]
    set taken [lsearch -all -inline -real -index 1 $cands $best]
    set senses [lsort -unique [lmap c $taken {lindex $c 2}]]
    dict create inst $inst cell [get_property [$ipin instance] ref_name] \
        from [get_property $ipin lib_pin_name] from_rf [ox_sta_rf [$in edge]] \
        to [get_property $opin lib_pin_name] to_rf [ox_sta_rf [$out edge]] \
        delay [ox_sta_ns [expr {[$out arrival] - [$in arrival]}]] arrival [ox_sta_ns [$out arrival]] \
        states [lmap c $taken {lindex $c 0}] sense [join $senses /] \
        candidates [lmap c $cands {list [lindex $c 0] [ox_sta_ns [lindex $c 1]]}]
}

# Print the worst path of MIN_MAX (max: setup, min: hold) and the arc of each cell on it.
proc ox_sta_worst_path_arcs {min_max} {
    set ends [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
    if {![llength $ends]} { puts "OXARCERR no $min_max path"; return }
    set end [lindex $ends 0]
    set points [get_property $end points]
    puts "OXWORST [list kind $min_max start [get_full_name [get_property $end startpoint]] \
        end [get_full_name [get_property $end endpoint]] arrival [ox_sta_ns [$end data_arrival_time]] \
        slack [ox_sta_ns [$end slack]]]"
    for {set i 1} {$i < [llength $points]} {incr i} {
        set in [lindex $points [expr {$i - 1}]]
        set out [lindex $points $i]
        set ipin [$in pin]
        set opin [$out pin]
        # a cell arc joins a leaf instance's input pin to an output pin of the same instance;
        # every other step (a port to a pin, a driver to a load) is a wire
        if {[$ipin is_top_level_port] || [$opin is_top_level_port]} continue
        if {![$ipin is_load] || ![$opin is_driver]} continue
        if {[$ipin instance] ne [$opin instance]} continue
        if {[catch {ox_sta_cell_arc $in $out $min_max} arc]} {
            puts "OXARCERR $arc"
        } else {
            puts "OXARC [list {*}$arc]"
        }
    }
}
