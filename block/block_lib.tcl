# oxrail block flow: the steps, shared by block/run_block.tcl and tests/stage_block.tcl.
# Sourced from tclsh after scripts/oxrail.tcl. Each ox_blk_* step works in folder OUT,
# errors naming the file or log on a tool failure, and returns what it measured.
#   ox_blk_pnr   OUT          OpenROAD (block/pnr.tcl) -> oxrail_chain.{def,odb,v}, drt.rpt, pnr.summary
#   ox_blk_rcx   OUT          OpenRCX on the routed ODB -> oxrail_chain.<rc>.spef a rc corner of
#                             tech/signoff.tcl, and oxrail_chain.sta.v (netlist without supply ports)
#   ox_blk_drt_problem OUT    "" when the router's log and drt.rpt agree on 0 violations, else why not
#   ox_blk_spef OUT RC        the SPEF of rc corner RC checked against the routed netlist; nets, total C
#   ox_blk_sta OUT CORNER ?SDC? OpenSTA: corner's Liberty + routed netlist + SPEF + SDC -> slacks, limits
#   ox_blk_sta_problems RES   why the timing of one ox_blk_sta result fails (empty when it passes)
#   ox_blk_merge OUT          Magic: DEF + cells' .mag -> oxrail_chain.gds
#   ox_blk_magic_drc OUT      Magic drc(full) of the GDS -> magic_drc.rpt; count
#   ox_blk_klayout_drc OUT    kit KLayout deck on the GDS -> klayout_drc.lyrdb; count and rules
#   ox_blk_lvs OUT            Magic extraction vs the netlist + xschem cells, in netgen

set ox_blk(top) oxrail_chain

proc ox_blk_need {f what} {
    if {![file exists $f]} { error "$what $f is missing" }
    return $f
}

# Inputs of the flow (built by scripts/build_cells.tcl and scripts/write_lef.tcl).
proc ox_blk_lef {} { file join $::ox_root build views oxrail.lef }
proc ox_blk_techlef {} {
    file join [ox_kit] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef
}
proc ox_blk_cells {} { dict keys [ox_cells] }

# Pins of subcircuit CELL in SPICE file F, in order.
proc ox_blk_spice_pins {f cell} {
    set t [string map {"\n+" " "} [ox_read $f]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t - pins]} {
        error "$f: no subcircuit $cell"
    }
    return [lsearch -all -inline -not -regexp $pins {=}]
}

proc ox_blk_file {out ext} { file join $out $::ox_blk(top)$ext }

# Read the last "Number of violations = N" of the router's log and the violation entries
# of its report; both must be there and agree. Returns N.
proc ox_blk_drt_count {out} {
    set log [ox_blk_need [file join $out pnr.log] "OpenROAD log"]
    set rpt [ox_blk_need [file join $out drt.rpt] "detailed-route violation report"]
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} [ox_read $log]]
    if {![llength $counts]} { error "$log: no 'Number of violations' line from the detailed router" }
    set n_log [lindex $counts end]
    set n_rpt [regexp -all -line {^\s*violation type:} [ox_read $rpt]]
    if {$n_log != $n_rpt} { error "$log says $n_log violations, $rpt lists $n_rpt" }
    return $n_rpt
}

# The router's gate: "" when pnr.log and drt.rpt in OUT agree on 0 violations, else the reason
# (the count, the violation types, the report). Errors when the files are missing or disagree.
proc ox_blk_drt_problem {out} {
    set n [ox_blk_drt_count $out]
    if {$n == 0} { return "" }
    set rpt [file join $out drt.rpt]
    set types [regexp -all -inline -line {violation type:.*$} [ox_read $rpt]]
    return "$n detailed-route violations ([join [lsort -unique $types] {; }]) see $rpt"
}

# The rc corners of tech/signoff.tcl in corner order, each once.
proc ox_blk_rc_corners {} {
    set out {}
    foreach c $::ox_corner_order {
        set rc [dict get $::ox_corners($c) rc]
        if {$rc ni $out} { lappend out $rc }
    }
    return $out
}

