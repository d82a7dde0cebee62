#!/usr/bin/env tclsh
# oxrail block: the Bennett-clocked block block/<top>.v (the 2-bit adder/subtractor oxrail_addsub2, with
# the conditional inverter and the TG multiplexer as its own instances) from RTL to a signed-off GDS.
#   synthesis (yosys, block/synth.tcl) -> mapped netlist and logic levels -> simulation of the mapped
#   netlist and the RTL against the behavioural model -> place and route (block/pnr.tcl: one row per level, row k on its own
#   phase nets PC_k / NC_k) -> row-per-level check -> check_power_grid of every supply and phase net
#   -> OpenRCX SPEF per rc corner -> OpenSTA per corner -> merged GDS (Magic) -> Magic drc(full),
#   KLayout DRC -> LVS against the mapped netlist -> PNG of the GDS -> Bennett-clocked simulation of
#   the GDS extracted with parasitic C, beside the kit (block/bennett.tcl).
# Usage: tclsh block/run_block.tcl <outdir> [-report FILE] [-jobs N]
#   <outdir>   e.g. build/block: netlists, levels, DEF, ODB, SPEF, GDS, PNG, logs, reports
#   -report    markdown report to write (default reports/block.md; "" for none)
#   -jobs      ngspice runs at a time of the Bennett simulation (default: the cores, ox_nproc)
# The report is the same whatever the core count and -jobs: OpenROAD and OpenSTA run on one thread
# (ox_blk(threads)), the Bennett decks are split in fixed chunks, sums run in vector order,
# and ties are broken by a fixed rule (ox_bn_worst); the run times go to the terminal only.
# Needs build/views/oxrail.lef, oxrail.v, oxrail__<corner>.lib, build/cells/<cell>.mag,
# build/sch/<cell>.spice (tclsh scripts/build_cells.tcl; scripts/write_lef.tcl, char/characterize.tcl
# and char/write_verilog.tcl into build/views).
# Exits 1 on a tool failure; a check that does not hold (a simulation mismatch, a cell out of its
# row, violations, a power grid not connected, negative slack, a limit violated, DRC errors, LVS
# mismatch) is reported, and makes the exit status 2.
# The report is one markdown section per proc (ox_md_*), in the order of the list md_sections:
# each takes the results dict R (one key per step below) and returns its markdown.
source [file join [file dirname [info script]] .. scripts oxrail.tcl]
source [file join $ox_root block block_lib.tcl]
source [file join $ox_root block bennett.tcl]
ox_kit

set out ""
set jobs [ox_nproc]
set report [file join $ox_root reports block.md]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -report  { set report [lindex $argv [incr i]] }
        -jobs    { set jobs [lindex $argv [incr i]] }
        default  {
            if {$out ne ""} { puts stderr "run_block: unexpected argument '$a'"; exit 1 }
            set out $a
        }
    }
}
if {$out eq ""} { puts stderr "usage: tclsh block/run_block.tcl <outdir> \[-report FILE\] \[-jobs N\]"; exit 1 }
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "run_block: -jobs '$jobs' is not a positive integer"; exit 1 }
set out [file normalize $out]
file mkdir $out

proc step {name body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} res]} {
        puts stderr "run_block: $name: $res"
        exit 1
    }
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "$name: $dt s"
    dict set ::times $name $dt
    return $res
}
set times {}
set R [dict create]
set t_all [clock milliseconds]
dict set R synth [step "synthesis"     { ox_blk_synth $out }]
dict set R sim   [step "simulation"    { ox_blk_sim [ox_blk_mapped $out] [file join $out sim] }]
dict set R levels [ox_blk_read_levels [ox_blk_levels_file $out]]
dict set R pnr   [step "place and route" { ox_blk_pnr $out }]
dict set R rowcheck [step "row check"  {
    concat [ox_blk_row_check [ox_blk_file $out .placed.def] [dict get $R levels]] \
           [ox_blk_row_check [ox_blk_file $out .def] [dict get $R levels]]
}]
dict set R pg    [step "power grid"    { ox_blk_power_grid $out }]
dict set R rcx   [step "OpenRCX"       { ox_blk_rcx $out }]
dict set R sta   [step "OpenSTA"       {
    set r {}
    foreach c $ox_corner_order { dict set r $c [ox_blk_sta $out $c] }
    set r
}]
dict set R gds   [step "merge GDS"     { ox_blk_merge $out }]
dict set R mdrc  [step "Magic DRC"     { ox_blk_magic_drc $out }]
dict set R kdrc  [step "KLayout DRC"   { ox_blk_klayout_drc $out }]
dict set R lvs   [step "LVS"           { ox_blk_lvs $out }]
dict set R png   [step "PNG"           { ox_blk_png $out }]
dict set R bennett [step "Bennett simulation" {
    ox_bn_run [dict create mapped [ox_blk_mapped $out] levels [dict get $R levels] gds [dict get $R gds] \
        die [dict get $R pnr die] out [file join $out bennett] jobs $jobs]
}]
set total [format %.1f [expr {([clock milliseconds] - $t_all) / 1000.0}]]

