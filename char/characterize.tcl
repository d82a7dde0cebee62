#!/usr/bin/env tclsh
# oxrail: characterise every cell (ox_cells) with ngspice on its extracted R+C netlist
# build/cells/<cell>.rc.spice and write OUTDIR/oxrail__tt_025C_1v80.lib and oxrail__ss_100C_1v60.lib.
# Clocks held at full rails (every PC/PCk = supply, NC/NCk = 0): the views time the cells that way.
# Input vectors: the valid ones of each cell (function.txt: a complement pair never equal), for leakage
# and its Liberty "when". Every side state of an input is simulated (char/charlib.tcl ox_side_states): an
# input that switches Y in several states gets one timing arc and one internal_power group per state, with
# its `when` and `sdf_cond` (OpenSTA uses each; a case analysis of the side inputs picks one); the input's
# capacitance is the largest over every state. Each input's max_transition and Y's max_capacitance are the
# library's unless the cell cannot meet them, then its own (char/limits.tcl). A cell of two levels
# (PC1/NC1, PC2/NC2) gets a pg_pin per clock, its inputs related to level 1's pair and Y to the last
# level's, and one internal_power group per power clock.
# Usage: tclsh char/characterize.tcl [-j N] OUTDIR     (N parallel ngspice runs, default: the cores this process may use)
# Benches: see char/charlib.tcl. Work folders: build/char/<corner>/<deck>/ (one per ngspice run).
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]
source [file join $here limits.tcl]

set jobs ""
set outdir ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-j"} {
        set jobs [lindex $argv [incr i]]
        if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "characterize: -j needs a count"; exit 1 }
    } elseif {$outdir eq ""} { set outdir $a
    } else { puts stderr "usage: tclsh char/characterize.tcl \[-j N\] OUTDIR"; exit 1 }
}
if {$outdir eq ""} { puts stderr "usage: tclsh char/characterize.tcl \[-j N\] OUTDIR"; exit 1 }
if {$jobs eq ""} { set jobs [ox_nproc] }
ox_kit
file mkdir $outdir

set corners $ox_corner_order
set t0 [clock milliseconds]

# Specs of every cell, and the decks to run.
set specs [dict create]
set deckjobs {}
set deckwhat {}
dict for {cell src} [ox_cells] {
    if {[catch {dict set specs $cell [ox_spec_oxrail $cell]} e]} {
        puts stderr "characterize: $cell: $e"; exit 1
    }
    set spec [dict get $specs $cell]
    if {![llength [dict get $spec inputs]]} continue
    foreach corner $corners {
        set base [file join $ox_root build char $corner]
        lappend deckjobs [ox_bench_leak $spec $corner [file join $base leak_$cell]]
        lappend deckwhat [list leak $cell $corner ""]
        foreach pin [dict get $spec inputs] {
            if {![llength [ox_arc_states $spec $pin]]} continue
            # a deck a slew and load: its few copies keep ngspice's matrix small (the cinv's 36 instances of
            # a slew's 9 loads in one deck took 3.5 x the time of 9 decks of 4, for the same work)
            set si 0
            foreach slew $ox_char(slews) {
                set li 0
                foreach load $ox_char(loads) {
                    lappend deckjobs [ox_bench_timing $spec $corner $pin [list $slew] [list $load] \
                        [file join $base timing_${cell}_${pin}_s${si}_l$li]]
                    lappend deckwhat [list timing $cell $corner $pin $slew $load]
                    incr li
                }
                incr si
            }
        }
    }
}
if {[catch {set logs [ox_spice_parallel $jobs $deckjobs]} e]} {
    puts stderr "characterize: $e"; exit 1
}
# Timing results OLD (tables of the slews and loads so far, ox_parse_timing) with the one point of NEW (the
# next load of the last slew, or the first load of the next slew: AS row) added to each arc state's tables;
# the capacitances over every side state from whichever holds the reference point.
proc merge_point {old new as} {
    set arcs [lmap a [dict get $old arcs] b [dict get $new arcs] {
        dict map {k v} $a {
            if {$k in {when sense}} { set v } \
            elseif {$as eq "row"} { concat $v [dict get $b $k] } \
            else { lset v end [concat [lindex $v end] [lindex [dict get $b $k] 0]]; set v }
        }
    }]
    set caps [expr {[llength [dict get $new caps]] ? [dict get $new caps] : [dict get $old caps]}]
    return [dict create sense [dict get $old sense] arcs $arcs caps $caps]
}
set res [dict create]
foreach w $deckwhat job $deckjobs log $logs {
    lassign $w kind cell corner pin slew load
    set spec [dict get $specs $cell]
    set where [file join [lindex $job 0] [lindex $job 1].sp]
    if {[catch {
        if {$kind eq "leak"} {
            dict set res $cell $corner leak [ox_parse_leak $spec $log $where]
        } else {
            # one point of every arc state's tables, added in slew and load order
            set r [ox_parse_timing $spec $corner $pin [list $slew] [list $load] $log $where]
            if {[dict exists $res $cell $corner pin $pin]} {
                set as [expr {$load == [lindex $ox_char(loads) 0] ? "row" : "column"}]
                set r [merge_point [dict get $res $cell $corner pin $pin] $r $as]
            }
            dict set res $cell $corner pin $pin $r
        }
    } e]} { puts stderr "characterize: $e"; exit 1 }
}

