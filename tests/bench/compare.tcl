# oxrail tests/bench: independent SPICE benches for the Liberty views and reports/characterisation.md,
# the comparison half: the plan of what to simulate read from the files under test, a Liberty reader, a
# reader of the report's markdown tables, the comparisons and their tolerances. The simulation half is
# simulate.tcl (sourced here): like it, this file shares no code with char/ or scripts/sim.tcl.
#
# Sections:
#   1. tolerances (bn_tol)
#   2. the plan: what the files under test ask to be simulated
#   3. Liberty reader
#   4. records and UNMET.md scopes
#   5. Liberty comparison (every side state of every arc; the limits gate)
#   6. report reader and comparison
source [file join [file dirname [info script]] simulate.tcl]

# ---------------------------------------------------------------------------------------------------
# 1. Tolerances
# ---------------------------------------------------------------------------------------------------
# Tolerances, per gate: a figure F under test agrees with the simulated S when
#   |F - S| <= rel * |S| + abs + q(F)
# where q(F) is half a unit of the last digit printed in F (rounding of the file itself).
# The values and their reasons are set from the measured agreement: see tests/stage_bench.tcl.
set bn_tol [dict create \
    delay      {rel 0.005 abs 5e-5   unit ns} \
    transition {rel 0.01  abs 5e-5   unit ns} \
    cap        {rel 0.005 abs 0      unit pF} \
    power      {rel 0.01  abs 5e-6   unit pJ} \
    leak       {rel 0.002 abs 0      unit nW} \
    rep_delay  {rel 0.005 abs 0      unit ps} \
    rep_cap    {rel 0.005 abs 0      unit fF} \
    rep_energy {rel 0.005 abs 0      unit fJ} \
    rep_leak   {rel 0.002 abs 0      unit pW} \
    ben_energy {rel 0.01  abs 2e-5   unit fJ} \
    ben_resid  {rel 0     abs 5e-4   unit V} \
    min_energy {rel 0.01  abs 2e-5   unit fJ} \
    min_side   {rel 0.01  abs 2e-5   unit fJ} \
    parked     {rel 0.01  abs 0      unit pW} \
    leak_part  {rel 0.002 abs 0      unit pW} \
]