# Every gate of the block, with why it fails (empty when it holds).
proc ox_blk_gates {R} {
    set g [dict create]
    set bad [dict get $R sim mismatches]
    dict set g simulation [expr {[llength $bad] ? "[llength $bad] vectors differ: [join $bad {; }]" : ""}]
    set n [dict get $R pnr drt_violations]
    dict set g "router violations" [expr {$n ? "$n detailed-route violations" : ""}]
    dict set g "row per level" [join [dict get $R rowcheck] {; }]
    set pgbad [dict keys [dict filter [dict get $R pg] script {k v} {expr {![dict get $v ok]}}]]
    dict set g "check_power_grid" [expr {[llength $pgbad] ? "not connected: [join $pgbad {, }]" : ""}]
    set sp {}
    dict for {c r} [dict get $R sta] { lappend sp {*}[ox_blk_sta_problems $r] }
    dict set g timing [join $sp {; }]
    set st {}
    set derate [ox_blk_sdc_late_derate [ox_blk_sdc]]
    dict for {c r} [dict get $R sta] {
        set libarcs [ox_blk_lib_arcs [ox_lib_parse [dict get $r lib]]]
        set p [concat [ox_blk_path_state_problems [dict get $r setup_arcs] $libarcs] \
                      [ox_blk_path_delay_problems [dict get $r setup_arcs] $derate]]
        lappend st {*}[lmap x $p { string cat "$c: " $x }]
    }
    dict set g "worst path arcs" [join $st {; }]
    foreach {k what} {mdrc "Magic DRC" kdrc "KLayout DRC"} {
        set n [dict get $R $k count]
        dict set g $what [expr {$n ? "$n errors" : ""}]
    }
    set l [dict get $R lvs]
    dict set g LVS [expr {[dict get $l ok] ? "" : "[dict get $l result] [dict get $l why]"}]
    set bf [dict get $R bennett fails]
    dict set g "Bennett simulation" [expr {[llength $bf] ? "[llength $bf] failures: [join [lrange $bf 0 4] {; }]" : ""}]
    return $g
}

proc rel {f} { string map [list $::ox_root/ ""] $f }
proc ns {v} { format %.4f $v }

# ---- report sections ----------------------------------------------------------------
proc ox_md_head {R} {
    set md "# Block: $::ox_blk(top)\n\n"
    append md "Generated by `tclsh block/run_block.tcl [rel $::out]`: yosys (block/synth.tcl), Icarus Verilog,\n"
    append md "block/pnr.tcl in OpenROAD, check_power_grid, OpenRCX, OpenSTA, block/magic_merge.tcl in Magic,\n"
    append md "Magic $::ox_magic_drc_style, the kit's KLayout deck sky130A_mr.drc, Magic extraction and netgen, KLayout for\n"
    append md "the picture. Every number is from that run; none depends on the machine's core count or on how many\n"
    append md "simulations ran at a time (the run times go to the terminal only).\n"
    return $md
}

proc ox_md_netlist {R} {
    set s [dict get $R synth]
    set sim [dict get $R sim]
    set md "\n## Netlist\n\n| figure | value |\n|---|---|\n"
    append md "| RTL | [rel [ox_blk_rtl]], module $::ox_blk(top); behavioural model [rel [ox_blk_model]] |\n"
    append md "| cells ABC may map onto | [join $::ox_blk(abc_cells) {, }] (every other cell only as the RTL's own instances) |\n"
    append md "| mapped netlist | [rel [dict get $s mapped]] (yosys, abc -liberty, tt Liberty) |\n"
    set n [tcl::mathop::+ {*}[dict values [dict get $s cells]]]
    append md "| cells | $n: [join [lmap {k v} [dict get $s cells] {string cat "$v $k"}] {, }] |\n"
    set bad [dict get $sim mismatches]
    append md "| mapped netlist and RTL vs the model (iverilog, cell models build/views/oxrail.v) | [dict get $sim vectors] vectors,\
        [expr {[llength $bad] ? "[llength $bad] differ: [join $bad {; }]" : "all equal"}] |\n"
    return $md
}