# Signal nets of the routed STA netlist (ports and wires).
proc ox_blk_signal_nets {out} {
    set v [ox_blk_need [ox_blk_file $out .sta.v] "routed netlist for STA"]
    set nets {}
    foreach {- names} [regexp -all -inline -line {^\s*(?:input|output|inout|wire)\s+([^;]+);} [ox_read $v]] {
        foreach n [split $names ,] { lappend nets [string trim $n] }
    }
    if {![llength $nets]} { error "$v: no ports or wires" }
    return [lsort $nets]
}

# SPEF of rc corner RC in OUT: every signal net of the routed netlist must have a *D_NET, and
# no other net. Returns {file F nets N total_pf C}.
proc ox_blk_spef {out rc} {
    set f [ox_blk_need [ox_blk_file $out .$rc.spef] "SPEF of rc corner $rc"]
    set t [ox_read $f]
    if {![regexp -line {^\*C_UNIT\s+1\s+PF$} $t]} { error "$f: no '*C_UNIT 1 PF' line (not an OpenRCX SPEF?)" }
    set map [dict create]
    foreach {- k n} [regexp -all -inline -line {^\*(\d+)\s+(\S+)$} $t] { dict set map "*$k" $n }
    set nets {}
    set total 0.0
    foreach {- id c} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+([-0-9.eE+]+)} $t] {
        lappend nets [expr {[dict exists $map $id] ? [dict get $map $id] : $id}]
        set total [expr {$total + $c}]
    }
    set want [ox_blk_signal_nets $out]
    if {[lsort $nets] ne $want} {
        error "$f: nets {[lsort $nets]}, the routed netlist has {$want}"
    }
    return [list file $f nets [llength $nets] total_pf $total]
}

# Place and route. Returns the summary dict (pnr.summary plus the router's wirelength).
proc ox_blk_pnr {out {threads 1}} {
    file mkdir $out
    set out [file normalize $out]
    ox_blk_need [ox_blk_lef] "cell LEF (tclsh scripts/write_lef.tcl build/views)"
    foreach f [list def odb v sta.v gds] { file delete [ox_blk_file $out .$f] }
    foreach f [glob -nocomplain [file join $out *.spef]] { file delete $f }
    file delete [file join $out drt.rpt] [file join $out pnr.summary]
    set log [file join $out pnr.log]
    set ::env(OX_BLOCK_OUT) $out
    set ::env(OX_LEF) [ox_blk_lef]
    set ::env(OX_THREADS) $threads
    ox_run $out $log openroad -exit -no_init [file join $::ox_root block pnr.tcl]
    set sf [file join $out pnr.summary]
    if {![file exists $sf]} { error "OpenROAD wrote no $sf (see $log)" }
    set s [string trim [ox_read $sf]]
    set wl [regexp -all -inline -line {^Total wire length = ([0-9.]+) um\.} [ox_read $log]]
    if {![llength $wl]} { error "$log: no 'Total wire length' from the detailed router" }
    dict set s wirelength_um [lindex $wl end]
    dict set s drt_violations [ox_blk_drt_count $out]
    return $s
}

# The kit's OpenRCX rule file of rc corner RC. The kit ships each rule set in three variants
# (.calibre, .magic, .spef_extractor): the same OpenRCX format, calibrated against a different
# reference extractor. The kit's own OpenLane configuration (libs.tech/openlane/config.tcl)
# takes .calibre when it exists: so do we.
proc ox_blk_rcx_rules {rc} {
    ox_blk_need [file join [ox_kit] libs.tech openlane rules.openrcx.$::ox(pdk).$rc.calibre] \
        "OpenRCX rule file of rc corner '$rc' (tech/signoff.tcl)"
}