# Half a unit of the last printed digit of the number text S (0 for a number with no text).
proc bn_quantum {s} {
    set s [string trim $s]
    if {![regexp {\d} $s] || ![regexp {^[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?$} $s - ip fp ex]} { return 0 }
    # the exponent in decimal (Tcl reads "-09" as an invalid octal number)
    set ex [expr {$ex eq "" ? 0 : [scan $ex %d]}]
    return [expr {0.5 * pow(10.0, -[string length $fp] + $ex)}]
}

# The limit of gate KIND for simulated S and printed F (text): rel*|S| + abs + q(F).
proc bn_limit {kind sim {ftext ""}} {
    set t [dict get $::bn_tol $kind]
    return [expr {[dict get $t rel] * abs($sim) + [dict get $t abs] + [bn_quantum $ftext]}]
}

# Compare figure text FTEXT with simulated SIM under gate KIND. Returns {ok dev limit}.
proc bn_within {kind ftext sim} {
    if {![string is double -strict $ftext]} { return [list 0 NaN 0] }
    set lim [bn_limit $kind $sim $ftext]
    set dev [expr {$ftext - $sim}]
    return [list [expr {abs($dev) <= $lim}] $dev $lim]
}

# ---------------------------------------------------------------------------------------------------
# 2. The plan (bn_simulate's input, simulate.tcl)
# ---------------------------------------------------------------------------------------------------
# The library file under test for CORNER.
proc bn_lib_file {corner} {
    return [file join $::ox_root views oxrail__[dict get $::ox_corners($corner) name].lib]
}
proc bn_report_file {} { return [file join $::ox_root reports characterisation.md] }

# The plan of the files under test: the timing points and each pin's own limits points of the Liberty
# views of every corner present, and the report's extras (bn_report_plan).
proc bn_plan {} {
    set libs {}
    foreach corner $::ox_corner_order {
        set f [bn_lib_file $corner]
        if {[file exists $f] && ![catch {bn_lib_read $f} lib]} { lappend libs $lib }
    }
    dict merge [dict create points [bn_points $libs] limits [bn_limit_points $libs]] [bn_report_plan]
}

# Timing points to simulate every arc state at ({slew load} bn_key texts): for each Liberty of LIBS, its
# tables' corner (smallest slew and load) and middle grid point; the reference point of the report and
# input capacitance; the library's limits (tech/signoff.tcl max_transition, max_capacitance).
proc bn_points {libs} {
    set pts [list [bn_ref] [list $::ox_limit(max_transition_ns) $::ox_limit(max_capacitance_pf)]]
    foreach lib $libs {
        foreach tb [bn_lib_find $lib cell_rise] {
            lassign [bn_lib_table $lib $tb] i1 i2
            if {![llength $i1] || ![llength $i2]} continue
            lappend pts [list [lindex $i1 0] [lindex $i2 0]]
            lappend pts [list [lindex $i1 [expr {[llength $i1] / 2}]] [lindex $i2 [expr {[llength $i2] / 2}]]]
        }
    }
    return [lsort -unique [lmap p $pts {list [bn_key [lindex $p 0]] [bn_key [lindex $p 1]]}]]
}

# Each input pin's own limits point {its max_transition, Y's max_capacitance} (bn_key texts) in every
# Liberty of LIBS: dict CELL -> PIN -> points. Only values within (0, the library's]: a pin claiming more
# fails on its attribute (bn_cmp_limit_attrs), and the timing deck's window holds the library's slew.
proc bn_limit_points {libs} {
    set out [dict create]
    foreach lib $libs {
        foreach cell [bn_logic_cells] {
            set cg [bn_lib_groups $lib cell $cell]
            if {[llength $cg] != 1} continue
            set cg [lindex $cg 0]
            set mc [bn_pin_attr $cg Y max_capacitance]
            if {![bn_within_library $mc max_capacitance_pf]} continue
            foreach pin [dict get [bn_cell $cell] inputs] {
                set mt [bn_pin_attr $cg $pin max_transition]
                if {![bn_within_library $mt max_transition_ns]} continue
                set p [list [bn_key $mt] [bn_key $mc]]
                set have [expr {[dict exists $out $cell $pin] ? [dict get $out $cell $pin] : {}}]
                if {$p ni $have} { dict set out $cell $pin [concat $have [list $p]] }
            }
        }
    }
    return $out
}
# Attribute A of pin PIN in cell group CG, "" when the pin has no single group or the attribute is absent.
proc bn_pin_attr {cg pin a} {
    set pg [bn_lib_groups $cg pin $pin]
    expr {[llength $pg] == 1 ? [bn_lib_attr [lindex $pg 0] $a] : ""}
}
# 1 when the text X is a number in (0, ox_limit(KEY)] (a limit no looser than the library's).
proc bn_within_library {x key} { expr {[string is double -strict $x] && $x > 0 && $x <= $::ox_limit($key)} }

# Report-driven extras: kit cells named in it, Bennett ramps of its sweep, rows of its minimum table.
proc bn_report_plan {} {
    set r [dict create kit {} ramps {} minima {}]
    set f [bn_report_file]
    if {![file exists $f] || [catch {bn_md_tables [ox_read $f]} tabs]} { return $r }
    foreach t $tabs {
        set h [dict get $t header]
        foreach row [dict get $t rows] {
            set c [lindex $row 0]
            if {[string match sky130_fd_sc_hd__* $c]} { dict lappend r kit $c }
        }
        if {[lrange $h 0 2] eq {cell vector quantity}} {
            foreach col [lrange $h 3 end] {
                if {[regexp {^([0-9.eE+-]+) ns$} $col - T]} { dict lappend r ramps $T }
            }
        }
        if {[lrange $h 0 2] eq {cell vector {minimum-energy ramp ns}}} {
            foreach row [dict get $t rows] {
                lassign $row c v T
                if {[string is double -strict $T] && $T > 0} { dict lappend r minima [list $c $v $T] }
            }
        }
    }
    return $r
}

# ---------------------------------------------------------------------------------------------------
# 3. Liberty reader
# ---------------------------------------------------------------------------------------------------
# A node: {g NAME ARGS CHILDREN} group, {a NAME VALUE} simple attribute, {c NAME ARGS} complex attribute.
# Strings lose their quotes. bn_lib_read returns the library group.
proc bn_lib_read {file} {
    if {![file exists $file]} { error "$file is missing" }
    set t [ox_read $file]
    set t [regsub -all {/\*.*?\*/} $t " "]
    set t [regsub -all {\\\r?\n} $t " "]
    set ::bn_ltok [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $t]
    set ::bn_lpos 0
    set ::bn_lfile $file
    set top [bn_lib_stmts 0]
    set libs [lmap n $top { expr {[lindex $n 0] eq "g" && [lindex $n 1] eq "library" ? $n : [continue]} }]
    if {[llength $libs] != 1} { error "$file: [llength $libs] library groups (want 1)" }
    return [lindex $libs 0]
}
proc bn_lib_unq {s} { expr {[string index $s 0] eq "\"" ? [string range $s 1 end-1] : $s} }
proc bn_lib_stmts {depth} {
    set out {}
    set n [llength $::bn_ltok]
    while {$::bn_lpos < $n} {
        set name [lindex $::bn_ltok $::bn_lpos]
        if {$name eq "\}"} {
            if {$depth == 0} { error "$::bn_lfile: unbalanced \}" }
            incr ::bn_lpos
            return $out
        }
        if {$name eq ";"} { incr ::bn_lpos; continue }
        set op [lindex $::bn_ltok [incr ::bn_lpos]]
        incr ::bn_lpos
        if {$op eq ":"} {
            set v {}
            while {$::bn_lpos < $n && [lindex $::bn_ltok $::bn_lpos] ne ";"} {
                lappend v [lindex $::bn_ltok $::bn_lpos]; incr ::bn_lpos
            }
            incr ::bn_lpos
            lappend out [list a $name [bn_lib_unq [join $v " "]]]
        } elseif {$op eq "("} {
            set args {}
            while {$::bn_lpos < $n && [set tk [lindex $::bn_ltok $::bn_lpos]] ne ")"} {
                if {$tk ne ","} { lappend args [bn_lib_unq $tk] }
                incr ::bn_lpos
            }
            incr ::bn_lpos
            if {[lindex $::bn_ltok $::bn_lpos] eq "\{"} {
                incr ::bn_lpos
                lappend out [list g $name $args [bn_lib_stmts [expr {$depth + 1}]]]
            } else {
                lappend out [list c $name $args]
            }
        } else {
            error "$::bn_lfile: unexpected '$op' after '$name'"
        }
    }
    if {$depth > 0} { error "$::bn_lfile: unterminated group" }
    return $out
}
# Child groups of NODE named NAME (and, when ARG is given, whose first argument is ARG).
proc bn_lib_groups {node name {arg ""}} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "g" && [lindex $ch 1] eq $name && ($arg eq "" || [lindex $ch 2 0] eq $arg)} { lappend out $ch }
    }
    return $out
}
# Simple attribute NAME of NODE, or "" (list of all values when several).
proc bn_lib_attr {node name} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "a" && [lindex $ch 1] eq $name} { lappend out [lindex $ch 2] }
    }
    return [expr {[llength $out] == 1 ? [lindex $out 0] : $out}]
}
proc bn_lib_complex {node name} {
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "c" && [lindex $ch 1] eq $name} { return [lindex $ch 2] }
    }
    return ""
}
# Every group named NAME anywhere under NODE.
proc bn_lib_find {node name} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] ne "g"} continue
        if {[lindex $ch 1] eq $name} { lappend out $ch }
        lappend out {*}[bn_lib_find $ch $name]
    }
    return $out
}
proc bn_lib_nums {s} { return [lmap x [split $s ,] { string trim $x }] }
# A table group -> {index_1 index_2 rows} (number texts), indexes from the template when absent.
proc bn_lib_table {lib tb} {
    set tmpl [lindex $tb 2 0]
    set i1 [bn_lib_complex $tb index_1]; set i2 [bn_lib_complex $tb index_2]
    foreach kind {lu_table_template power_lut_template} {
        foreach g [bn_lib_groups $lib $kind $tmpl] {
            if {$i1 eq ""} { set i1 [bn_lib_complex $g index_1] }
            if {$i2 eq ""} { set i2 [bn_lib_complex $g index_2] }
        }
    }
    set rows [lmap r [bn_lib_complex $tb values] { bn_lib_nums $r }]
    return [list [bn_lib_nums [lindex $i1 0]] [bn_lib_nums [lindex $i2 0]] $rows]
}

# ---------------------------------------------------------------------------------------------------
# 4. Records and UNMET.md scopes
# ---------------------------------------------------------------------------------------------------
# A comparison record: {ok kind entry gate figure simulated limit}.
proc bn_rec {kind entry gate fig sim} {
    lassign [bn_within $gate $fig $sim] ok dev lim
    return [list $ok $kind $entry $gate $fig $sim $lim]
}
proc bn_bad {kind entry msg} { return [list 0 $kind $entry - $msg "" ""] }
proc bn_rec_text {r} {
    lassign $r ok kind entry gate fig sim lim
    if {$gate eq "-"} { return "$entry: $fig" }
    if {![string is double -strict $sim] || ![string is double -strict $fig]} { return "$entry: $fig, want $sim" }
    if {$gate in {= <= >=}} { return [format "%s: %s, want %s %.6g" $entry $fig $gate $sim] }
    return [format "%s: %s vs simulated %.6g (limit %.3g)" $entry $fig $sim $lim]
}
proc bn_fails {recs} { lmap r $recs { expr {[lindex $r 0] || [bn_unmet [bn_rec_text $r]] ? [continue] : $r} } }