proc ox_md_levels {R} {
    set by [ox_blk_level_cells [dict get $R levels]]
    set md "\n## Levels\n\n"
    append md "The inputs are level 0. A cell of one phase pair is one level above the highest level among its drivers;\n"
    append md "the two-level conditional inverter starts one level above its inputs, pushed up to an R0 row (odd), and its\n"
    append md "level is that of its upper half; the TG multiplexer (no device on its clocks) is at the highest level of its\n"
    append md "data, its selects from strictly lower levels ([rel [ox_blk_levels_file $::out]], block/block_lib.tcl ox_blk_levels).\n"
    append md "[dict size $by] levels.\n\n"
    append md "| level | cells | instances |\n|---|---|---|\n"
    set nl [ox_blk_netlist [ox_blk_mapped $::out]]
    dict for {k insts} $by {
        set m [dict create]
        foreach i $insts { dict incr m [dict get $nl insts $i master] }
        append md "| $k | [llength $insts] ([join [lmap {c v} $m {string cat "$v $c"}] {, }]) | [join $insts { }] |\n"
    }
    return $md
}

proc ox_md_rows {R} {
    set p [dict get $R pnr]
    set md "\n## Rows\n\n"
    append md "One row per level, level 1 at the bottom, rows R0/MX alternating; row k carries its own power clocks\n"
    append md "PC_k / NC_k on a met2 rail over the cells' stripes, with a block pin at the left die edge. A conditional\n"
    append md "inverter of level k sits R0 over rows k-1 (R0) and k ([dict get $p double_rows] double-height rows of oxrail_site_dbl, all R0); the\n"
    append md "multiplexer in the row of its level. Each instance's power clock pins (taps too) are connected to the rail\n"
    append md "their met2 shape lies on, by geometry after placement: a conditional inverter's PC1/NC1 to its lower row's,\n"
    append md "PC2/NC2 to its upper row's.\n\n"
    append md "| row | orientation | y (um) | level | logic cells (of them conditional-inverter halves) | taps | sites filled | phase nets (rail y, um) |\n|---|---|---|---|---|---|---|---|\n"
    set rails [dict get $p phase_rails]
    foreach r [dict get $p row_info] {
        set nets [lmap n [dict get $r nets] {
            lassign [dict get $rails $n] lo hi
            format "%s (%.3f-%.3f)" $n $lo $hi
        }]
        append md "| [dict get $r row] | [dict get $r orient] | [dict get $r y] | [dict get $r level] |\
            [dict get $r cells] ([dict get $r halves]) | [dict get $r taps] | [dict get $r sites_filled] / [dict get $p row_sites] | [join $nets {, }] |\n"
    }
    set rc [dict get $R rowcheck]
    append md "\nRow-per-level check of the placed and the routed DEF:\
        [expr {[llength $rc] ? "[llength $rc] problems: [join $rc {; }]" : "every logic cell in the row of its level"}].\n"
    return $md
}

proc ox_md_layout {R} {
    set p [dict get $R pnr]
    set m [dict get $p masters]
    set md "\n## Layout\n\n| figure | value |\n|---|---|\n"
    append md "| cells placed | [dict get $p cells]: [join [lmap {k v} $m {string cat "$v $k"}] {, }] |\n"
    append md "| well taps (tapcell) / taps as fill | [dict get $p welltaps] / [dict get $p fill_taps] |\n"
    append md "| site, rows | [dict get $p site], [dict get $p rows] rows of [dict get $p row_sites] sites |\n"
    append md "| die | [dict get $p die] um, [dict get $p die_area] um2 |\n"
    append md "| core area | [dict get $p core_area] um2 |\n"
    append md "| logic cell area, utilization | [dict get $p logic_area] um2, [dict get $p logic_utilization] % |\n"
    append md "| cell area with the taps | [dict get $p cell_area] um2 |\n"
    append md "| signal wirelength (detailed route) | [dict get $p wirelength_um] um |\n"
    append md "| picture | [rel [dict get $R png]] (KLayout, the kit's sky130A.lyp) |\n"
    return $md
}