# Parasitics of the routed block: OpenROAD reads OUT/oxrail_chain.odb and OpenRCX writes one
# SPEF a rc corner (OUT/oxrail_chain.<rc>.spef); the netlist for OpenSTA, without the supply
# ports, goes to OUT/oxrail_chain.sta.v (from the ODB: the pnr session would keep VDD VSS PC NC
# as inout ports, and the SDC's all_inputs/all_outputs would take them). Each SPEF is checked
# with ox_blk_spef. Returns {rc {file F nets N total_pf C rules R} ...}.
proc ox_blk_rcx {out} {
    set out [file normalize $out]
    set odb [ox_blk_need [ox_blk_file $out .odb] "routed ODB"]
    set dir [file join $out rcx]
    file delete -force $dir
    file mkdir $dir
    file delete [ox_blk_file $out .sta.v]
    foreach f [glob -nocomplain [file join $out *.spef]] { file delete $f }
    set s "read_db [list $odb]\nwrite_verilog [list [ox_blk_file $out .sta.v]]\n"
    append s "define_process_corner -ext_model_index 0 X\n"
    set rules [dict create]
    foreach rc [ox_blk_rc_corners] {
        dict set rules $rc [ox_blk_rcx_rules $rc]
        append s "extract_parasitics -ext_model_file [list [dict get $rules $rc]]\n"
        append s "write_spef [list [ox_blk_file $out .$rc.spef]]\n"
    }
    set tcl [file join $dir rcx.tcl]
    ox_write $tcl $s
    set log [file join $dir rcx.log]
    ox_run $dir $log openroad -exit -no_init $tcl
    set res [dict create]
    foreach rc [ox_blk_rc_corners] {
        ox_blk_need [ox_blk_file $out .$rc.spef] "OpenRCX SPEF of rc corner $rc (see $log)"
        set sp [ox_blk_spef $out $rc]
        dict set sp rules [dict get $rules $rc]
        dict set res $rc $sp
    }
    return $res
}

# ---- static timing of the routed block ----------------------------------------------
# Liberty file of CORNER (tech/signoff.tcl short name) in build/views.
proc ox_blk_corner_lib {corner} {
    if {![info exists ::ox_corners($corner)]} {
        error "corner '$corner' is not in tech/signoff.tcl (corners: [join $::ox_corner_order {, }])"
    }
    file join $::ox_root build views oxrail__[dict get $::ox_corners($corner) name].lib
}
proc ox_blk_sdc {} { file join $::ox_root block oxrail.sdc }