# ---- Liberty writer ----
proc f6 {x} { return [format %.6f $x] }
proc fg {x} { return [format %.6g [expr {$x == 0 ? 0.0 : $x}]] }   ;# an exact zero (a level-0 clock) prints 0, not -0
proc lib_list {l {fmt f6}} { return "\"[join [lmap x $l {$fmt $x}] {, }]\"" }
proc lib_table {ind name tmpl rows} {
    global ox_char
    set fmt [expr {$name in {rise_power fall_power} ? "fg" : "f6"}]
    set s "$ind$name (\"$tmpl\") \{\n"
    append s "$ind    index_1([lib_list $ox_char(slews)]);\n"
    append s "$ind    index_2([lib_list $ox_char(loads)]);\n"
    set r {}
    foreach row $rows { lappend r [lib_list $row $fmt] }
    append s "$ind    values([join $r ", \\\n$ind           "]);\n"
    append s "$ind\}\n"
    return $s
}
# Area (um2) of a cell: width times height of the FIXED_BBOX of its .mag (single or double height).
proc cell_area {mag} {
    if {![file readable $mag]} { error "$mag: no such layout" }
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} [ox_read $mag] - x1 y1 x2 y2]} {
        error "$mag: no FIXED_BBOX property (not an oxrail cell?)"
    }
    return [expr {(($x2 - $x1) / 200.0) * (($y2 - $y1) / 200.0)}]
}
# The Liberty "when" of a vector.
proc lib_when {inputs bits} {
    set t {}
    foreach p $inputs b $bits { lappend t [expr {$b ? $p : "!$p"}] }
    return [join $t &]
}
# The when and sdf_cond lines of an arc state's groups ("" for an arc without a condition).
proc lib_cond {when} {
    if {$when eq ""} { return "" }
    return "                when : \"$when\";\n                sdf_cond : \"[ox_sdf_cond $when]\";\n"
}
proc ref_index {l x} {
    set k [lsearch -exact -real $l $x]
    if {$k < 0} { error "reference point $x is not on the grid $l" }
    return $k
}

# The tables must reach the limits the library declares (no extrapolation up to them).
foreach {lim grid} {max_transition_ns slews max_capacitance_pf loads} {
    if {[lindex $ox_char($grid) end] != $ox_limit($lim)} {
        puts stderr "characterize: the $grid grid ends at [lindex $ox_char($grid) end], the limit $lim is $ox_limit($lim) (tech/signoff.tcl)"
        exit 1
    }
}
# The limits each cell meets (char/limits.tcl).
if {[catch {set limits [ox_cell_limits $specs $res $jobs [file join $ox_root build char limits]]} e]} {
    puts stderr "characterize: $e"; exit 1
}
# The power clock pins of the library (voltage_map): PC NC, then PC1 NC1, PC2 NC2 ... as cells use them.
set clock_pairs {}
dict for {cell spec} $specs {
    foreach pair [dict get $spec phases] { if {$pair ni $clock_pairs} { lappend clock_pairs $pair } }
}
set clock_pairs [lsort -command {apply {{a b} {
    set ka [regsub {^PC} [lindex $a 0] ""]; set kb [regsub {^PC} [lindex $b 0] ""]
    if {$ka eq ""} { set ka 0 }; if {$kb eq ""} { set kb 0 }
    return [expr {$ka - $kb}]
}}} $clock_pairs]
set clock_map {}
foreach pair $clock_pairs { lappend clock_map [lindex $pair 0] pwr [lindex $pair 1] 0 }
set nsl [llength $ox_char(slews)]; set nld [llength $ox_char(loads)]
set tmpl_t "del_${nsl}x$nld"
set tmpl_p "energy_${nsl}x$nld"
# the reference point (input capacitance, the capacitance copies of every side state) lies on the grid
ref_index $ox_char(slews) $ox_char(ref_slew)
ref_index $ox_char(loads) $ox_char(ref_load)