# Figures listed in UNMET.md (figure not yet met; no release while a row stands). A row whose figure
# column opens with `CELL Bennett energy, ramps >= T ns` covers the Bennett sweep, minimum-energy and
# step-convergence entries of CELL at ramps of T ns and more: their mismatches are listed (bn_unmet_recs),
# not failed. Without the row they fail again. Returns {cell T} pairs.
proc bn_unmet_scopes {} {
    if {[info exists ::bn_unmet_cache]} { return $::bn_unmet_cache }
    set out {}
    set f [file join $::ox_root UNMET.md]
    if {[file exists $f]} {
        foreach {- c T} [regexp -all -inline -line {^\|\s*`(oxrail__\w+) Bennett energy, ramps >= ([0-9.]+) ns`} [ox_read $f]] {
            lappend out [list $c $T]
        }
    }
    set ::bn_unmet_cache $out
    return $out
}
# 1 when the entry TEXT (bn_rec_text, or a convergence entry "CELL vector I ramp T ns ...") lies in an
# UNMET.md scope.
proc bn_unmet {text} {
    foreach s [bn_unmet_scopes] {
        lassign $s c T
        if {[string first "$c " $text] < 0} continue
        if {![regexp {^(?:Bennett|minimum) } $text] && ![regexp "^$c vector \\d+ ramp " $text]} continue
        if {[regexp {(?:at|ramp) ([0-9.eE+]+) ns} $text - r] && $r >= $T} { return 1 }
    }
    return 0
}
proc bn_unmet_recs {recs} { lmap r $recs { expr {![lindex $r 0] && [bn_unmet [bn_rec_text $r]] ? $r : [continue]} } }

# ---------------------------------------------------------------------------------------------------
# 5. Liberty comparison
# ---------------------------------------------------------------------------------------------------
# Compare Liberty FILE (corner CORNER) with the results R. Returns a list of records, the limits gate's
# (kind limits) among them.
proc bn_cmp_lib {file corner R} {
    if {[catch {bn_lib_read $file} lib]} { return [list [bn_bad library $file $lib]] }
    set recs [bn_cmp_voltage_map $lib $corner]
    foreach cell [bn_logic_cells] {
        set cg [bn_lib_groups $lib cell $cell]
        if {[llength $cg] != 1} { lappend recs [bn_bad cell $cell "[llength $cg] cell groups in $file"]; continue }
        set cg [lindex $cg 0]
        lappend recs {*}[bn_cmp_pg_pins $cg $cell] {*}[bn_cmp_leakage $cg $cell $corner $R] \
            {*}[bn_cmp_related_pins $cg $cell] {*}[bn_cmp_pin_caps $cg $cell $corner $R] \
            {*}[bn_cmp_limit_attrs $cg $cell] {*}[bn_cmp_arcs $lib $cg $cell $corner $R] \
            {*}[bn_check_limits $cg $cell $corner $R]
    }
    return $recs
}

# voltage_map of library LIB: every clock and bias pin of the cells at its full-rail voltage at CORNER.
proc bn_cmp_voltage_map {lib corner} {
    set vdd [dict get $::ox_corners($corner) vdd]
    set vmap [dict create]
    foreach ch [lindex $lib 3] {
        if {[lindex $ch 0] eq "c" && [lindex $ch 1] eq "voltage_map"} { dict set vmap [lindex $ch 2 0] [lindex $ch 2 1] }
    }
    set vwant [dict create]
    foreach cell [bn_logic_cells] {
        set c [bn_cell $cell]
        foreach pr [dict get $c phases] { dict set vwant [lindex $pr 0] $vdd; dict set vwant [lindex $pr 1] 0 }
        dict set vwant [dict get $c nwell] $vdd
        dict set vwant [dict get $c pwell] 0
    }
    set recs {}
    dict for {p v} $vwant {
        if {![dict exists $vmap $p]} { lappend recs [bn_bad voltage_map "voltage_map $p" "missing"]; continue }
        lappend recs [bn_rec_eq voltage_map "voltage_map $p" [dict get $vmap $p] $v]
    }
    return $recs
}

# pg pins of cell CELL (cell group CG): every clock pin primary_power (PCk) or primary_ground (NCk), the
# biases nwell and pwell, and no other.
proc bn_cmp_pg_pins {cg cell} {
    set c [bn_cell $cell]
    set pgwant [dict create [dict get $c nwell] nwell [dict get $c pwell] pwell]
    foreach pr [dict get $c phases] {
        dict set pgwant [lindex $pr 0] primary_power
        dict set pgwant [lindex $pr 1] primary_ground
    }
    set recs {}
    dict for {p t} $pgwant {
        set g [bn_lib_groups $cg pg_pin $p]
        if {[llength $g] != 1} { lappend recs [bn_bad pg_pin "$cell pg_pin $p" "[llength $g] pg_pin groups"]; continue }
        set got [bn_lib_attr [lindex $g 0] pg_type]
        lappend recs [list [expr {$got eq $t}] pg_pin "$cell pg_pin $p pg_type" = $got $t ""]
    }
    foreach g [bn_lib_groups $cg pg_pin] {
        if {![dict exists $pgwant [lindex $g 2 0]]} { lappend recs [bn_bad pg_pin "$cell pg_pin [lindex $g 2 0]" "not a clock or bias pin of the netlist"] }
    }
    return $recs
}

# Leakage of cell CELL: one leakage_power per valid vector by its `when`, and cell_leakage_power their mean.
proc bn_cmp_leakage {cg cell corner R} {
    if {![dict exists $R leak $cell $corner]} { return [list [bn_bad leakage_power $cell "no simulated leakage at $corner"]] }
    set c [bn_cell $cell]
    set in [dict get $c inputs]
    set lk [lmap p [dict get $R leak $cell $corner] { expr {$p eq "" ? "" : $p * 1e9} }]
    set recs {}
    set seen {}
    foreach g [bn_lib_groups $cg leakage_power] {
        set w [bn_lib_attr $g when]
        set i [bn_when_index $c $w]
        set e "$cell leakage_power when \"$w\""
        if {$i < 0 || $i in $seen} { lappend recs [bn_bad leakage_power $e "not one new valid input vector"]; continue }
        lappend seen $i
        lappend recs [bn_rec leakage_power $e leak [bn_lib_attr $g value] [lindex $lk $i]]
    }
    foreach i [dict get $c vectors] {
        if {$i ni $seen} { lappend recs [bn_bad leakage_power "$cell leakage_power when \"[bn_when $in [bn_bits $i [llength $in]]]\"" "missing"] }
    }
    lappend recs [bn_rec cell_leakage_power "$cell cell_leakage_power" leak [bn_lib_attr $cg cell_leakage_power] [bn_mean_valid $lk]]
    return $recs
}

# One pin group per input and Y; related power and ground pins: the inputs level 1's pair, Y the last
# level's.
proc bn_cmp_related_pins {cg cell} {
    set c [bn_cell $cell]
    set ph [dict get $c phases]
    set recs {}
    foreach pin [concat [dict get $c inputs] Y] {
        set pg [bn_lib_groups $cg pin $pin]
        if {[llength $pg] != 1} { lappend recs [bn_bad pin "$cell pin $pin" "[llength $pg] pin groups"]; continue }
        set pr [lindex $ph [expr {$pin eq "Y" ? "end" : 0}]]
        foreach {a want} [list related_power_pin [lindex $pr 0] related_ground_pin [lindex $pr 1]] {
            set got [bn_lib_attr [lindex $pg 0] $a]
            lappend recs [list [expr {$got eq $want}] $a "$cell pin $pin $a" = $got $want ""]
        }
    }
    return $recs
}