# OpenSTA on the routed block in OUT at CORNER: build/views/oxrail__<name>.lib, the routed
# netlist oxrail_chain.sta.v, the corner's rc SPEF, and SDC (default block/oxrail.sdc).
# Script and log <corner>_<sdc name>.{tcl,log} go to DIR (default OUT/sta). Returns a dict:
#   corner rc lib spef sdc log
#   problems   Error/Warning lines of sta, unannotated drivers, a missing path or figure
#   setup_slack hold_slack          worst slack (ns), max and min paths
#   setup_path hold_path            "start -> end"
#   slew_{value,limit,slack,count,pin}  worst max_transition check (value = limit - slack)
#   cap_{...} fanout_{...}          the same for max_capacitance and max_fanout
proc ox_blk_sta {out corner {sdc ""} {dir ""}} {
    set out [file normalize $out]
    if {$sdc eq ""} { set sdc [ox_blk_sdc] }
    if {$dir eq ""} { set dir [file join $out sta] }
    set tag ${corner}_[file rootname [file tail $sdc]]
    set lib [ox_blk_need [ox_blk_corner_lib $corner] "Liberty of corner $corner"]
    set rc [dict get $::ox_corners($corner) rc]
    set v [ox_blk_need [ox_blk_file $out .sta.v] "routed netlist for STA (place and route the block first)"]
    set spef [ox_blk_need [ox_blk_file $out .$rc.spef] "SPEF of rc corner $rc (place and route the block first)"]
    ox_blk_need $sdc "block constraints"
    file mkdir $dir
    set s "read_liberty [list [file normalize $lib]]\n"
    append s "read_verilog [list $v]\nlink_design $::ox_blk(top)\n"
    append s "read_sdc [list [file normalize $sdc]]\nread_spef [list $spef]\n"
    append s "check_setup -verbose\nreport_parasitic_annotation\n"
    append s "puts OXPATH_max\nreport_checks -path_delay max -digits 4\n"
    append s "puts OXPATH_min\nreport_checks -path_delay min -digits 4\n"
    append s "puts OXLIMITS\nreport_check_types -max_slew -max_capacitance -max_fanout -digits 4\n"
    append s "puts \"OXVAL setup_slack \[worst_slack -max\]\"\n"
    append s "puts \"OXVAL hold_slack \[worst_slack -min\]\"\n"
    foreach {k f} {slew max_slew cap max_capacitance fanout max_fanout} {
        append s "puts \"OXVAL ${k}_slack \[sta::${f}_check_slack\]\"\n"
        append s "puts \"OXVAL ${k}_limit \[sta::${f}_check_limit\]\"\n"
        append s "puts \"OXVAL ${k}_count \[sta::${f}_violation_count\]\"\n"
    }
    append s "puts OXEND\n"
    set tcl [file join $dir $tag.tcl]
    set log [file join $dir $tag.log]
    ox_write $tcl $s
    file delete $log
    catch {exec sta -no_init -exit $tcl >& $log < /dev/null}
    if {![file exists $log]} { error "sta wrote no $log" }
    set t [ox_read $log]
    set r [dict create corner $corner rc $rc lib $lib spef $spef sdc $sdc log $log]
    set probs {}
    foreach l [split $t \n] {
        if {[regexp {^(Error|Warning)} $l]} { lappend probs $l }
    }
    if {![regexp -line {^OXEND$} $t]} { lappend probs "sta stopped before the end of $tcl (see $log)" }
    if {![regexp {Found (\d+) unannotated drivers} $t - nu]} {
        lappend probs "no parasitic annotation report (see $log)"
    } elseif {$nu != 0} {
        lappend probs "$nu drivers without parasitics from $spef"
    }
    if {![regexp {Found (\d+) partially unannotated drivers} $t - np] || $np != 0} {
        lappend probs "drivers partially annotated from $spef (see $log)"
    }
    foreach {- k v} [regexp -all -inline -line {^OXVAL (\S+) (\S+)$} $t] { dict set r $k $v }
    foreach k {setup_slack hold_slack slew_slack slew_limit slew_count cap_slack cap_limit cap_count
               fanout_slack fanout_limit fanout_count} {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
            lappend probs "sta gave no $k (see $log)"
            dict set r $k ""
        }
    }
    foreach {what key} {max setup_path min hold_path} {
        set part ""
        regexp "OXPATH_$what\n(.*?)(?:OXPATH_|OXLIMITS|\$)" $t - part
        if {[regexp {Startpoint: (\S+)} $part - sp] && [regexp {Endpoint: (\S+)} $part - ep]
                && [regexp {slack \((MET|VIOLATED)\)} $part]} {
            dict set r $key "$sp -> $ep"
        } else {
            lappend probs "report_checks -path_delay $what found no constrained path (see $log)"
            dict set r $key ""
        }
    }
    # the worst pin of each limit check, from report_check_types
    set lim ""
    regexp {OXLIMITS\n(.*?)OXVAL} $t - lim
    foreach {k head} {slew "max slew" cap "max capacitance" fanout "max fanout"} {
        dict set r ${k}_pin ""
        if {[regexp "$head\n\\s*\nPin\[^\n\]*\n-+\n(\\S+)\\s" $lim - pin]} { dict set r ${k}_pin $pin }
        if {[dict get $r ${k}_slack] ne "" && [dict get $r ${k}_limit] ne ""} {
            dict set r ${k}_value [expr {[dict get $r ${k}_limit] - [dict get $r ${k}_slack]}]
        } else {
            dict set r ${k}_value ""
        }
    }
    dict set r problems $probs
    return $r
}