foreach corner $corners {
    set c [ox_corner $corner]
    set vdd [dict get $c vdd]
    set lname oxrail__[dict get $c name]
    set L "/* $lname: oxrail split-rail Bennett-clocked cells, characterised by char/characterize.tcl\n"
    append L "   with ngspice on the extracted R+C netlists, sky130 '[dict get $c models]' models,\n"
    append L "   [dict get $c temp] C, [join [lmap p $clock_pairs {lindex $p 0}] {, }] = $vdd V and [join [lmap p $clock_pairs {lindex $p 1}] {, }] = 0 V held (full rails), VDD = $vdd V / VSS = 0 V bias.\n"
    append L "   Input ramps linear, slew $ox_conv(slew_lower_pct)-$ox_conv(slew_upper_pct) %; delays $ox_conv(delay_pct) % -> $ox_conv(delay_pct) %; leakage with gmin $ox_bennett(gmin). */\n"
    append L "library (\"$lname\") \{\n"
    append L "    technology (cmos);\n    delay_model : table_lookup;\n"
    append L "    time_unit : \"$ox_conv(time_unit)\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append L "    pulling_resistance_unit : \"1kohm\";\n    leakage_power_unit : \"$ox_conv(leakage_unit)\";\n"
    append L "    capacitive_load_unit (1, $ox_conv(cap_unit));\n"
    append L "    nom_process : 1;\n    nom_temperature : [dict get $c temp];\n    nom_voltage : $vdd;\n"
    append L "    operating_conditions (\"[dict get $c name]\") \{\n        process : 1;\n"
    append L "        temperature : [dict get $c temp];\n        voltage : $vdd;\n    \}\n"
    append L "    default_operating_conditions : \"[dict get $c name]\";\n"
    # PC NC VDD VSS first (as every library before two-level cells), then PC1 NC1 PC2 NC2 ... when cells use them
    set vm [concat [lrange $clock_map 0 3] [list VDD $vdd VSS 0] [lrange $clock_map 4 end]]
    if {[lindex $clock_map 0] ne "PC"} { set vm [concat [list VDD $vdd VSS 0] $clock_map] }
    foreach {p v} $vm {
        if {$v eq "pwr"} { set v $vdd }
        append L "    voltage_map (\"$p\", $v);\n"
    }
    foreach d {rise fall} {
        append L "    input_threshold_pct_$d : $ox_conv(delay_pct);\n    output_threshold_pct_$d : $ox_conv(delay_pct);\n"
        append L "    slew_lower_threshold_pct_$d : $ox_conv(slew_lower_pct);\n    slew_upper_threshold_pct_$d : $ox_conv(slew_upper_pct);\n"
    }
    append L "    slew_derate_from_library : 1;\n"
    append L "    default_max_transition : [f6 $ox_limit(max_transition_ns)];\n"
    append L "    default_max_capacitance : [f6 $ox_limit(max_capacitance_pf)];\n"
    append L "    default_max_fanout : $ox_limit(max_fanout);\n"
    append L "    default_input_pin_cap : 0;\n    default_output_pin_cap : 0;\n    default_inout_pin_cap : 0;\n"
    append L "    default_fanout_load : 1;\n    default_cell_leakage_power : 0;\n    default_leakage_power_density : 0;\n"
    append L "    lu_table_template (\"$tmpl_t\") \{\n        variable_1 : input_net_transition;\n"
    append L "        variable_2 : total_output_net_capacitance;\n"
    append L "        index_1([lib_list $ox_char(slews)]);\n        index_2([lib_list $ox_char(loads)]);\n    \}\n"
    append L "    power_lut_template (\"$tmpl_p\") \{\n        variable_1 : input_transition_time;\n"
    append L "        variable_2 : total_output_net_capacitance;\n"
    append L "        index_1([lib_list $ox_char(slews)]);\n        index_2([lib_list $ox_char(loads)]);\n    \}\n"
    dict for {cell spec} $specs {
        set area [cell_area [file join $ox_root build cells $cell.mag]]
        set inputs [dict get $spec inputs]
        set phases [dict get $spec phases]
        set in_pair [lindex $phases 0]      ;# inputs: related to level 1's clocks
        set out_pair [lindex $phases end]   ;# Y: the output stage's (last level's) clocks
        append L "    cell (\"$cell\") \{\n"
        append L "        area : [format %.4f $area];\n"
        if {![llength $inputs]} {
            append L "        /* well tap: no logic, no timing */\n"
            append L "        dont_touch : true;\n        dont_use : true;\n"
        } else {
            if {[dict get $spec depth] == 0} {
                append L "        /* level 0: no device touches [join [concat {*}$phases] /]; the met2 stripes pass through the cell. Y is\n"
                append L "           driven through its transmission gates from the data inputs; the internal_power related to\n"
                append L "           [join [lmap p $phases {lindex $p 0}] /] is measured (the energy from that source, about 0). */\n"
            }
            set leak [dict get $res $cell $corner leak]
            set n [llength $inputs]
            set vectors [dict get $spec vectors]
            set sum 0.0
            foreach i $vectors lk $leak {
                set w [expr {$lk * 1e9}]
                set sum [expr {$sum + $w}]
                append L "        leakage_power () \{\n            when : \"[lib_when $inputs [ox_vector_bits $i $n]]\";\n"
                append L "            value : [fg $w];\n        \}\n"
            }
            append L "        cell_leakage_power : [fg [expr {$sum / [llength $vectors]}]];\n"
        }
        foreach pair $phases {
            lassign $pair pc nc
            append L "        pg_pin (\"$pc\") \{\n            pg_type : primary_power;\n            voltage_name : \"$pc\";\n            related_bias_pin : \"VDD\";\n        \}\n"
            append L "        pg_pin (\"$nc\") \{\n            pg_type : primary_ground;\n            voltage_name : \"$nc\";\n            related_bias_pin : \"VSS\";\n        \}\n"
        }
        append L "        pg_pin (\"VDD\") \{\n            pg_type : nwell;\n            physical_connection : device_layer;\n            voltage_name : \"VDD\";\n        \}\n"
        append L "        pg_pin (\"VSS\") \{\n            pg_type : pwell;\n            physical_connection : device_layer;\n            voltage_name : \"VSS\";\n        \}\n"
        foreach pin $inputs {
            # the largest over every side state (the pin switching Y in it or not)
            set cr 0; set cf 0; set cm 0
            if {[dict exists $res $cell $corner pin $pin]} {
                foreach c [dict get $res $cell $corner pin $pin caps] {
                    lassign $c r f
                    set cr [expr {max($cr, $r)}]; set cf [expr {max($cf, $f)}]; set cm [expr {max($cm, ($r + $f) / 2.0)}]
                }
            }
            append L "        pin (\"$pin\") \{\n            direction : input;\n"
            append L "            capacitance : [f6 $cm];\n"
            append L "            rise_capacitance : [f6 $cr];\n            fall_capacitance : [f6 $cf];\n"
            append L "            max_transition : [f6 [dict get $limits $cell slew $pin]];\n"
            append L "            related_power_pin : \"[lindex $in_pair 0]\";\n            related_ground_pin : \"[lindex $in_pair 1]\";\n            related_bias_pin : \"VDD VSS\";\n"
            append L "        \}\n"
        }
        if {[llength $inputs]} {
            append L "        pin (\"Y\") \{\n            direction : output;\n"
            append L "            function : \"[dict get $spec func]\";\n"
            append L "            max_capacitance : [f6 [dict get $limits $cell ycap]];\n"
            append L "            related_power_pin : \"[lindex $out_pair 0]\";\n            related_ground_pin : \"[lindex $out_pair 1]\";\n            related_bias_pin : \"VDD VSS\";\n"
            foreach pin $inputs {
                if {![dict exists $res $cell $corner pin $pin]} continue
                # one timing group per arc state (with its `when` where the pin has several)
                foreach arc [dict get $res $cell $corner pin $pin arcs] {
                    set cond [lib_cond [dict get $arc when]]
                    append L "            timing () \{\n                related_pin : \"$pin\";\n$cond"
                    append L "                timing_sense : [dict get $arc sense];\n                timing_type : combinational;\n"
                    foreach t {cell_rise rise_transition cell_fall fall_transition} {
                        append L [lib_table "                " $t $tmpl_t [dict get $arc $t]]
                    }
                    append L "            \}\n"
                }
                # one internal_power group per arc state and power clock: the energy from that clock's source
                foreach arc [dict get $res $cell $corner pin $pin arcs] {
                    set cond [lib_cond [dict get $arc when]]
                    foreach pair $phases {
                        set pc [lindex $pair 0]
                        append L "            internal_power () \{\n                related_pin : \"$pin\";\n$cond                related_pg_pin : \"$pc\";\n"
                        foreach t {rise_power fall_power} {
                            append L [lib_table "                " $t $tmpl_p [dict get $arc $t/$pc]]
                        }
                        append L "            \}\n"
                    }
                }
            }
            append L "        \}\n"
        }
        append L "    \}\n"
    }
    append L "\}\n"
    ox_write [file join $outdir $lname.lib] $L
    puts "wrote [file join $outdir $lname.lib]"
}
puts [format "characterised %d cells, %d ngspice runs (-j %d) in %.1f s" [dict size $specs] [llength $deckjobs] $jobs \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]