# Input pin capacitances of cell CELL at the reference point against every side state of the pin (Y
# switching in it or not): rise_capacitance and fall_capacitance the largest of the states', capacitance
# the largest of the states' means (rise + fall) / 2.
proc bn_cmp_pin_caps {cg cell corner R} {
    set c [bn_cell $cell]
    set recs {}
    foreach pin [dict get $c inputs] {
        set pg [bn_lib_groups $cg pin $pin]
        if {[llength $pg] != 1} continue
        set pg [lindex $pg 0]
        set e "$cell pin $pin"
        set caps [bn_state_caps $R $cell $corner $pin]
        if {![llength $caps]} { lappend recs [bn_bad capacitance "$e capacitance" "not simulated in every side state"]; continue }
        set worst [lmap k {0 1 2} { tcl::mathfunc::max {*}[lmap x $caps {lindex $x $k}] }]
        foreach a {rise_capacitance fall_capacitance capacitance} w $worst {
            lappend recs [bn_rec $a "$e $a" cap [bn_lib_attr $pg $a] $w]
        }
    }
    return $recs
}
# Input capacitances of PIN of CELL at CORNER in each side state at the reference point: list of
# {rise fall mean} (pF); empty when a side state was not simulated.
proc bn_state_caps {R cell corner pin} {
    set out {}
    foreach v [bn_sides [bn_cell $cell] $pin] {
        if {![dict exists $R timing $cell $corner $pin $v [bn_ref]]} { return {} }
        set t [dict get $R timing $cell $corner $pin $v [bn_ref]]
        set r [dict get $t rise_cap]; set f [dict get $t fall_cap]
        lappend out [list $r $f [expr {($r + $f) / 2.0}]]
    }
    return $out
}

# Limit attributes of cell CELL: each input's max_transition and Y's max_capacitance a number above 0 and
# no looser than the library's (tech/signoff.tcl ox_limit).
proc bn_cmp_limit_attrs {cg cell} {
    set recs {}
    foreach pin [dict get [bn_cell $cell] inputs] {
        if {[llength [bn_lib_groups $cg pin $pin]] != 1} continue
        lappend recs [bn_rec_le max_transition "$cell pin $pin max_transition" [bn_pin_attr $cg $pin max_transition] $::ox_limit(max_transition_ns)]
    }
    if {[llength [bn_lib_groups $cg pin Y]] == 1} {
        lappend recs [bn_rec_le max_capacitance "$cell pin Y max_capacitance" [bn_pin_attr $cg Y max_capacitance] $::ox_limit(max_capacitance_pf)]
    }
    return $recs
}
# A limit attribute's record: FIG (text) a number above 0 and at most LIMIT.
proc bn_rec_le {kind entry fig limit} {
    if {![string is double -strict $fig] || $fig <= 0} { return [bn_bad $kind $entry "'$fig' is not a number above 0"] }
    return [list [expr {$fig <= $limit}] $kind $entry <= $fig $limit 0]
}

# Timing and internal power of every input of cell CELL (in Y's pin group), per power clock.
proc bn_cmp_arcs {lib cg cell corner R} {
    set yg [bn_lib_groups $cg pin Y]
    if {[llength $yg] != 1} { return {} }
    set yg [lindex $yg 0]
    set c [bn_cell $cell]
    set pcs [lmap pr [dict get $c phases] {lindex $pr 0}]
    set recs {}
    foreach pin [dict get $c inputs] {
        set tgs [bn_related $yg timing $pin]
        set ipgs [bn_related $yg internal_power $pin]
        if {![llength [bn_arc_states $c $pin]]} {
            if {[llength $tgs] || [llength $ipgs]} { lappend recs [bn_bad timing "$cell $pin->Y" "[llength $tgs] timing and [llength $ipgs] internal_power groups, but $pin switches Y in no side state"] }
            continue
        }
        lappend recs {*}[bn_cmp_timing $lib $c $pin $tgs $corner $R]
        foreach g $ipgs {
            set rpg [bn_lib_attr $g related_pg_pin]
            if {$rpg ni $pcs} { lappend recs [bn_bad internal_power "$cell $pin->Y internal_power related_pg_pin '$rpg'" "not a power clock pin of $pcs"] }
        }
        foreach pc $pcs {
            set gs [lmap g $ipgs { expr {[bn_lib_attr $g related_pg_pin] eq $pc ? $g : [continue]} }]
            lappend recs {*}[bn_cmp_power $lib $c $pin $pc $gs $corner $R]
        }
    }
    return $recs
}
# The groups NAME of pin group YG related to input PIN.
proc bn_related {yg name pin} { lmap g [bn_lib_groups $yg $name] { expr {[bn_lib_attr $g related_pin] eq $pin ? $g : [continue]} } }