# Why the timing in R (an ox_blk_sta result) fails: sta problems, a negative setup or hold slack,
# a max_transition, max_capacitance or max_fanout violation. Empty when it passes.
# A limit fails on its worst slack below 0, not only on sta's violator count: OpenSTA's count
# (and report_check_types -violators) compares in SI units with a 1e-15 tolerance, so a
# capacitance over its limit by less than 1 fF is not counted (measured: 0.1 fF over, count 0).
proc ox_blk_sta_problems {r} {
    set out [dict get $r problems]
    set c [dict get $r corner]
    foreach {k what} {setup_slack "setup (max) slack" hold_slack "hold (min) slack"} {
        set v [dict get $r $k]
        if {$v ne "" && $v < 0} { lappend out [format "%s: %s %.4f ns < 0" $c $what $v] }
    }
    foreach {k what unit} {slew max_transition " ns" cap max_capacitance " pF" fanout max_fanout ""} {
        set n [dict get $r ${k}_count]
        set sl [dict get $r ${k}_slack]
        if {($n ne "" && $n > 0) || ($sl ne "" && $sl < 0)} {
            lappend out [format "%s: %s violated: worst %s %.6g%s against limit %.6g%s (slack %.3g; sta counts %s violating pins)" \
                $c $what [dict get $r ${k}_pin] [dict get $r ${k}_value] $unit [dict get $r ${k}_limit] $unit $sl $n]
        }
    }
    return $out
}

# Merge the routed DEF with the cells' .mag layouts into one GDS, in Magic (block/magic_merge.tcl).
proc ox_blk_merge {out} {
    set out [file normalize $out]
    set def [ox_blk_need [ox_blk_file $out .def] "routed DEF"]
    set gds [ox_blk_file $out .gds]
    file delete $gds
    set celldir [file join $::ox_root build cells]
    foreach c [ox_blk_cells] { ox_blk_need [file join $celldir $c.mag] "cell layout" }
    set dir [file join $out merge]
    file delete -force $dir
    file mkdir $dir
    set log [ox_magic $dir merge.log [file join $::ox_root block magic_merge.tcl] \
        [ox_blk_techlef] $celldir $::ox_blk(top) $def $gds]
    if {![file exists $gds]} { error "Magic wrote no $gds (see $log)" }
    return $gds
}

# Magic drc(full) on the merged GDS. Returns {count N rules {N why ...}}.
proc ox_blk_magic_drc {out} {
    set out [file normalize $out]
    set gds [ox_blk_need [ox_blk_file $out .gds] "merged GDS"]
    set dir [file join $out magic_drc]
    file delete -force $dir
    file mkdir $dir
    set rpt [file join $out magic_drc.rpt]
    file delete $rpt
    ox_magic $dir magic_drc.log [file join $::ox_root scripts magic_drc.tcl] $rpt $gds
    if {![file exists $rpt]} { error "Magic DRC wrote no $rpt (see [file join $dir magic_drc.log])" }
    set lines [split [string trim [ox_read $rpt]] \n]
    if {![regexp {^count (\d+)$} [lindex $lines 0] - n]} { error "$rpt: no count line" }
    return [list count $n rules [lrange $lines 1 end]]
}

# The kit's KLayout deck on the merged GDS. Returns {count N rules {rule n ...}}.
proc ox_blk_klayout_drc {out} {
    set out [file normalize $out]
    set gds [ox_blk_need [ox_blk_file $out .gds] "merged GDS"]
    set rdb [file join $out klayout_drc.lyrdb]
    file delete $rdb
    set deck [file join [ox_kit] libs.tech klayout drc sky130A_mr.drc]
    ox_run $out [file join $out klayout_drc.log] klayout -b -r $deck \
        -rd input=$gds -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1 \
        -rd floating_met=1 -rd seal=0 -rd thr=1
    if {![file exists $rdb]} { error "KLayout DRC wrote no $rdb (see [file join $out klayout_drc.log])" }
    set t [ox_read $rdb]
    if {![regexp {<report-database>} $t]} { error "$rdb: not a KLayout report database" }
    set n [regexp -all {<item>} $t]
    set by [dict create]
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>)?\s*<category>'?([^<']*)'?</category>} $t] {
        dict incr by $c
    }
    set m 0
    dict for {k v} $by { incr m $v }
    if {$m != $n} { error "$rdb: $n items, $m with a category (format not understood)" }
    return [list count $n rules $by]
}