proc ox_md_checks {R} {
    set p [dict get $R pnr]
    set md "\n## Sign-off\n\n| check | result |\n|---|---|\n"
    append md "| detailed-route violations | [dict get $p drt_violations] |\n"
    set ok {}; set bad {}
    dict for {n r} [dict get $R pg] { if {[dict get $r ok]} { lappend ok $n } else { lappend bad "$n ([dict get $r detail])" } }
    append md "| check_power_grid, [dict size [dict get $R pg]] nets | [llength $ok] connected ([join $ok { }])[expr {[llength $bad] ? "; NOT connected: [join $bad {, }]" : ""}] |\n"
    set mdrc [dict get $R mdrc]
    set mr [expr {[dict get $mdrc count] ? " ([join [dict get $mdrc rules] {; }])" : ""}]
    append md "| Magic [dict get $mdrc style] errors | [dict get $mdrc count]$mr |\n"
    set kdrc [dict get $R kdrc]
    set kr [expr {[dict get $kdrc count] ? " ([join [lmap {k v} [dict get $kdrc rules] {string cat "$v $k"}] {; }])" : ""}]
    append md "| KLayout sky130A_mr.drc errors (feol beol offgrid floating_met) | [dict get $kdrc count]$kr |\n"
    set l [dict get $R lvs]
    append md "| LVS (netgen) against the mapped netlist with the cells' xschem netlists | [dict get $l result] ([dict get $l devices] devices)[expr {[dict get $l ports_ok] ? "" : "; [dict get $l why]"}] |\n"
    append md "| block ports | [join [ox_blk_lvs_ports $::out] { }] |\n"
    return $md
}

proc ox_md_timing {R} {
    set rows1 ""
    set rows2 ""
    foreach c $::ox_corner_order {
        set r [dict get $R sta $c]
        set x [dict get $R rcx [dict get $r rc]]
        append rows1 "| $c | [file tail [dict get $r lib]] | [dict get $r rc] ([file tail [dict get $x rules]]) |\
            [dict get $x nets] | [format %.2f [expr {[dict get $x total_pf] * 1000}]] |\
            [ns [dict get $r setup_slack]] | [ns [dict get $r hold_slack]] | [dict get $r setup_path] |\n"
        set lims {}
        foreach {k unit} {slew ns cap pF} {
            lappend lims [format "%.4f / %.4g %s (%s)" [dict get $r ${k}_value] [dict get $r ${k}_limit] $unit [dict get $r ${k}_pin]]
        }
        lappend lims [format "%g / %g (%s)" [dict get $r fanout_value] [dict get $r fanout_limit] [dict get $r fanout_pin]]
        set viol [llength [lsearch -all [ox_blk_sta_problems $r] "*violated*"]]
        append rows2 "| $c | [join $lims { | }] | $viol |\n"
    }
    set md "\n## Timing per corner\n\n"
    append md "OpenRCX (`extract_parasitics` in OpenROAD, the kit's rules.openrcx.sky130A.<rc>.calibre) on the routed\n"
    append md "block, one SPEF per rc corner; OpenSTA with the corner's Liberty (build/views, clocks held at full\n"
    append md "rails), the routed netlist, its SPEF and block/oxrail.sdc (virtual clock clk, derates early/late,\n"
    append md "design limits). Gate: every slack >= 0 and no limit violated.\n\n"
    append md "| corner | Liberty | rc corner (rules) | nets | net C total (fF) | setup slack (ns) | hold slack (ns) | path |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    append md $rows1
    append md "\nWorst pin of each design-rule check (measured / limit, with the pin):\n\n"
    append md "| corner | max_transition | max_capacitance | max_fanout | limits violated |\n|---|---|---|---|---|\n"
    append md $rows2
    return $md
}

# The state of a cell arc for the report: its `when` in code, "-" for a timing group without one;
# several when their arcs tie (OpenSTA keeps one of them).
proc md_states {states} {
    join [lmap w $states { expr {$w eq "-" ? "-" : "`$w`"} }] " or "
}

# The arcs a cell's path transition could take, with their delays before derate.
proc md_candidates {cands} {
    join [lmap c $cands { lassign $c w d; string cat [md_states [list $w]] " " [ns $d] }] ", "
}