# Label of arc state VEC of input PIN of cell C in entries: "CELL PIN->Y" (a kit cell's output may be X),
# and " when W" for a pin of several arc states.
proc bn_arc_label {c pin vec} {
    set l "[dict get $c name] $pin->[dict get $c out]"
    if {[llength [bn_arc_states $c $pin]] > 1} { append l " when " [dict get [bn_state $c $pin $vec] when] }
    return $l
}
# Label of a group of input PIN of cell C whose `when` is W, in entries: "CELL PIN->Y when W" (W in input
# order) for a conditional group, "CELL PIN->Y" for an unconditional one ("(worst of N states)" after it
# when it covers several); "" when W names no arc state of PIN.
proc bn_group_label {c pin w} {
    set l "[dict get $c name] $pin->Y"
    if {$w ne ""} {
        set v [bn_when_state $c $pin $w]
        return [expr {$v < 0 ? "" : "$l when [dict get [bn_state $c $pin $v] when]"}]
    }
    set n [llength [bn_arc_states $c $pin]]
    return [expr {$n > 1 ? "$l (worst of $n states)" : $l}]
}
# The groups GS (timing groups, or the internal_power groups of one power clock) related to input PIN of
# cell C, matched to PIN's arc states: {covers bad}. covers: per group {group states label}: a group with
# a `when` covers the one arc state it names (bn_when_state), a group without covers every arc state of
# PIN. bad: records of kind KIND for a `when` naming no arc state, and for each arc state covered by two
# groups or by none. WHAT ends the entries of those records (timing, internal_power (PC1) ...).
proc bn_cover {c pin gs kind what} {
    set cell [dict get $c name]
    set arcs [bn_arc_states $c $pin]
    set covers {}; set bad {}
    set n [dict create]
    foreach g $gs {
        set w [bn_lib_attr $g when]
        set lbl [bn_group_label $c $pin $w]
        if {$lbl eq ""} {
            lappend bad [bn_bad $kind "$cell $pin->Y when \"$w\" $what" "names no arc state of $pin (its arc states: [join [lmap a $arcs {dict get [bn_state $c $pin $a] when}] {, }])"]
            continue
        }
        set states [expr {$w eq "" ? $arcs : [list [bn_when_state $c $pin $w]]}]
        foreach v $states { dict incr n $v }
        lappend covers [list $g $states $lbl]
    }
    foreach v $arcs {
        set k [expr {[dict exists $n $v] ? [dict get $n $v] : 0}]
        if {$k == 1} continue
        lappend bad [bn_bad $kind "[bn_arc_label $c $pin $v] $what" [expr {$k ? "covered by $k groups" : "no group covers it"}]]
    }
    return [list $covers $bad]
}
# Timing groups GS of input PIN of cell C: each covering group's timing_sense (its state's own; non_unate
# over states of both senses) and tables, a conditional group's against its state, an unconditional one's
# against the worst (largest) over the states it covers.
proc bn_cmp_timing {lib c pin gs corner R} {
    lassign [bn_cover $c $pin $gs timing timing] covers recs
    foreach cv $covers {
        lassign $cv g states lbl
        set s [bn_lib_attr $g timing_sense]
        set want [bn_cover_sense $c $pin $states]
        lappend recs [list [expr {$s eq $want}] timing_sense "$lbl timing_sense" = $s $want ""]
        foreach {tab gate} {cell_rise delay cell_fall delay rise_transition transition fall_transition transition} {
            lappend recs {*}[bn_cmp_table $lib $g $tab $gate $lbl $R [dict get $c name] $corner $pin $states]
        }
    }
    return $recs
}
# internal_power groups GS of input PIN of cell C for power clock PC: covered as the timing groups are,
# each group's rise_power and fall_power against its state, or the worst over the states it covers.
proc bn_cmp_power {lib c pin pc gs corner R} {
    set one [expr {[llength [dict get $c phases]] == 1}]
    lassign [bn_cover $c $pin $gs internal_power [expr {$one ? "internal_power" : "internal_power ($pc)"}]] covers recs
    foreach cv $covers {
        lassign $cv g states lbl
        foreach tab {rise_power fall_power} {
            lappend recs {*}[bn_cmp_table $lib $g $tab power [expr {$one ? $lbl : "$lbl ($pc)"}] $R [dict get $c name] $corner $pin $states [bn_power_key $c $tab $pc]]
        }
    }
    return $recs
}
# Mean of the valid entries (not "") of L.
proc bn_mean_valid {l} {
    set v [lmap x $l { expr {$x eq "" ? [continue] : $x} }]
    return [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
}
# Equality of a Liberty attribute with the value WANT (within the printed digits).
proc bn_rec_eq {kind entry fig want} {
    set ok [expr {[string is double -strict $fig] && abs($fig - $want) <= [bn_quantum $fig]}]
    return [list $ok $kind $entry = $fig $want [bn_quantum $fig]]
}
# Records for table TAB of group G (entries "LABEL TAB at slew S load L") at every grid point simulated in
# every side state of STATES (at least 2 wanted): against that point's largest value over STATES. KEY:
# the entry of the timing results compared (default TAB).
proc bn_cmp_table {lib g tab gate label R cell corner pin states {key ""}} {
    if {$key eq ""} { set key $tab }
    set tb [bn_lib_groups $g $tab]
    if {[llength $tb] != 1} { return [list [bn_bad $tab "$label $tab" "[llength $tb] tables"]] }
    lassign [bn_lib_table $lib [lindex $tb 0]] i1 i2 rows
    set recs {}
    set n 0
    for {set i 0} {$i < [llength $i1]} {incr i} {
        for {set j 0} {$j < [llength $i2]} {incr j} {
            set p [list [bn_key [lindex $i1 $i]] [bn_key [lindex $i2 $j]]]
            set sims [lmap v $states { expr {[dict exists $R timing $cell $corner $pin $v $p] ? [dict get $R timing $cell $corner $pin $v $p $key] : [break]} }]
            if {[llength $sims] != [llength $states]} continue
            lappend recs [bn_rec $tab "$label $tab at slew [lindex $p 0] load [lindex $p 1]" $gate [lindex $rows $i $j] [tcl::mathfunc::max {*}$sims]]
            incr n
        }
    }
    if {$n < 2} { lappend recs [bn_bad $tab "$label $tab" "only $n grid points simulated (want 2 or more)"] }
    return $recs
}

# Where the bench would see a timing group's rise and fall tables swapped, in Liberty LIB (bn_lib_read),
# from the tables alone: for every timing group of every oxrail cell and each pair {cell_rise cell_fall}
# (gate delay) and {rise_transition fall_transition} (gate transition), at each grid point the bench
# compares (PLAN's points, bn_plan, and the pin's own limits points, where they lie on the table's grid),
# each table's value read as a figure against the other's as if simulated. Returns per group and pair
# {label pair points caught least}: the compared points, those where the swap falls outside the gate, and
# {slew load rel} of the least |rise - fall| / min(rise, fall).
proc bn_swap_points {lib plan} {
    set out {}
    foreach cell [bn_logic_cells] {
        set cg [bn_lib_groups $lib cell $cell]
        if {[llength $cg] != 1} continue
        foreach yg [bn_lib_groups [lindex $cg 0] pin Y] {
            foreach g [bn_lib_groups $yg timing] {
                set pin [bn_lib_attr $g related_pin]
                set w [bn_lib_attr $g when]
                set pts [dict get $plan points]
                if {[dict exists $plan limits $cell $pin]} { lappend pts {*}[dict get $plan limits $cell $pin] }
                foreach {a b gate} {cell_rise cell_fall delay rise_transition fall_transition transition} {
                    set ta [bn_lib_groups $g $a]; set tb [bn_lib_groups $g $b]
                    if {[llength $ta] != 1 || [llength $tb] != 1} continue
                    lassign [bn_lib_table $lib [lindex $ta 0]] i1 i2 ra
                    lassign [bn_lib_table $lib [lindex $tb 0]] - - rb
                    set n 0; set k 0; set least {}
                    for {set i 0} {$i < [llength $i1]} {incr i} {
                        for {set j 0} {$j < [llength $i2]} {incr j} {
                            set p [list [bn_key [lindex $i1 $i]] [bn_key [lindex $i2 $j]]]
                            if {$p ni $pts} continue
                            set x [lindex $ra $i $j]; set y [lindex $rb $i $j]
                            incr n
                            # swapped, either table fails against the other's (simulated) value
                            if {![lindex [bn_within $gate $x $y] 0] || ![lindex [bn_within $gate $y $x] 0]} { incr k }
                            set rel [expr {abs($x - $y) / min($x, $y)}]
                            if {![llength $least] || $rel < [lindex $least 2]} { set least [list {*}$p $rel] }
                        }
                    }
                    lappend out [list "$cell $pin->Y[expr {$w ne "" ? " when $w" : ""}]" "$a/$b" $n $k $least]
                }
            }
        }
    }
    return $out
}

# Limits gate of cell CELL: at each input's own max_transition (input slew) and Y's own max_capacitance
# (load), read from this Liberty (cell group CG), Y's rise and fall transitions in every arc state stay
# within the library's max_transition (tech/signoff.tcl). The records (kind limits) carry the measured
# transition as their figure.
proc bn_under_limit {meas limit} { expr {$meas <= $limit} }
proc bn_check_limits {cg cell corner R} {
    set lim $::ox_limit(max_transition_ns)
    set c [bn_cell $cell]
    set mc [bn_pin_attr $cg Y max_capacitance]
    set recs {}
    foreach pin [dict get $c inputs] {
        set arcs [bn_arc_states $c $pin]
        if {![llength $arcs]} continue
        set mt [bn_pin_attr $cg $pin max_transition]
        # a limit that is no number, not above 0 or looser than the library's fails on its attribute
        # (bn_cmp_limit_attrs), and its point is never simulated (bn_limit_points)
        if {![bn_within_library $mt max_transition_ns] || ![bn_within_library $mc max_capacitance_pf]} continue
        set p [list [bn_key $mt] [bn_key $mc]]
        foreach v $arcs {
            set lbl [bn_arc_label $c $pin $v]
            if {![dict exists $R timing $cell $corner $pin $v $p]} {
                lappend recs [bn_bad limits "$lbl at slew $mt load $mc" "not simulated (a pin's own limits are simulated when they lie within the library's)"]
                continue
            }
            foreach q {rise_transition fall_transition} {
                set t [dict get $R timing $cell $corner $pin $v $p $q]
                lappend recs [list [bn_under_limit $t $lim] limits "$lbl $q at slew [lindex $p 0] load [lindex $p 1]" <= $t $lim 0]
            }
        }
    }
    return $recs
}

# ---------------------------------------------------------------------------------------------------
# 6. Report reader and comparison
# ---------------------------------------------------------------------------------------------------
# Markdown tables of TEXT: list of dicts heading (the last heading above), header (column names), rows.
proc bn_md_tables {text} {
    set out {}; set head ""; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^#+\s+(.*)$} $line - h]} { set head $h }
        if {[string index $line 0] eq "|"} {
            set cells [lmap x [split [string trim $line |] |] { string trim $x }]
            if {$cur eq ""} {
                set cur [dict create heading $head header $cells rows {} sep 0]
            } elseif {![dict get $cur sep]} {
                foreach x $cells { if {![regexp {^:?-+:?$} $x]} { error "table under '$head': second row is not a separator" } }
                dict set cur sep 1
            } else {
                dict lappend cur rows $cells
            }
        } elseif {$cur ne ""} {
            lappend out $cur; set cur ""
        }
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# Compare the report FILE with the results R. Returns records.
proc bn_cmp_report {file R} {
    if {![file exists $file]} { return [list [bn_bad report $file "missing"]] }
    if {[catch {bn_md_tables [ox_read $file]} tabs]} { return [list [bn_bad report $file $tabs]] }
    concat [bn_cmp_full_rail $tabs $R] [bn_cmp_bennett $tabs $R] [bn_cmp_minima $tabs $R] [bn_cmp_leak_tables $tabs $R]
}

# The full-rail tables of TABS (one per corner, under a heading naming it): one row per arc state of every
# input of every cell and kit twin. The arc column: "A->Y" (a kit cell's "A->X"), a complement pin's
# "S (and !S on S_N)->Y", and " when W" after it for a pin of several arc states (W its other inputs, as a
# Liberty `when`); each row is compared with that state's simulation at the reference point.
proc bn_cmp_full_rail {tabs R} {
    set recs {}
    set seen [dict create]
    foreach t $tabs {
        set h [dict get $t header]
        if {"tpLH ps" ni $h} continue
        set corner ""
        foreach c $::ox_corner_order {
            if {[lindex [dict get $t heading] 0] eq [dict get $::ox_corners($c) name]} { set corner $c }
        }
        if {$corner eq ""} { lappend recs [bn_bad full_rail "table under '[dict get $t heading]'" "not a corner of tech/signoff.tcl"]; continue }
        foreach row [dict get $t rows] {
            set r [dict create]
            foreach k $h v $row { dict set r $k $v }
            set st [bn_row_state $r]
            if {[llength $st] == 1} { lappend recs [bn_bad full_rail "$corner [dict get $r cell] [dict get $r arc]" [lindex $st 0]]; continue }
            lassign $st name pin vec
            set e "$corner [bn_arc_label [bn_cell $name] $pin $vec]"
            if {[dict exists $seen "$corner $name $pin $vec"]} { lappend recs [bn_bad full_rail $e "a second row"]; continue }
            dict set seen "$corner $name $pin $vec" 1
            lappend recs {*}[bn_cmp_full_rail_row $r $e $R $corner $name $pin $vec]
        }
    }
    foreach corner $::ox_corner_order {
        foreach cell [bn_logic_cells] {
            foreach name [list $cell [bn_twin $cell]] {
                # each its own arcs (a twin of other inputs, kit inv_1, has its own)
                set nc [bn_cell $name]
                foreach pin [dict get $nc inputs] {
                    foreach v [bn_arc_states $nc $pin] {
                        if {[dict exists $seen "$corner $name $pin $v"]} continue
                        lappend recs [bn_bad full_rail "$corner [bn_arc_label $nc $pin $v]" "no row in the full-rail table of [dict get $::ox_corners($corner) name]"]
                    }
                }
            }
        }
    }
    return $recs
}
# The arc state a full-rail row R (dict column -> text) names: {cell pin vec}, or {problem} when its cell
# is unknown, its arc is not an input of the cell to its output with its complement partner named when it
# has one, its `when` names no arc state of the pin, or it names none for a pin of several.
proc bn_row_state {r} {
    set name [dict get $r cell]
    if {[catch {bn_cell $name} c]} { return [list "unknown cell"] }
    if {![regexp {^(\w+)(?: \(and !(\w+) on (\w+)\))?->(\w+)(?: when (\S+))?$} [dict get $r arc] - pin p2 partner out w]
            || $pin ni [dict get $c inputs] || $out ne [dict get $c out] || ($p2 ne "" && $p2 ne $pin)
            || $partner ne [bn_partner $c $pin]} {
        return [list "arc '[dict get $r arc]': not an input of the cell to its output, with its complement partner named when it has one"]
    }
    set arcs [bn_arc_states $c $pin]
    if {$w eq ""} {
        if {[llength $arcs] != 1} { return [list "arc '[dict get $r arc]': $pin switches [dict get $c out] in [llength $arcs] side states, and the row names none (`when`)"] }
        return [list $name $pin [lindex $arcs 0]]
    }
    set v [bn_when_state $c $pin $w]
    if {$v < 0} { return [list "arc '[dict get $r arc]': `$w` names no arc state of $pin"] }
    return [list $name $pin $v]
}
# Records of full-rail row R (entry E) against arc state VEC of PIN of cell NAME at CORNER: delays and
# transitions, Cin (that state's mean of rise and fall), energy per cycle, the mean leakage.
proc bn_cmp_full_rail_row {r e R corner name pin vec} {
    if {![dict exists $R timing $name $corner $pin $vec [bn_ref]]} { return [list [bn_bad full_rail $e "not simulated"]] }
    set s [dict get $R timing $name $corner $pin $vec [bn_ref]]
    set recs {}
    foreach {col q} {{tpLH ps} cell_rise {tpHL ps} cell_fall {tr ps} rise_transition {tf ps} fall_transition} {
        lappend recs [bn_rec $col "$e $col" rep_delay [dict get $r $col] [expr {[dict get $s $q] * 1e3}]]
    }
    lappend recs [bn_rec {Cin fF} "$e Cin fF" rep_cap [dict get $r {Cin fF}] \
        [expr {([dict get $s rise_cap] + [dict get $s fall_cap]) / 2.0 * 1e3}]]
    lappend recs [bn_rec {energy/cycle fJ} "$e energy/cycle fJ" rep_energy [dict get $r {energy/cycle fJ}] \
        [expr {[dict get $s energy] * 1e3}]]
    if {![dict exists $R leak $name $corner]} { return [lappend recs [bn_bad {leakage pW} "$e leakage pW" "not simulated"]] }
    lappend recs [bn_rec {leakage pW} "$e leakage pW" rep_leak [dict get $r {leakage pW}] \
        [expr {[bn_mean_valid [dict get $R leak $name $corner]] * 1e12}]]
}

# The Bennett sweep table of TABS (| cell | vector | quantity | T ns ... |): every row against the
# Bennett results, every valid vector of every cell with its three rows.
proc bn_cmp_bennett {tabs R} {
    set recs {}
    set cells [bn_logic_cells]
    set bt [lmap t $tabs { expr {[lrange [dict get $t header] 0 2] eq {cell vector quantity} ? $t : [continue]} }]
    if {[llength $bt] != 1} {
        lappend recs [bn_bad bennett "Bennett table" "[llength $bt] tables with columns cell | vector | quantity"]
    } else {
        set t [lindex $bt 0]
        set ramps [lmap col [lrange [dict get $t header] 3 end] { regexp {^([0-9.eE+-]+) ns$} $col - T; bn_key $T }]
        set want [lmap T $::ox_bennett(ramps_ns) {bn_key $T}]
        lappend recs [list [expr {$ramps eq $want}] bennett_ramps "Bennett ramps (ns)" = $ramps $want ""]
        set seen [dict create]
        foreach row [dict get $t rows] {
            lassign $row cell vname qty
            set vals [lrange $row 3 end]
            if {$cell ni $cells} { lappend recs [bn_bad bennett "Bennett $cell" "not a logic cell"]; continue }
            set c [bn_cell $cell]
            set vecs [expr {$vname eq "mean" ? [dict get $c vectors] : [bn_vecname_index $c $vname]}]
            if {$vecs eq "-1"} { lappend recs [bn_bad bennett "Bennett $cell $vname" "not a valid vector"]; continue }
            if {[catch {bn_ben_quantity $c $qty} parts]} { lappend recs [bn_bad bennett "Bennett $cell $vname $qty" $parts]; continue }
            if {$vname ne "mean"} { dict set seen "$cell $vecs [expr {[string match "of it *" $qty] ? "of it" : $qty}]" 1 }
            foreach T $ramps fig $vals {
                set e "Bennett $cell $vname $qty at $T ns"
                set sims {}
                foreach i $vecs {
                    if {![dict exists $R bennett $cell $i $T]} { set sims {}; break }
                    set b [dict get $R bennett $cell $i $T]
                    if {$parts eq "residual"} {
                        lappend sims [dict get $b y]
                    } else {
                        lappend sims [expr {[tcl::mathop::+ 0.0 {*}[lmap w $parts {bn_ben_energy $b $w}]] * 1e15}]
                    }
                }
                if {![llength $sims]} { lappend recs [bn_bad bennett $e "not simulated"]; continue }
                set sim [expr {[tcl::mathop::+ {*}$sims] / [llength $sims]}]
                set kind [expr {$parts eq "residual" ? "Bennett residual" : ($parts eq "total" ? "Bennett dissipated fJ" : "Bennett of it PC + NC fJ")}]
                lappend recs [bn_rec $kind $e [expr {$parts eq "residual" ? "ben_resid" : "ben_energy"}] $fig $sim]
            }
        }
        foreach cell $cells {
            set c [bn_cell $cell]
            foreach i [dict get $c vectors] {
                foreach qty {{dissipated fJ} {of it} {residual V(Y) V}} {
                    set vn [bn_vecname [dict get $c inputs] [bn_bits $i [llength [dict get $c inputs]]]]
                    if {![dict exists $seen "$cell $i $qty"]} {
                        lappend recs [bn_bad bennett "Bennett $cell $vn $qty[expr {$qty eq "of it" ? " (clocks) fJ" : ""}]" "no row"]
                    }
                }
            }
        }
    }
    return $recs
}
# The minimum-energy table of TABS (| cell | vector | minimum-energy ramp ns | energy fJ |): the energy
# at T, and the neighbours at 0.8 T and 1.25 T not below it; a row for every valid vector of every cell.
proc bn_cmp_minima {tabs R} {
    global bn
    set recs {}
    set cells [bn_logic_cells]
    set mt [lmap t $tabs { expr {[lrange [dict get $t header] 0 2] eq {cell vector {minimum-energy ramp ns}} ? $t : [continue]} }]
    if {[llength $mt] != 1} {
        lappend recs [bn_bad minimum "minimum-energy table" "[llength $mt] tables | cell | vector | minimum-energy ramp ns | energy fJ |"]
    } else {
        set seen [dict create]
        foreach row [dict get [lindex $mt 0] rows] {
            lassign $row cell vname T fig
            set e "minimum $cell $vname"
            if {$cell ni $cells || [set i [bn_vecname_index [bn_cell $cell] $vname]] < 0} {
                lappend recs [bn_bad minimum $e "not a logic cell and valid vector"]; continue
            }
            dict set seen "$cell $i" 1
            set ks [lmap f [list 1 $bn(min_short) $bn(min_long)] { bn_key [expr {$T * $f}] }]
            if {![string is double -strict $T] || ![dict exists $R bennett $cell $i [lindex $ks 0]]} {
                lappend recs [bn_bad minimum $e "ramp $T ns not simulated"]; continue
            }
            set E [lmap k $ks { expr {[bn_ben_energy [dict get $R bennett $cell $i $k] total] * 1e15} }]
            lappend recs [bn_rec "minimum energy" "$e energy fJ at $T ns" min_energy $fig [lindex $E 0]]
            foreach k [lrange $ks 1 end] Es [lrange $E 1 end] {
                # the neighbours may not lie below the reported minimum beyond the gate's limit
                set ok [bn_not_below $Es $fig]
                lappend recs [list $ok "minimum ramp" "$e: energy at $k ns not below the minimum" >= $fig $Es [bn_limit min_side $fig $fig]]
            }
        }
        foreach cell $cells {
            set c [bn_cell $cell]
            foreach i [dict get $c vectors] {
                set vn [bn_vecname [dict get $c inputs] [bn_bits $i [llength [dict get $c inputs]]]]
                if {![dict exists $seen "$cell $i"]} { lappend recs [bn_bad minimum "minimum $cell $vn" "no row"] }
            }
        }
    }
    return $recs
}
# The leakage tables of TABS (tt): parked and full-rail leakage per vector; the rows of a later table that
# opens with the same columns (the "What leaks" break-down) on their leakage and their break-down.
proc bn_cmp_leak_tables {tabs R} {
    set recs {}
    set cells [bn_logic_cells]
    # (the first table | cell | supplies | vector | leakage pW | must hold every row; later tables that start
    # with these columns, such as the leakage break-down, are compared on their leakage column)
    # supplies: "full rails", or the clocks parked: "PC = NC = 0.9 V" (any cell) or the cell's own clock pins
    # ("PC1 = NC1 = PC2 = NC2 = 0.9 V")
    set pt [lmap t $tabs { expr {[lrange [dict get $t header] 0 3] eq {cell supplies vector {leakage pW}} ? $t : [continue]} }]
    if {![llength $pt]} {
        lappend recs [bn_bad parked "parked-leakage table" "no table | cell | supplies | vector | leakage pW |"]
    } else {
        set seen [dict create]
        set half [expr {[dict get $::ox_corners(tt) vdd] * $::ox_bennett(rest_v_fraction)}]
        set rows [dict get [lindex $pt 0] rows]
        set nfirst [llength $rows]
        foreach t [lrange $pt 1 end] { lappend rows {*}[dict get $t rows] }
        set nrow 0
        foreach row $rows {
            lassign $row name sup vname fig
            set first [expr {[incr nrow] <= $nfirst}]
            set e "leakage $name $sup $vname[expr {$first ? "" : " (break-down table)"}]"
            if {[catch {bn_cell $name} c]} { lappend recs [bn_bad parked $e "unknown cell"]; continue }
            set i [bn_vecname_index $c $vname]
            if {$sup eq "full rails"} {
                set key [list leak $name tt]; set kind "full-rail leakage"; set gate rep_leak; set mode full
            } elseif {[regexp {^((?:[A-Z]+[0-9]* = )+)([0-9.]+) V$} $sup - names v]} {
                set key [list parked $name]; set kind "parked leakage"; set gate parked; set mode parked
                set names [lmap x [split [string trim $names] =] { expr {[string trim $x] eq "" ? [continue] : [string trim $x]} }]
                if {$names ne {PC NC} && $names ne [concat {*}[dict get $c phases]]} {
                    lappend recs [bn_bad $kind $e "clocks '[join $names { = }]' are not PC = NC nor the cell's [join [concat {*}[dict get $c phases]] { = }]"]
                }
                if {abs($v - $half) > [bn_quantum $v]} { lappend recs [bn_bad $kind $e "clocks at $v V, not [bn_num $half] V"] }
            } else { lappend recs [bn_bad parked $e "supplies '$sup'"]; continue }
            if {$first && $i >= 0} { dict set seen "$name $mode $i" 1 }
            if {$i < 0 || ![dict exists $R {*}$key]} { lappend recs [bn_bad $kind $e "not simulated (not a valid vector?)"]; continue }
            lappend recs [bn_rec $kind $e $gate $fig [expr {[lindex [dict get $R {*}$key] $i] * 1e12}]]
            if {!$first} { lappend recs {*}[bn_cmp_leak_parts [lrange $row 4 end] $R $mode $name $i "$name $sup $vname"] }
        }
        set need {}
        foreach cell $cells { lappend need [list $cell parked] [list $cell full] }
        foreach k {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} { lappend need [list $k full] }
        foreach nd $need {
            lassign $nd name mode
            set c [bn_cell $name]
            set in [dict get $c inputs]
            foreach i [dict get $c vectors] {
                set vn [bn_vecname $in [bn_bits $i [llength $in]]]
                if {![dict exists $seen "$name $mode $i"]} {
                    lappend recs [bn_bad parked "leakage $name [expr {$mode eq "full" ? "full rails" : "clocks at [bn_fmt_v $half] V"}] $vn" "no row"]
                }
            }
        }
    }
    return $recs
}
# Records of the break-down cells PARTS of one row of the report's "What leaks" table (GIDL/GISL pW,
# channel pW, junction pW, dominates) of cell NAME, supplies MODE (full, parked), vector index I, at tt,
# against the bench's own (bn_leak_parts): each part within its gate, the largest named.
proc bn_cmp_leak_parts {parts R mode name i e} {
    set key [list parts $mode $name tt]
    if {![dict exists $R {*}$key] || [lindex [dict get $R {*}$key] $i] eq ""} { return [list [bn_bad leak_part "leakage break-down $e" "not simulated"]] }
    set sim [lindex [dict get $R {*}$key] $i]
    if {[llength $parts] != 4} { return [list [bn_bad leak_part "leakage break-down $e" "[llength $parts] cells after the leakage, want GIDL/GISL, channel, junction, dominates"]] }
    set recs {}
    foreach what {GIDL channel junction} fig [lrange $parts 0 2] x $sim {
        lappend recs [bn_rec leak_part "leakage $what $e" leak_part $fig [expr {$x * 1e12}]]
    }
    set dom [lindex [lsort -real -decreasing -index 1 [lmap w {GIDL channel junction} x $sim {list $w $x}]] 0 0]
    lappend recs [list [expr {[lindex $parts 3] eq $dom}] leak_part "leakage dominates $e" = [lindex $parts 3] $dom ""]
    return $recs
}
# What the report's Bennett quantity QTY of cell C sums: "residual" for `residual V(Y) V`, else a list of
# bn_ben_energy parts: `dissipated fJ` -> total; `of it N + N ... fJ` -> the named sources: PC + NC (every
# clock, whatever the cell's clock pins are called; for a level-0 cell its data inputs too, the energy of
# such a cell by issue 7), all of a cell's clock pins (clocks), one clock pair (pair_J), and a level-0 cell's
# data inputs (all of them: data). Errors on anything else.
proc bn_ben_quantity {c qty} {
    if {$qty eq "residual V(Y) V"} { return residual }
    if {$qty eq "dissipated fJ"} { return total }
    if {![regexp {^of it (.+) fJ$} $qty - names]} { error "quantity '$qty' is not one the bench measures" }
    set names [lmap x [split $names +] {string trim $x}]
    set ph [dict get $c phases]
    set all [concat {*}$ph]
    set parts {}
    if {"PC" in $names && "NC" in $names && "PC" ni $all} {
        # PC + NC for a cell with numbered clocks: every clock
        set names [lmap x $names { expr {$x in {PC NC} ? [continue] : $x} }]
        lappend parts clocks
    } elseif {[llength [lmap x $all { expr {$x in $names ? $x : [continue]} }]] == [llength $all]} {
        set names [lmap x $names { expr {$x in $all ? [continue] : $x} }]
        lappend parts clocks
    } else {
        for {set j 0} {$j < [llength $ph]} {incr j} {
            lassign [lindex $ph $j] p n
            if {$p in $names && $n in $names} {
                set names [lmap x $names { expr {$x in [list $p $n] ? [continue] : $x} }]
                lappend parts pair_[expr {$j + 1}]
            }
        }
    }
    set data [expr {[dict get $c depth] == 0 ? [bn_data_inputs $c] : {}}]
    if {[llength $data] && [llength [lmap x $data { expr {$x in $names ? $x : [continue]} }]] == [llength $data]} {
        set names [lmap x $names { expr {$x in $data ? [continue] : $x} }]
        lappend parts data
    } elseif {[llength $data] && $parts eq "clocks" && ![llength $names]} {
        # a level-0 cell's energy is that of its data inputs and its clocks (issue 7; the report says so):
        # its "PC + NC" counts the data-input sources too
        lappend parts data
    }
    if {[llength $names] || ![llength $parts]} { error "quantity '$qty': '[join $names { + }]' is not a set of sources the bench measures (clock pairs, all clocks, a level-0 cell's data inputs)" }
    return $parts
}
proc bn_fmt_v {v} { return [format %g $v] }
# One-sided gate min_side: simulated energy ES may not lie below the reported minimum FIG (text) by more
# than the gate's limit.
proc bn_not_below {Es fig} {
    expr {[string is double -strict $fig] && $Es >= $fig - [bn_limit min_side $fig $fig]}
}

# Worst |deviation| / limit and worst relative deviation per gate of RECS: dict gate -> {n worst_rel worst_frac}.
proc bn_agreement {recs} {
    set g [dict create]
    foreach r $recs {
        lassign $r ok kind entry gate fig sim lim
        if {$gate in {- = <= >=} || ![string is double -strict $fig] || ![string is double -strict $sim]} continue
        # (relative deviation of a value within its own limit of zero, as the level-0 mux's clock energy: none)
        set rel [expr {abs($sim) > $lim ? abs($fig - $sim) / abs($sim) : 0}]
        set frac [expr {$lim > 0 ? abs($fig - $sim) / $lim : 0}]
        if {![dict exists $g $gate]} { dict set g $gate [list 0 0 0 ""] }
        lassign [dict get $g $gate] n wr wf we
        if {$rel > $wr} { set wr $rel; set we $entry }
        dict set g $gate [list [incr n] $wr [expr {max($wf, $frac)}] $we]
    }
    return $g
}