# SPICE of the routed netlist (OpenROAD's write_verilog -include_pwr_gnd, taps included),
# top subcircuit with ports in out PC NC VDD VSS, cells from their xschem netlists.
proc ox_blk_schematic {out} {
    set v [ox_blk_need [ox_blk_file $out .v] "routed Verilog"]
    set t [ox_read $v]
    set top $::ox_blk(top)
    set sp "* $top: from [file tail $v] (OpenROAD write_verilog), by block/block_lib.tcl\n"
    set pins [dict create]
    foreach c [ox_blk_cells] {
        set f [ox_blk_need [file join $::ox_root build sch $c.spice] "xschem netlist"]
        append sp ".include $f\n"
        dict set pins $c [ox_blk_spice_pins $f $c]
    }
    append sp ".subckt $top in out PC NC VDD VSS\n"
    set n 0
    # instances: master name ( .P(net), ... );
    foreach {- master name conns} [regexp -all -inline {(?:^|\n)\s*(\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $t] {
        if {$master eq "module"} continue
        if {![dict exists $pins $master]} { error "$v: instance $name of unknown cell $master" }
        set map [dict create]
        foreach {- p net} [regexp -all -inline {\.(\w+)\s*\(\s*([^\s\)]*)\s*\)} $conns] {
            dict set map $p [string trim $net "\\ "]
        }
        set nets {}
        foreach p [dict get $pins $master] {
            if {![dict exists $map $p] || [dict get $map $p] eq ""} {
                error "$v: instance $name leaves pin $p of $master unconnected"
            }
            lappend nets [dict get $map $p]
        }
        append sp "X$name $nets $master\n"
        incr n
    }
    if {!$n} { error "$v: no instances" }
    append sp ".ends\n"
    set f [file join $out $top.sch.spice]
    ox_write $f $sp
    return $f
}

# Magic LVS extraction of the merged GDS (flat: the taps have no devices) and netgen.
# Returns {result "..." layout ... schematic ... devices N}.
proc ox_blk_lvs {out} {
    set out [file normalize $out]
    set top $::ox_blk(top)
    set gds [ox_blk_need [ox_blk_file $out .gds] "merged GDS"]
    set sch [ox_blk_schematic $out]
    set dir [file join $out extract]
    file delete -force $dir
    file mkdir $dir
    set lay [file join $out $top.lvs.spice]
    file delete $lay
    ox_magic $dir extract.log [file join $::ox_root block magic_extract.tcl] $gds $lay
    if {![file exists $lay]} { error "Magic wrote no $lay (see [file join $dir extract.log])" }
    set rpt [file join $out lvs.out]
    file delete $rpt
    ox_run $out [file join $out netgen.log] netgen -batch lvs "$lay $top" "$sch $top" \
        [file join [ox_kit] libs.tech netgen sky130A_setup.tcl] $rpt
    if {![file exists $rpt]} { error "netgen wrote no $rpt (see [file join $out netgen.log])" }
    set ports [ox_blk_spice_pins $lay $top]
    if {[lsort $ports] ne [lsort {in out PC NC VDD VSS}]} {
        error "$lay: layout ports {$ports}, want {in out PC NC VDD VSS} (a port label missing, or ports shorted, in the GDS?)"
    }
    set r [ox_read $rpt]
    set res "no result"
    regexp {Final result: ([^\n]*)} $r - res
    # netgen keeps "Circuits match uniquely." as the final result when device properties (W, L)
    # differ past the kit's tolerance, and adds "Property errors were found." below it
    if {[regexp {Property errors were found} $r]} { set res "[string trim $res] Property errors were found." }
    set dev 0
    foreach line [split [ox_read $lay] \n] {
        if {[regexp {^\s*X\S*\s.*sky130_fd_pr__} $line]} { incr dev }
    }
    return [list result [string trim $res] devices $dev layout $lay schematic $sch report $rpt]
}