# The arcs of ARCS (one corner's setup_arcs) with another state whose arc lies within
# ox_blk(arc_delay_tol) of the named one's: there the path's delay does not tell the states apart,
# and the state named is the one OpenSTA's maximum keeps. One line each, empty when none.
proc md_near_ties {arcs} {
    set out {}
    foreach a $arcs {
        set named [lindex [dict get $a states] 0]
        set dn [lindex [lsearch -inline -exact -index 0 [dict get $a candidates] $named] 1]
        foreach c [dict get $a candidates] {
            lassign $c w d
            if {$w in [dict get $a states] || abs($d - $dn) > $::ox_blk(arc_delay_tol)} continue
            lappend out [format "%s %s %s: %s's arc is %.1e ns from %s's" [dict get $a inst] [dict get $a from] \
                [dict get $a from_rf] [md_states [list $w]] [expr {abs($d - $dn)}] [md_states [list $named]]]
        }
    }
    return $out
}

proc ox_md_paths {R} {
    set md "\n### Worst setup path of each corner\n\n"
    append md "The worst max path of each corner (OpenSTA `find_timing_paths`, the path of the setup slack above) and\n"
    append md "the timing arc it takes at each cell. Each input pin that switches Y in several states of the other\n"
    append md "inputs has one Liberty timing group per state, with its `when` and `sdf_cond`; OpenSTA times every\n"
    append md "state. It does not name the arc a path takes, so block/sta_arcs.tcl takes it as OpenSTA's search\n"
    append md "does: of the arcs from the path's input pin and transition to its output pin and transition, the one of\n"
    append md "the largest delay. State: that arc's `when` (- for a timing group without `when`). Cell delay: the\n"
    append md "path's, the arc's delay times the SDC's late derate; the last column lists every arc of that\n"
    append md "transition with its delay before the derate. Gate: every state is a timing group of the corner's\n"
    append md "Liberty for that cell and pin, of a timing_sense that allows the path's transitions, and each cell\n"
    append md "delay is the derate times the named arc's delay within $::ox_blk(arc_delay_tol) ns.\n"
    foreach c $::ox_corner_order {
        set r [dict get $R sta $c]
        set w [dict get $r setup_worst]
        if {$w eq ""} { append md "\n$c: no worst path (see the problems below).\n"; continue }
        append md "\n$c: [dict get $w start] -> [dict get $w end], arrival [ns [dict get $w arrival]] ns,\
            slack [ns [dict get $w slack]] ns.\n\n"
        append md "| instance | cell | arc | state (`when`) | timing_sense | cell delay (ns) | arrival (ns) | arcs of this transition (delay before derate, ns) |\n"
        append md "|---|---|---|---|---|---|---|---|\n"
        foreach a [dict get $r setup_arcs] {
            append md "| [dict get $a inst] | [dict get $a cell] | [dict get $a from] [dict get $a from_rf] -> [dict get $a to] [dict get $a to_rf] |\
                [md_states [dict get $a states]] | [dict get $a sense] | [ns [dict get $a delay]] | [ns [dict get $a arrival]] |\
                [md_candidates [dict get $a candidates]] |\n"
        }
        set near [md_near_ties [dict get $r setup_arcs]]
        if {[llength $near]} {
            append md "\nStates apart by less than $::ox_blk(arc_delay_tol) ns, which the path's delay does not tell apart\
                (the one named is the larger): [join $near {; }].\n"
        }
    }
    return $md
}

proc ox_md_bennett {R} { return "\n[ox_bn_markdown [dict get $R bennett]]" }

proc ox_md_gates {R} {
    set bad [dict filter [ox_blk_gates $R] value ?*]
    if {![dict size $bad]} { return "" }
    set md "\n## Not met\n\n"
    dict for {k v} $bad { append md "- $k: $v\n" }
    return $md
}

set md_sections {ox_md_head ox_md_netlist ox_md_levels ox_md_rows ox_md_layout ox_md_checks ox_md_timing ox_md_paths ox_md_bennett ox_md_gates}
set md ""
foreach sec $md_sections { append md [$sec $R] }
set gates [ox_blk_gates $R]
set ok [expr {![dict size [dict filter $gates value ?*]]}]

puts ""
puts $md
puts "run time $total s ([join [lmap {k v} $times {string cat "$k $v s"}] {, }])"
puts [ox_bn_run_times [dict get $R bennett]]
if {$report ne ""} {
    file mkdir [file dirname $report]
    ox_write $report $md
    puts "wrote [rel [file normalize $report]]"
}
exit [expr {$ok ? 0 : 2}]
