# oxrail block flow: the steps, shared by block/run_block.tcl and tests/stage_block.tcl.
# Sourced from tclsh after scripts/oxrail.tcl. Each ox_blk_* step works in folder OUT,
# errors naming the file or log on a tool failure, and returns what it measured.
#   ox_blk_synth OUT          yosys (block/synth.tcl) maps block/<top>.v onto the tt Liberty (ABC onto
#                             ox_blk(abc_cells) only; the mux and cinv are the RTL's own instances) ->
#                             <top>.mapped.v (instances u<k> in level order) and <top>.levels
#   ox_blk_netlist F          a flat cell-instance netlist F parsed: module, ports, wires, insts
#   ox_blk_cell_info ?MODELS? per cell: signal pins, power clock pairs, depth, select pins
#   ox_blk_levels F ?MODELS?  dict instance -> logic level (see the rules there; input ports are
#                             level 0); ox_blk_write_levels / ox_blk_read_levels
#   ox_blk_sim MAPPED DIR     iverilog: the mapped netlist and the RTL, with the cells' models, against
#                             the behavioural model block/<top>_model.v, every input vector -> {vectors N mismatches {...}}
#   ox_blk_pnr   OUT          OpenROAD (block/pnr.tcl), one row per level -> <top>.{placed.def,def,odb,v},
#                             drt.rpt, pnr.summary
#   ox_blk_row_check DEF LEVELS  problems: cells of level k not in row k, a two-row cell not on rows
#                             k-1 (R0) and k (empty when all are)
#   ox_blk_power_grid OUT ?CUT?  check_power_grid -net N of VDD VSS and every PC_k NC_k -> net -> ok
#   ox_blk_rcx   OUT          OpenRCX on the routed ODB -> <top>.<rc>.spef a rc corner of
#                             tech/signoff.tcl, and <top>.sta.v (netlist without supply ports)
#   ox_blk_drt_problem OUT    "" when the router's log and drt.rpt agree on 0 violations, else why not
#   ox_blk_spef OUT RC        the SPEF of rc corner RC checked against the routed netlist; nets, total C
#   ox_blk_sta OUT CORNER ?SDC? ?DIR? ?LIB?  OpenSTA: corner's Liberty + routed netlist + SPEF + SDC -> slacks,
#                             limits, the worst setup path with the timing arc and its state at each
#                             cell (block/sta_arcs.tcl, run inside sta)
#   ox_blk_sta_problems RES   why the timing of one ox_blk_sta result fails (empty when it passes)
#   ox_blk_lib_arcs FLAT      a parsed Liberty's timing groups: cell, pin, related pin -> {when sense}
#   ox_blk_path_state_problems ARCS LIBARCS  why the worst path's states are not the Liberty's
#   ox_blk_path_delay_problems ARCS DERATE   why the worst path's cell delays are not its named arcs'
#   ox_blk_merge OUT          Magic: DEF + cells' .mag -> <top>.gds
#   ox_blk_magic_drc OUT      Magic DRC in the sign-off style of the GDS -> magic_drc.rpt; count
#   ox_blk_klayout_drc OUT    kit KLayout deck on the GDS -> klayout_drc.lyrdb; count and rules
#   ox_blk_lvs OUT ?GDS? ?DIR?  Magic extraction vs the mapped netlist + levels + xschem cells, in netgen
#   ox_blk_paint_gds ...      a copy of a GDS with one rectangle painted (damaged-block cases)
#   ox_blk_png OUT            KLayout picture of the merged GDS -> <top>.png

# the Bennett block, from RTL (block/<top>.v) and its behavioural model (block/<top>_model.v)
set ox_blk(top) oxrail_addsub2
# the cells ABC may map the RTL's logic onto; any other cell in the block is an instance of the RTL
set ox_blk(abc_cells) {oxrail__inv_1 oxrail__nand2_1 oxrail__nor2_1}
# OpenROAD's and OpenSTA's thread count, fixed for every run of the flow (placement, routing,
# OpenRCX, check_power_grid, timing): results that may depend on threads must not depend on the
# machine's cores
set ox_blk(threads) 1
# How far (ns) a cell delay on the worst path may lie from the derate times the delay of the arc named
# for it (ox_blk_path_delay_problems): the sta log gives both to 1e-9 ns, and OpenSTA keeps delays and
# arrivals in single precision (a step of about 2e-7 ns on a 2 ns arrival), well inside it
set ox_blk(arc_delay_tol) 1e-6

source [file join $::ox_root scripts sim.tcl]
source [file join $::ox_root scripts checks.tcl]
# the Liberty reader (ox_lib_parse), for the states of the worst path's arcs
source [file join $::ox_root char libcheck.tcl]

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

# ---- synthesis, the mapped netlist and its logic levels ----------------------------------
# The block's RTL, its behavioural model, and the files the flow writes in OUT (build/block):
#   <top>.yosys.v    yosys's netlist (block/synth.tcl)
#   <top>.mapped.v   the same netlist, instances u1.. in level order, internal nets n<k>
#                    named by their driver u<k>: what place and route, LVS and simulation use
#   <top>.levels     Tcl dict instance -> logic level (ox_blk_levels of the mapped netlist)
proc ox_blk_rtl {} { file join $::ox_root block $::ox_blk(top).v }
proc ox_blk_model {} { file join $::ox_root block $::ox_blk(top)_model.v }
proc ox_blk_models {} { file join $::ox_root build views oxrail.v }
proc ox_blk_mapped {out} { file join $out $::ox_blk(top).mapped.v }
proc ox_blk_levels_file {out} { file join $out $::ox_blk(top).levels }

# The cell models file F (char/write_verilog.tcl's format) parsed: dict cell -> dict pin -> dir,
# input, output and (the power ports under USE_POWER_PINS) inout.
proc ox_blk_model_ports {f} {
    set t [ox_read [ox_blk_need $f "cell Verilog models (tclsh char/write_verilog.tcl build/views)"]]
    set d [dict create]
    foreach chunk [split [string map {endmodule \x01} $t] \x01] {
        if {![regexp {(?:^|\n)module\s+(\w+)\s*\((.*)$} $chunk - cell body]} continue
        set pins [dict create]
        foreach {- dir p} [regexp -all -inline -line {^\s*(input|output|inout)\s+(\w+)\s*;} $body] {
            dict set pins $p $dir
        }
        dict set d $cell $pins
    }
    if {![dict size $d]} { error "$f: no cell modules" }
    return $d
}

# Pin directions of every cell model in the Verilog models file F: dict cell -> dict pin ->
# input|output (supply inouts left out).
proc ox_blk_cell_dirs {{f ""}} {
    if {$f eq ""} { set f [ox_blk_models] }
    dict map {cell pins} [ox_blk_model_ports $f] {
        dict filter $pins script {p d} {expr {$d in {input output}}}
    }
}

# A cell's function.txt, the two lines the block needs, parsed here (each consumer reads the file
# itself): "depth N" (the cell's logic depth; default "") and "complement P Q" (P is driven as the
# complement of Q: a dual-rail select). The first non-comment line is the function of Y.
# Returns {depth D selects {P Q ...}}.
proc ox_blk_function {f} {
    set depth ""
    set sel {}
    set seen 0
    set n 0
    foreach line [split [ox_read [ox_blk_need $f "function file"]] \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {!$seen} { set seen 1; continue }
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            depth {
                if {[llength $w] != 2 || ![regexp {^[0-9]+$} [lindex $w 1]] || $depth ne ""} {
                    error "$f line $n: '$l' is not one 'depth N' (N a whole number)"
                }
                set depth [scan [lindex $w 1] %d]
            }
            complement {
                if {[llength $w] != 3} { error "$f line $n: '$l' is not 'complement P Q'" }
                lappend sel {*}[lrange $w 1 2]
            }
            default { error "$f line $n: '$l' is neither 'depth N' nor 'complement P Q'" }
        }
    }
    if {!$seen} { error "$f: no function line" }
    return [dict create depth $depth selects $sel]
}

# What the block needs of every logic cell (a model with an output) of the models file MODELS:
# dict cell -> {pins {pin input|output ...} pairs {{PC NC}} or {{PC1 NC1} {PC2 NC2}} depth D
# selects {P Q ...}}: the pins and the power clock pairs (ox_cell_phases, in level order) from the
# model, depth and selects from the cell's function.txt (ox_cells' folder), depth by default the
# number of pairs. Errors naming the file on a logic cell without function.txt, a select that is not
# an input, and a depth that is neither 0 (a single pair) nor the number of pairs.
proc ox_blk_cell_info {{models ""}} {
    if {$models eq ""} { set models [ox_blk_models] }
    set folders [ox_cells]
    set info [dict create]
    dict for {cell ports} [ox_blk_model_ports $models] {
        set sig [dict filter $ports script {p d} {expr {$d in {input output}}}]
        if {"output" ni [dict values $sig]} continue
        if {[catch {ox_cell_phases [dict keys $ports]} pairs]} { error "$models: model $cell $pairs" }
        if {![dict exists $folders $cell]} { error "$models: model $cell is no cell of labs/ or cells/" }
        set f [file join [dict get $folders $cell] function.txt]
        set fn [ox_blk_function $f]
        set depth [dict get $fn depth]
        if {$depth eq ""} { set depth [llength $pairs] }
        if {!($depth == [llength $pairs] || ($depth == 0 && [llength $pairs] == 1))} {
            error "$f: depth $depth, but $cell has [llength $pairs] power clock pairs"
        }
        foreach p [dict get $fn selects] {
            if {![dict exists $sig $p] || [dict get $sig $p] ne "input"} { error "$f: complement pin $p is no input of $cell" }
        }
        dict set info $cell [dict create pins $sig pairs $pairs depth $depth selects [dict get $fn selects]]
    }
    return $info
}

# Rows: row 1 (level 1) at the bottom, R0; then MX, R0, ... alternating (block/pnr.tcl makes them so).
proc ox_blk_row_orient {k} { expr {$k % 2 ? "R0" : "MX"} }

# The rows of an instance of a cell of INFO (ox_blk_cell_info) at level L: its pairs in level order
# sit in rows L-n+1 .. L (n pairs; one row a pair). Returns the list of rows.
proc ox_blk_cell_rows {info cell level} {
    set n [llength [dict get $info $cell pairs]]
    set rows {}
    for {set k [expr {$level - $n + 1}]} {$k <= $level} {incr k} { lappend rows $k }
    return $rows
}

# The phase nets of an instance of CELL at LEVEL: dict clock pin -> PC_k / NC_k of the row of its pair.
proc ox_blk_phase_map {info cell level} {
    set m [dict create]
    foreach pair [dict get $info $cell pairs] k [ox_blk_cell_rows $info $cell $level] {
        lassign $pair pc nc
        dict set m $pc PC_$k
        dict set m $nc NC_$k
    }
    return $m
}

# A flat gate-level netlist F of plain cell instances (yosys write_verilog -noexpr, or the
# mapped netlist): dict module M, ports {name dir ...} in port order, wires {...},
# insts {name {master M conns {pin net ...}} ...} in file order. Errors naming F and the
# statement on anything else: an assign, a constant, a bus, an escaped name.
proc ox_blk_netlist {f} {
    set t [ox_read [ox_blk_need $f "gate-level netlist"]]
    regsub -all {/\*.*?\*/} $t "" t
    regsub -all -line {//.*$} $t "" t
    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $t - mod plist body]} {
        error "$f: not one module ... endmodule"
    }
    set order [lmap p [split $plist ,] {string trim $p}]
    set dirs [dict create]
    set wires {}
    set insts [dict create]
    foreach st [split $body ";"] {
        set st [string trim [regsub -all {\s+} $st " "]]
        if {$st eq ""} continue
        if {[regexp {'|\\|\[} $st]} { error "$f: '$st': constants, buses and escaped names are not allowed" }
        if {[regexp {^(input|output|inout) (\w+(?:\s*,\s*\w+)*)$} $st - dir names]} {
            foreach n [split $names ,] { dict set dirs [string trim $n] $dir }
        } elseif {[regexp {^wire (\w+(?:\s*,\s*\w+)*)$} $st - names]} {
            foreach n [split $names ,] { lappend wires [string trim $n] }
        } elseif {[regexp {^(\w+) (\w+) ?\((.*)\)$} $st - master name conns]} {
            if {$master in {assign module}} { error "$f: '$st': only cell instances are allowed" }
            if {[dict exists $insts $name]} { error "$f: instance $name twice" }
            set c [dict create]
            foreach part [split $conns ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $part - p n]} {
                    error "$f: instance $name: connection '[string trim $part]' is not .PIN(net)"
                }
                dict set c $p $n
            }
            dict set insts $name [dict create master $master conns $c]
        } else {
            error "$f: '$st': only input/output/wire declarations and cell instances are allowed"
        }
    }
    set ports {}
    foreach p $order {
        if {![dict exists $dirs $p]} { error "$f: port $p has no direction" }
        lappend ports $p [dict get $dirs $p]
    }
    if {![dict size $insts]} { error "$f: no instances" }
    return [dict create module $mod ports $ports wires [lsort -unique $wires] insts $insts]
}

# Logic levels of the netlist F: dict instance -> level (the level of its output, the row it
# drives from). The block's input ports are level 0; a driver's level is that of its instance.
# Cells from the models MODELS (default build/views/oxrail.v) and their function.txt (ox_blk_cell_info):
#   a cell of one power clock pair: level 1 + the highest level among the drivers of its inputs;
#   a cell of n > 1 pairs (the two-level conditional inverter): its first pair in row k = 1 + the highest
#     input level, pushed up to the next R0 row when row k is MX (the cell spans an R0 row and the MX
#     row above it: a mirrored placement would swap its phases); its level k + n - 1;
#   a level-0 cell (depth 0, the TG multiplexer: no device on its clocks): the highest level among its
#     data inputs (the row of its data); each select (the pins of its complement lines) must come from a
#     level strictly below every data input's, so that the select has settled before the data ramps
#     and stays until they are back.
# Errors naming F on an unknown cell or pin, a pin left open, a net with no driver or two, a select
# not earlier than the data, and a combinational loop.
proc ox_blk_levels {f {models ""}} {
    set nl [ox_blk_netlist $f]
    set info [ox_blk_cell_info $models]
    set driver [dict create]
    foreach {p dir} [dict get $nl ports] {
        if {$dir eq "input"} { dict set driver $p "" }
    }
    dict for {name i} [dict get $nl insts] {
        set m [dict get $i master]
        if {![dict exists $info $m]} { error "$f: instance $name of $m, a cell without a model" }
        set c [dict get $i conns]
        dict for {p dir} [dict get $info $m pins] {
            if {![dict exists $c $p]} { error "$f: instance $name ($m) leaves pin $p open" }
            if {$dir ne "output"} continue
            set n [dict get $c $p]
            if {[dict exists $driver $n]} {
                set o [dict get $driver $n]
                error "$f: net $n is driven by $name and by [expr {$o eq "" ? "input port $n" : $o}]"
            }
            dict set driver $n $name
        }
        foreach p [dict keys $c] {
            if {![dict exists $info $m pins $p]} { error "$f: instance $name: $m has no pin $p" }
        }
    }
    set level [dict create]
    set todo [dict keys [dict get $nl insts]]
    while {[llength $todo]} {
        set left {}
        foreach name $todo {
            set i [dict get $nl insts $name]
            set m [dict get $i master]
            set ci [dict get $info $m]
            # each input pin's level and what drives it
            set at [dict create]
            set ready 1
            dict for {p dir} [dict get $ci pins] {
                if {$dir ne "input"} continue
                set n [dict get $i conns $p]
                if {![dict exists $driver $n]} { error "$f: net $n (pin $p of $name) has no driver" }
                set d [dict get $driver $n]
                if {$d eq ""} { dict set at $p [list 0 "input $n"]; continue }
                if {![dict exists $level $d]} { set ready 0; break }
                dict set at $p [list [dict get $level $d] $d]
            }
            if {!$ready} { lappend left $name; continue }
            if {[dict get $ci depth] == 0} {
                set sel [dict filter $at script {p v} {expr {$p in [dict get $ci selects]}}]
                set data [dict filter $at script {p v} {expr {$p ni [dict get $ci selects]}}]
                if {![dict size $data]} { error "$f: instance $name ($m, level 0) has no data input" }
                set dl [dict map {p v} $data {lindex $v 0}]
                lassign [lsort -integer -index 1 -stride 2 $dl] pmin lmin
                set lv [tcl::mathfunc::max {*}[dict values $dl]]
                dict for {p v} $sel {
                    lassign $v sl sd
                    if {$sl >= $lmin} {
                        error "$f: instance $name ($m, a level-0 cell in the row of its data): select $p comes from\
                            level $sl ($sd), not strictly below its data $pmin from level $lmin ([lindex [dict get $data $pmin] 1])"
                    }
                }
                if {$lv < 1} { error "$f: instance $name ($m, a level-0 cell) has its data from the inputs only: it would sit in no row" }
                dict set level $name $lv
            } else {
                set k [expr {1 + [tcl::mathfunc::max 0 {*}[lmap {p v} $at {lindex $v 0}]]}]
                set np [llength [dict get $ci pairs]]
                if {$np > 1} {
                    while {[ox_blk_row_orient $k] ne "R0"} { incr k }
                }
                dict set level $name [expr {$k + $np - 1}]
            }
        }
        if {[llength $left] == [llength $todo]} { error "$f: combinational loop through [join [lsort $left] {, }]" }
        set todo $left
    }
    foreach {p dir} [dict get $nl ports] {
        if {$dir eq "output" && ![dict exists $driver $p]} { error "$f: output port $p has no driver" }
    }
    return $level
}

# Levels dict LEVELS as a file (one "instance level" line each, in level order: a Tcl dict).
proc ox_blk_write_levels {f levels} {
    set t "# $::ox_blk(top): logic level of each instance (block/block_lib.tcl ox_blk_levels)\n"
    foreach {i l} [lsort -stride 2 -index 1 -integer $levels] { append t "$i $l\n" }
    ox_write $f $t
}
proc ox_blk_read_levels {f} {
    set t [ox_read [ox_blk_need $f "levels file"]]
    regsub -all -line {^\s*#.*$} $t "" t
    if {[catch {dict size $t}] || ![dict size $t]} { error "$f: not a Tcl dict of instance -> level" }
    dict for {i l} $t {
        if {![string is integer -strict $l] || $l < 1} { error "$f: instance $i has level '$l'" }
    }
    return [dict create {*}$t]
}
# Cells per level of LEVELS: dict level -> list of instances, levels ascending.
proc ox_blk_level_cells {levels} {
    set by [dict create]
    foreach {i l} [lsort -stride 2 -index 1 -integer $levels] { dict lappend by $l $i }
    return $by
}

# Synthesis: yosys runs block/synth.tcl on the RTL (default block/<top>.v) with the tt Liberty (build/views),
# ABC onto the cells ABC_CELLS (default ox_blk(abc_cells); a gate case passes more) only, into
# OUT/<top>.yosys.v; the netlist is then renamed (instances u1.. by level, then yosys order;
# the net a cell drives n<k> after its driver u<k>; ports keep their names) into
# OUT/<top>.mapped.v, and its levels written to OUT/<top>.levels. An instance of a cell not in
# ox_blk(abc_cells) that is not one of the RTL's own (by name) is an error. Returns
# {mapped F levels F cells {master n ...} depth D log F}.
proc ox_blk_synth {out {rtl ""} {abc_cells ""}} {
    if {$rtl eq ""} { set rtl [ox_blk_rtl] }
    if {$abc_cells eq ""} { set abc_cells $::ox_blk(abc_cells) }
    set out [file normalize $out]
    file mkdir $out
    set top $::ox_blk(top)
    set ys [file join $out $top.yosys.v]
    set mapped [ox_blk_mapped $out]
    set lvf [ox_blk_levels_file $out]
    file delete $ys $mapped $lvf
    set log [file join $out synth.log]
    set lib [ox_blk_need [ox_blk_corner_lib [lindex $::ox_corner_order 0]] "Liberty"]
    foreach {k v} [list OX_LIB $lib OX_RTL [file normalize $rtl] OX_TOP $top OX_OUT $ys OX_ABC_CELLS $abc_cells] {
        set ::env($k) $v
    }
    set rc [catch {ox_run $out $log yosys -q -l [file join $out yosys.log] -c [file join $::ox_root block synth.tcl]} err]
    if {$rc} {
        set why [lsearch -inline -regexp [split [ox_read $log] \n] {synth.tcl:|ERROR}]
        error "yosys: [expr {$why ne "" ? $why : $err}] (see $log)"
    }
    ox_blk_need $ys "yosys netlist (see $log)"
    set nl [ox_blk_netlist $ys]
    # a cell ABC may not use is there only as the RTL's own instance (the same names, as many)
    set own [dict create]
    foreach {- m n} [regexp -all -inline {\m(oxrail__\w+)\s+(\w+)\s*\(} [regsub -all -line {//.*$} [ox_read $rtl] ""]] {
        dict lappend own $m $n
    }
    set got [dict create]
    dict for {n i} [dict get $nl insts] { dict lappend got [dict get $i master] $n }
    dict for {m ns} $got {
        if {$m in $::ox_blk(abc_cells)} continue
        set want [expr {[dict exists $own $m] ? [lsort [dict get $own $m]] : {}}]
        if {[lsort $ns] ne $want} {
            error "$ys: yosys placed $m as {[lsort $ns]}; the RTL $rtl instantiates {$want}: ABC may map onto\
                [join $::ox_blk(abc_cells) {, }] only"
        }
    }
    set lv [ox_blk_levels $ys]
    set names [dict keys [dict get $nl insts]]
    set pos [dict create]
    set k 0
    foreach n $names { dict set pos $n [incr k] }
    set sorted [lsort -command [list apply {{lv pos a b} {
        set d [expr {[dict get $lv $a] - [dict get $lv $b]}]
        if {$d} { return $d }
        expr {[dict get $pos $a] - [dict get $pos $b]}
    }} $lv $pos] $names]
    set cells [ox_blk_cell_dirs]
    set inst_map [dict create]
    set net_map [dict create]
    foreach {p dir} [dict get $nl ports] { dict set net_map $p $p }
    set k 0
    foreach n $sorted {
        incr k
        dict set inst_map $n u$k
        set i [dict get $nl insts $n]
        dict for {p net} [dict get $i conns] {
            if {[dict get $cells [dict get $i master] $p] eq "output" && ![dict exists $net_map $net]} {
                dict set net_map $net n$k
            }
        }
    }
    set v "// $top mapped onto the oxrail cells: yosys with block/synth.tcl ([file tail $lib]),\n"
    append v "// renamed by block/block_lib.tcl (ox_blk_synth): instances u1.. in level order, net n<k> driven by u<k>.\n"
    append v "module $top ([join [dict keys [dict get $nl ports]] {, }]);\n"
    foreach {p dir} [dict get $nl ports] { append v "  $dir $p;\n" }
    set wires {}
    foreach n $sorted {
        set i [dict get $nl insts $n]
        dict for {p net} [dict get $i conns] {
            if {![dict exists $net_map $net]} { error "$ys: net $net of $n has no driver" }
            set w [dict get $net_map $net]
            if {$w ni [dict keys [dict get $nl ports]] && $w ni $wires} { lappend wires $w }
        }
    }
    foreach w [lsort -dictionary $wires] { append v "  wire $w;\n" }
    set counts [dict create]
    foreach n $sorted {
        set i [dict get $nl insts $n]
        set m [dict get $i master]
        dict incr counts $m
        set conns {}
        foreach p [lsort [dict keys [dict get $i conns]]] {
            lappend conns ".$p\([dict get $net_map [dict get $i conns $p]]\)"
        }
        append v "  $m [dict get $inst_map $n] ([join $conns {, }]);\n"
    }
    append v "endmodule\n"
    ox_write $mapped $v
    set levels [ox_blk_levels $mapped]
    dict for {n l} $lv {
        if {[dict get $levels [dict get $inst_map $n]] != $l} { error "$mapped: renaming changed the level of $n" }
    }
    ox_blk_write_levels $lvf $levels
    set depth [tcl::mathfunc::max {*}[dict values $levels]]
    return [dict create mapped $mapped levels $lvf cells $counts depth $depth log $log]
}

# Simulation of the mapped netlist MAPPED and of the RTL (default block/<top>.v), both with the cells'
# Verilog models (default build/views/oxrail.v), against the behavioural model MODEL (default
# block/<top>_model.v, module <top>_model) in iverilog, for every input vector. Work in DIR.
# Returns {vectors N mismatches {"a0=.. ...: model .., RTL .., mapped .." ...} log F}.
proc ox_blk_sim {mapped dir {rtl ""} {models ""} {model ""}} {
    set dir [file normalize $dir]
    if {$rtl eq ""} { set rtl [ox_blk_rtl] }
    if {$models eq ""} { set models [ox_blk_models] }
    if {$model eq ""} { set model [ox_blk_model] }
    set top $::ox_blk(top)
    file mkdir $dir
    set nl [ox_blk_netlist $mapped]
    if {[dict get $nl module] ne $top} { error "$mapped: module [dict get $nl module], not $top" }
    set rtext [ox_read [ox_blk_need $rtl "RTL"]]
    if {[regsub "module\\s+$top\\M" $rtext "module ${top}_rtl" rtext] != 1} { error "$rtl: no module $top" }
    ox_write [file join $dir rtl.v] $rtext
    if {![regexp "module\\s+${top}_model\\M" [ox_read [ox_blk_need $model "behavioural model"]]]} {
        error "$model: no module ${top}_model"
    }
    set ins {}; set outs {}
    foreach {p d} [dict get $nl ports] {
        if {$d eq "input"} { lappend ins $p } elseif {$d eq "output"} { lappend outs $p } else { error "$mapped: port $p is $d" }
    }
    set ni [llength $ins]
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg [join $ins {, }];\n"
    foreach w {m r b} { append tb "  wire [join [lmap o $outs {string cat ${w}_$o}] {, }];\n" }
    set pc [join [lmap p $ins {string cat ".$p\($p\)"}] {, }]
    append tb "  $top dut ($pc, [join [lmap o $outs {string cat ".$o\(m_$o\)"}] {, }]);\n"
    append tb "  ${top}_rtl rtl ($pc, [join [lmap o $outs {string cat ".$o\(r_$o\)"}] {, }]);\n"
    append tb "  ${top}_model ref ($pc, [join [lmap o $outs {string cat ".$o\(b_$o\)"}] {, }]);\n"
    append tb "  integer i;\n  initial begin\n    for (i = 0; i < [expr {1 << $ni}]; i = i + 1) begin\n"
    set k 0
    foreach p $ins { append tb "      $p = (i >> $k) & 1;\n"; incr k }
    append tb "      #20;\n"
    set fmt [join [lmap p $ins {string cat "$p=%b"}] " "]
    set ofmt [join [lmap o $outs {string cat "$o=%b"}] " "]
    set bv [join [lmap o $outs {string cat b_$o}] ", "]
    set rv [join [lmap o $outs {string cat r_$o}] ", "]
    set mv [join [lmap o $outs {string cat m_$o}] ", "]
    append tb "      \$display(\"OXVEC %0s $fmt: model $ofmt, RTL $ofmt, mapped $ofmt\",\
        ({$bv} === {$mv} && {$bv} === {$rv}) ? \"ok\" : \"MISMATCH\", [join $ins {, }], $bv, $rv, $mv);\n"
    append tb "    end\n    \$display(\"OXEND\");\n    \$finish;\n  end\nendmodule\n"
    ox_write [file join $dir tb.v] $tb
    set log [file join $dir sim.log]
    ox_run $dir [file join $dir iverilog.log] iverilog -o [file join $dir tb.vvp] [file join $dir tb.v] [file join $dir rtl.v] \
        [file normalize $model] [file normalize $mapped] [file normalize [ox_blk_need $models "cell Verilog models"]]
    ox_run $dir $log vvp -n [file join $dir tb.vvp]
    set t [ox_read $log]
    if {![regexp -line {^OXEND$} $t]} { error "vvp stopped before the last vector (see $log)" }
    set n 0
    set bad {}
    foreach {- ok what} [regexp -all -inline -line {^OXVEC (ok|MISMATCH) (.*)$} $t] {
        incr n
        if {$ok ne "ok"} { lappend bad $what }
    }
    if {$n != (1 << $ni)} { error "$log: $n vectors, want [expr {1 << $ni}]" }
    return [dict create vectors $n mismatches $bad log $log]
}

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
proc ox_blk_pnr {out} {
    file mkdir $out
    set out [file normalize $out]
    ox_blk_need [ox_blk_lef] "cell LEF (tclsh scripts/write_lef.tcl build/views)"
    set mapped [ox_blk_need [ox_blk_mapped $out] "mapped netlist (ox_blk_synth first)"]
    set lvf [ox_blk_need [ox_blk_levels_file $out] "levels file (ox_blk_synth first)"]
    foreach f [list placed.def def odb v sta.v gds] { file delete [ox_blk_file $out .$f] }
    foreach f [glob -nocomplain [file join $out *.spef]] { file delete $f }
    file delete [file join $out drt.rpt] [file join $out pnr.summary]
    set log [file join $out pnr.log]
    set ::env(OX_BLOCK_OUT) $out
    set ::env(OX_LEF) [ox_blk_lef]
    set ::env(OX_NETLIST) $mapped
    set ::env(OX_LEVELS) $lvf
    set ::env(OX_TOP) $::ox_blk(top)
    ox_run $out $log openroad -exit -no_init -threads $::ox_blk(threads) [file join $::ox_root block pnr.tcl]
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

# Parasitics of the routed block: OpenROAD reads OUT/<top>.odb and OpenRCX writes one
# SPEF a rc corner (OUT/<top>.<rc>.spef); the netlist for OpenSTA, without the supply
# ports, goes to OUT/<top>.sta.v (from the ODB: the pnr session would keep VDD VSS PC_k NC_k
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
    ox_run $dir $log openroad -exit -no_init -threads $::ox_blk(threads) $tcl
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

# OpenSTA on the routed block in OUT at CORNER: the Liberty LIB (default build/views/oxrail__<name>.lib;
# a gate case gives a copy), the routed netlist <top>.sta.v, the corner's rc SPEF, and SDC (default
# block/oxrail.sdc). Script and log <corner>_<sdc name>.{tcl,log} go to DIR (default OUT/sta). Returns a dict:
#   corner rc lib spef sdc log
#   problems   Error/Warning lines of sta, unannotated drivers, a missing path or figure
#   setup_slack hold_slack          worst slack (ns), max and min paths
#   setup_path hold_path            "start -> end"
#   setup_worst                     the worst setup path again with its arcs (block/sta_arcs.tcl):
#                                   {kind max start PIN end PIN arrival NS slack NS}
#   setup_arcs                      one dict a cell on it: inst cell from from_rf to to_rf delay
#                                   arrival states sense candidates (ox_blk_sta_worst_arcs)
#   slew_{value,limit,slack,count,pin}  worst max_transition check (value = limit - slack)
#   cap_{...} fanout_{...}          the same for max_capacitance and max_fanout
proc ox_blk_sta {out corner {sdc ""} {dir ""} {lib ""}} {
    set out [file normalize $out]
    if {$sdc eq ""} { set sdc [ox_blk_sdc] }
    if {$dir eq ""} { set dir [file join $out sta] }
    if {$lib eq ""} { set lib [ox_blk_corner_lib $corner] }
    set tag ${corner}_[file rootname [file tail $sdc]]
    set lib [ox_blk_need $lib "Liberty of corner $corner"]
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
    # the worst setup path again, with the timing arc and its state at each cell (block/sta_arcs.tcl)
    append s "source [list [file join $::ox_root block sta_arcs.tcl]]\nox_sta_worst_path_arcs max\n"
    append s {puts "OXPORTS [lsort [lmap p [concat [all_inputs] [all_outputs]] {get_full_name $p}]]"}
    append s "\n"
    append s "puts OXEND\n"
    set tcl [file join $dir $tag.tcl]
    set log [file join $dir $tag.log]
    ox_write $tcl $s
    file delete $log
    catch {exec sta -no_init -exit -threads $::ox_blk(threads) $tcl >& $log < /dev/null}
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
    lassign [ox_blk_sta_worst_arcs $t $r] worst arcs wprobs
    dict set r setup_worst $worst
    dict set r setup_arcs $arcs
    lappend probs {*}$wprobs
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
    # the SDC's all_inputs / all_outputs must take the signal ports only, never a supply or phase net
    if {![regexp -line {^OXPORTS (.*)$} $t - ports]} {
        lappend probs "sta listed no ports (see $log)"
        set ports {}
    }
    dict set r ports $ports
    set sup [lsearch -all -inline -regexp $ports {^(VDD|VSS|PC(_\d+)?|NC(_\d+)?)$}]
    if {[llength $sup]} { lappend probs "all_inputs/all_outputs take supply or phase nets: [join $sup { }]" }
    dict set r problems $probs
    return $r
}

# The worst setup path of sta log text T (block/sta_arcs.tcl's OXWORST, OXARC and OXARCERR lines)
# beside R, the ox_blk_sta result so far (its setup_path and setup_slack from report_checks and
# worst_slack). Returns {WORST ARCS PROBLEMS}: WORST the dict of OXWORST (kind start end arrival
# slack; empty when missing), ARCS one dict a cell on the path in path order (inst cell from from_rf
# to to_rf delay arrival states sense candidates), PROBLEMS: no path, a cell whose arc could not be
# named, a path other than report_checks' or a slack other than worst_slack's (the two searches
# must agree, else the arcs would be those of another path).
proc ox_blk_sta_worst_arcs {t r} {
    set probs {}
    set worst ""
    if {![regexp -line {^OXWORST (.*)$} $t - worst]} {
        lappend probs "sta named no worst setup path with its arcs (see [dict get $r log])"
    }
    set arcs [lmap {- a} [regexp -all -inline -line {^OXARC (.*)$} $t] { set a }]
    foreach {- e} [regexp -all -inline -line {^OXARCERR (.*)$} $t] { lappend probs "worst setup path: $e" }
    if {$worst ne ""} {
        set p "[dict get $worst start] -> [dict get $worst end]"
        if {[dict get $r setup_path] ne "" && $p ne [dict get $r setup_path]} {
            lappend probs "the worst setup path with arcs is $p, report_checks' is [dict get $r setup_path]"
        }
        set sl [dict get $r setup_slack]
        if {$sl ne "" && abs([dict get $worst slack] - $sl) > 1e-5} {
            lappend probs "the worst setup path with arcs has slack [dict get $worst slack] ns, worst_slack $sl ns"
        }
    }
    return [list $worst $arcs $probs]
}

# The timing groups of a parsed Liberty FLAT (char/libcheck.tcl ox_lib_parse): dict
# "CELL PIN RELATED" -> list of {WHEN SENSE} in file order, WHEN "-" for a group without `when`.
proc ox_blk_lib_arcs {flat} {
    set d [dict create]
    foreach g [ox_lib_timing_groups $flat] {
        set when [expr {[dict get $g when] eq "" ? "-" : [dict get $g when]}]
        dict lappend d [list [dict get $g cell] [dict get $g pin] [dict get $g related]] [list $when [dict get $g sense]]
    }
    return $d
}

# Why the states of ARCS (ox_blk_sta's setup_arcs) are not those of the Liberty whose timing groups
# are LIBARCS (ox_blk_lib_arcs): each state must be the `when` of a timing group of that cell, output
# pin and related pin ("-": a group without `when`), and that group's timing_sense must allow the
# path's transitions (positive_unate: the same, negative_unate: opposite). Empty when all hold.
proc ox_blk_path_state_problems {arcs libarcs} {
    set out {}
    foreach a $arcs {
        set what "[dict get $a inst] ([dict get $a cell]) [dict get $a from] [dict get $a from_rf] -> [dict get $a to] [dict get $a to_rf]"
        set k [list [dict get $a cell] [dict get $a to] [dict get $a from]]
        if {![dict exists $libarcs $k]} { lappend out "$what: the Liberty has no timing group of that cell and pin"; continue }
        set groups [dict get $libarcs $k]
        set whens [lmap g $groups { lindex $g 0 }]
        if {![llength [dict get $a states]]} { lappend out "$what: no state named" }
        foreach st [dict get $a states] {
            set i [lsearch -exact $whens $st]
            if {$i < 0} {
                set have [join [lmap w $whens { expr {$w eq "-" ? "one without when" : "when $w"} }] ", "]
                lappend out "$what: [expr {$st eq "-" ? "an arc without when" : "when $st"}] is not a timing group of the Liberty's (it has $have)"
                continue
            }
            set sense [lindex $groups $i 1]
            set same [expr {[dict get $a from_rf] eq [dict get $a to_rf]}]
            if {($sense eq "positive_unate" && !$same) || ($sense eq "negative_unate" && $same)} {
                lappend out "$what: the Liberty's [expr {$st eq "-" ? "arc" : "when $st"}] is $sense"
            }
        }
    }
    return $out
}

# The late derate of SDC file F (its line set_timing_derate -late X), the factor OpenSTA puts on
# every cell and net delay of a max path.
proc ox_blk_sdc_late_derate {f} {
    if {![regexp -line {^\s*set_timing_derate\s+-late\s+(\S+)\s*$} [ox_read $f] - d] || ![string is double -strict $d]} {
        error "$f: no 'set_timing_derate -late X' line"
    }
    return $d
}

# Why the arcs named on the path in ARCS (ox_blk_sta's setup_arcs) are not those whose delay the
# path carries: each cell's delay on the path must be DERATE times the delay of the arc of each state
# named, within ox_blk(arc_delay_tol). A check on the choice block/sta_arcs.tcl makes, from OpenSTA's
# own figures. Empty when every arc holds.
proc ox_blk_path_delay_problems {arcs derate} {
    set tol $::ox_blk(arc_delay_tol)
    set out {}
    foreach a $arcs {
        set what "[dict get $a inst] ([dict get $a cell]) [dict get $a from] [dict get $a from_rf] -> [dict get $a to] [dict get $a to_rf]"
        set delays [dict create]
        foreach c [dict get $a candidates] { dict set delays [lindex $c 0] [lindex $c 1] }
        foreach st [dict get $a states] {
            if {![dict exists $delays $st]} { lappend out "$what: state $st is not among the arcs of this transition"; continue }
            set want [expr {$derate * [dict get $delays $st]}]
            set diff [expr {[dict get $a delay] - $want}]
            if {abs($diff) > $tol} {
                lappend out [format "%s: the path's cell delay %.9f ns is not %g x the arc of state %s (%.9f ns): %+.3g ns apart, more than %g" \
                    $what [dict get $a delay] $derate $st $want $diff $tol]
            }
        }
    }
    return $out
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

# Magic DRC of the merged GDS in the sign-off style (scripts/checks.tcl, ox_magic_drc). Returns {style S
# count N rules {"N RULE (WHY)" ...}}.
proc ox_blk_magic_drc {out} {
    set out [file normalize $out]
    set gds [ox_blk_need [ox_blk_file $out .gds] "merged GDS"]
    set dir [file join $out magic_drc]
    file delete -force $dir
    file mkdir $dir
    set r [ox_magic_drc $dir $gds magic_drc.log [file join $out magic_drc.rpt]]
    set by [dict create]
    foreach f [dict get $r findings] { dict incr by "[lindex $f 0] ([lindex $f 1])" }
    return [list style [dict get $r style] count [dict get $r count] rules [lmap {why k} $by {string cat "$k $why"}]]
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

# The block's ports in LVS: the mapped netlist's signal ports, then PC_1 NC_1 ... PC_n NC_n
# (n = the number of levels), VDD VSS.
proc ox_blk_lvs_ports {out} {
    set nl [ox_blk_netlist [ox_blk_need [ox_blk_mapped $out] "mapped netlist"]]
    set lv [ox_blk_read_levels [ox_blk_levels_file $out]]
    set ports [dict keys [dict get $nl ports]]
    for {set k 1} {$k <= [tcl::mathfunc::max {*}[dict values $lv]]} {incr k} { lappend ports PC_$k NC_$k }
    lappend ports VDD VSS
    return $ports
}

# The LVS reference, independent of place and route: the mapped netlist (OUT/<top>.mapped.v)
# expanded with the cells' xschem netlists (build/sch), each instance's power clock pairs on the
# phase nets of their rows by its level k (OUT/<top>.levels; ox_blk_phase_map: PC NC on PC_k NC_k,
# a two-row cell's PC1 NC1 on PC_k-1 NC_k-1 and PC2 NC2 on PC_k NC_k), VDD/VSS on every cell. The
# taps (no devices) are not in it. OVER (gate cases): dict instance -> {pin net ...} put in instead.
# Writes FILE (default OUT/<top>.sch.spice) and returns it.
proc ox_blk_schematic {out {over ""} {file ""}} {
    set mf [ox_blk_need [ox_blk_mapped $out] "mapped netlist"]
    set nl [ox_blk_netlist $mf]
    set lv [ox_blk_read_levels [ox_blk_levels_file $out]]
    set info [ox_blk_cell_info]
    set top $::ox_blk(top)
    set sp "* $top: [file tail $mf] with its levels, each cell from its xschem netlist (block/block_lib.tcl)\n"
    dict for {name pn} $over { append sp "* gate case: $name [join $pn { }]\n" }
    set pins [dict create]
    foreach c [ox_blk_cells] {
        set f [ox_blk_need [file join $::ox_root build sch $c.spice] "xschem netlist"]
        append sp ".include $f\n"
        dict set pins $c [ox_blk_spice_pins $f $c]
    }
    append sp ".subckt $top [ox_blk_lvs_ports $out]\n"
    dict for {name i} [dict get $nl insts] {
        set m [dict get $i master]
        if {![dict exists $pins $m]} { error "$mf: instance $name of $m, a cell without an xschem netlist" }
        if {![dict exists $lv $name]} { error "[ox_blk_levels_file $out]: no level for $name" }
        set k [dict get $lv $name]
        set map [dict merge [dict get $i conns] [ox_blk_phase_map $info $m $k] [dict create VDD VDD VSS VSS]]
        if {[dict exists $over $name]} {
            dict for {p n} [dict get $over $name] {
                if {![dict exists $map $p]} { error "ox_blk_schematic: $name ($m) has no pin $p" }
                dict set map $p $n
            }
        }
        set nets {}
        foreach p [dict get $pins $m] {
            if {![dict exists $map $p]} { error "$mf: instance $name leaves pin $p of $m unconnected" }
            lappend nets [dict get $map $p]
        }
        append sp "X$name $nets $m\n"
    }
    append sp ".ends\n"
    set f [expr {$file eq "" ? [ox_blk_file $out .sch.spice] : $file}]
    ox_write $f $sp
    return $f
}

# Magic LVS extraction of the merged GDS (default OUT/<top>.gds; flat: the taps have no devices)
# and netgen against ox_blk_schematic (with OVER, the reference of a gate case, in DIR), in folder
# DIR (default OUT). Returns {ok 0|1 result "..."
# ports_ok 0|1 ports {...} devices N layout F schematic F report F}: ok when netgen's final result
# is "Circuits match uniquely." with no property error, and the layout's ports are the block's.
proc ox_blk_lvs {out {gds ""} {dir ""} {over ""}} {
    set out [file normalize $out]
    set top $::ox_blk(top)
    if {$gds eq ""} { set gds [ox_blk_file $out .gds] }
    if {$dir eq ""} { set dir $out }
    set gds [ox_blk_need [file normalize $gds] "merged GDS"]
    set dir [file normalize $dir]
    file mkdir $dir
    set sch [ox_blk_schematic $out $over [expr {[dict size $over] ? [file join $dir $top.sch.spice] : ""}]]
    set xdir [file join $dir extract]
    file delete -force $xdir
    file mkdir $xdir
    # the extracted netlist is named after the GDS's top cell, which must be the block
    set lay [file join $dir $top.lvs.spice]
    file delete $lay
    set g [file join $xdir $top.gds]
    file copy -force $gds $g
    ox_magic $xdir extract.log [file join $::ox_root block magic_extract.tcl] $g $lay
    if {![file exists $lay]} { error "Magic wrote no $lay (see [file join $xdir extract.log])" }
    set rpt [file join $dir lvs.out]
    file delete $rpt
    ox_run $dir [file join $dir netgen.log] netgen -batch lvs "$lay $top" "$sch $top" \
        [file join [ox_kit] libs.tech netgen sky130A_setup.tcl] $rpt
    if {![file exists $rpt]} { error "netgen wrote no $rpt (see [file join $dir netgen.log])" }
    set ports [ox_blk_spice_pins $lay $top]
    set want [ox_blk_lvs_ports $out]
    set ports_ok [expr {[lsort $ports] eq [lsort $want]}]
    set r [ox_read $rpt]
    set res "no result"
    regexp {Final result: ([^\n]*)} $r - res
    # netgen keeps "Circuits match uniquely." as the final result when device properties (W, L)
    # differ past the kit's tolerance, and adds "Property errors were found." below it
    if {[regexp {Property errors were found} $r]} { set res "[string trim $res] Property errors were found." }
    set res [string trim $res]
    set dev 0
    foreach line [split [ox_read $lay] \n] {
        if {[regexp {^\s*X\S*\s.*sky130_fd_pr__} $line]} { incr dev }
    }
    set ok [expr {$res eq "Circuits match uniquely." && $ports_ok}]
    set why ""
    if {!$ports_ok} {
        set missing [lmap p $want {expr {$p in $ports ? [continue] : $p}}]
        set extra [lmap p $ports {expr {$p in $want ? [continue] : $p}}]
        set why "layout ports differ from the block's: missing {$missing}, extra {$extra} (a label lost, or nets shorted?)"
    }
    return [dict create ok $ok result $res ports_ok $ports_ok ports $ports why $why devices $dev \
        layout $lay schematic $sch report $rpt]
}

# ---- placement and power-grid checks ------------------------------------------------
# pnr.summary of the routed block in OUT (a Tcl dict, see block/pnr.tcl).
proc ox_blk_summary {out} {
    string trim [ox_read [ox_blk_need [file join $out pnr.summary] "place-and-route summary"]]
}

# Rows of every macro of LEF file F: dict macro -> its height in single rows (SIZE .. BY h / ox(height)).
proc ox_blk_macro_rows {{f ""}} {
    if {$f eq ""} { set f [ox_blk_lef] }
    set d [dict create]
    set m ""
    foreach line [split [ox_read [ox_blk_need $f "cell LEF"]] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line - m]} continue
        if {$m eq "" || ![regexp {^\s*SIZE\s+[0-9.]+\s+BY\s+([0-9.]+)\s*;} $line - h]} continue
        set r [expr {$h / $::ox(height)}]
        if {abs($r - round($r)) > 1e-6} { error "$f: macro $m is $h um high, not a whole number of $::ox(height) um rows" }
        dict set d $m [expr {int(round($r))}]
        set m ""
    }
    if {![dict size $d]} { error "$f: no MACRO with a SIZE" }
    return $d
}

# A DEF orientation (N FS ...) by its OpenDB name (R0 MX ...).
proc ox_blk_orient {o} {
    set m {N R0 S R180 W R90 E R270 FN MY FS MX FW MXR90 FE MYR90}
    expr {[dict exists $m $o] ? [dict get $m $o] : $o}
}

# Row-per-level check of a placed DEF: every instance of LEVELS (dict instance -> level) sits in
# row k = its level (the rows of the single-height site $ox(site), counted bottom-up), with the
# row's orientation; a cell of n rows (LEF, default the block's) at level k sits in rows k-n+1 .. k,
# placed at the lowest, which must be an R0 row, and R0 (its level-1 half on the lower row's phase
# nets). Returns the problems, one for each instance out of place; empty when every cell is in its row.
proc ox_blk_row_check {def levels {lef ""}} {
    set t [ox_read [ox_blk_need $def "DEF"]]
    set mrows [ox_blk_macro_rows $lef]
    set rows {}
    foreach {- name site x y orient} [regexp -all -inline -line {^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)} $t] {
        if {$site eq $::ox(site)} { lappend rows [list $y [ox_blk_orient $orient] $name] }
    }
    if {![llength $rows]} { error "$def: no ROW of site $::ox(site)" }
    set rows [lsort -integer -index 0 $rows]
    if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $t - comps]} { error "$def: no COMPONENTS" }
    set place [dict create]
    set master [dict create]
    foreach st [split $comps ";"] {
        if {[regexp {^\s*-\s+(\S+)\s+(\S+).*\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $st - n m - x y o]} {
            dict set place $n [list $x $y [ox_blk_orient $o]]
            dict set master $n $m
        } elseif {[regexp {^\s*-\s+(\S+)\s+(\S+)} $st - n m]} {
            dict set place $n {}
            dict set master $n $m
        }
    }
    set probs {}
    dict for {n k} $levels {
        if {![dict exists $place $n]} { lappend probs "$n (level $k) is not in $def"; continue }
        if {[dict get $place $n] eq ""} { lappend probs "$n (level $k) is not placed"; continue }
        set m [dict get $master $n]
        if {![dict exists $mrows $m]} { lappend probs "$n (level $k): $m is not in the LEF"; continue }
        set nr [dict get $mrows $m]
        set k0 [expr {$k - $nr + 1}]
        set what [expr {$nr > 1 ? "$n (level $k, $m over rows $k0-$k)" : "$n (level $k)"}]
        lassign [dict get $place $n] x y o
        set r 0
        set at ""
        foreach row $rows {
            incr r
            if {[lindex $row 0] == $y} { set at $r; break }
        }
        if {$k > [llength $rows] || $k0 < 1} {
            lappend probs "$what: the DEF has rows 1-[llength $rows]"
        } elseif {$at ne $k0} {
            lappend probs "$what is in [expr {$at eq "" ? "no row (y $y)" : "row $at"}], not row $k0"
        } elseif {$nr > 1 && [lindex $rows [expr {$k0 - 1}] 1] ne "R0"} {
            lappend probs "$what starts in row $k0, whose orientation is [lindex $rows [expr {$k0 - 1}] 1], not R0"
        } elseif {$o ne [lindex $rows [expr {$k0 - 1}] 1]} {
            lappend probs "$what is placed $o in row $k0, whose orientation is [lindex $rows [expr {$k0 - 1}] 1]"
        }
    }
    return $probs
}

# The supply and phase nets of the routed block in OUT: VDD VSS PC_1 NC_1 ...
proc ox_blk_supply_nets {out} { concat VDD VSS [dict get [ox_blk_summary $out] phase_nets] }

# OpenROAD check_power_grid -net N on the routed ODB in OUT for every supply and phase net.
# FAULT (optional), made on the ODB in memory first (gate cases):
#   {cut NET GAP}           cut that phase net's met2 rail across, GAP dbu wide, half-way between its
#                           block pin and the core (gap 0: two abutting pieces);
#   {reconnect INST PIN NET} connect instance INST's pin PIN to net NET instead (its shapes stay
#                           where they are: a power clock pin named onto another row's phase).
# Works in DIR (default OUT/power_grid). Returns dict net -> {ok 0|1 detail "..."}.
proc ox_blk_power_grid {out {fault ""} {dir ""}} {
    set out [file normalize $out]
    if {$dir eq ""} { set dir [file join $out power_grid] }
    set odb [ox_blk_need [ox_blk_file $out .odb] "routed ODB"]
    set nets [ox_blk_supply_nets $out]
    file mkdir $dir
    set s "read_db [list $odb]\nset block \[ord::get_db_block\]\n"
    set cut ""
    switch -- [lindex $fault 0] {
        "" {}
        cut { set cut [lrange $fault 1 end] }
        reconnect {
            lassign [lrange $fault 1 end] inst pin net
            append s "set i \[\$block findInst [list $inst]\]\n"
            append s "if {\$i eq \"NULL\"} { puts \"OXERR no instance [list $inst]\" } else {\n"
            append s "  set it \[\$i findITerm [list $pin]\]\n  set n \[\$block findNet [list $net]\]\n"
            append s "  if {\$it eq \"NULL\" || \$n eq \"NULL\"} { puts \"OXERR no pin [list $pin] of [list $inst] or no net [list $net]\" } else {\n"
            append s "    puts \"OXFAULT [list $inst] [list $pin] from \[\[\$it getNet\] getName\] to [list $net]\"\n"
            append s "    \$it disconnect\n    \$it connect \$n\n  }\n}\n"
        }
        default { error "ox_blk_power_grid: fault '$fault' is neither {cut NET GAP} nor {reconnect INST PIN NET}" }
    }
    if {$cut ne ""} {
        lassign $cut cnet gap
        set sm [ox_blk_summary $out]
        if {![dict exists $sm phase_rails $cnet]} { error "no phase rail $cnet in [file join $out pnr.summary]" }
        set xc [expr {([dict get $sm clock_pin_length] + [lindex [dict get $sm core_x] 0]) / 2.0}]
        append s "set net \[\$block findNet $cnet\]\n"
        append s {set sws [$net getSWires]
if {[llength $sws] != 1} { puts "OXERR $cnet has [llength $sws] special wires" }
set boxes [[lindex $sws 0] getWires]
if {[llength $boxes] != 1} { puts "OXERR $cnet has [llength $boxes] rail boxes" }
set b [lindex $boxes 0]
set l [$b getTechLayer]
lassign [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] x1 y1 x2 y2
odb::dbSWire_destroy [lindex $sws 0]
set sw [odb::dbSWire_create $net ROUTED]
}
        append s "set xc \[expr {round($xc * \[\$block getDefUnits\])}\]\n"
        append s "odb::dbSBox_create \$sw \$l \$x1 \$y1 \$xc \$y2 FOLLOWPIN\n"
        append s "odb::dbSBox_create \$sw \$l \[expr {\$xc + $gap}\] \$y1 \$x2 \$y2 FOLLOWPIN\n"
        append s "puts \"OXCUT $cnet at \[expr {\$xc / double(\[\$block getDefUnits\])}\] um, gap $gap dbu\"\n"
    }
    foreach n $nets {
        append s "set rc \[catch {check_power_grid -net $n -error_file [list [file join $dir $n.rpt]]} e\]\n"
        append s "puts \"OXPG $n \$rc \[string map {\\n { }} \$e\]\"\n"
    }
    append s "puts OXEND\n"
    set tcl [file join $dir pg.tcl]
    set log [file join $dir pg.log]
    ox_write $tcl $s
    file delete $log
    catch {exec openroad -exit -no_init -threads $::ox_blk(threads) $tcl >& $log < /dev/null}
    set t [ox_read [ox_blk_need $log "OpenROAD log"]]
    if {![regexp -line {^OXEND$} $t]} { error "OpenROAD stopped before the last check_power_grid (see $log)" }
    if {[regexp -line {^OXERR (.*)$} $t - e]} { error "$odb: $e" }
    set res [dict create]
    foreach n $nets {
        if {![regexp -line "^OXPG $n (\\d+) (.*)\$" $t - rc e]} { error "$log: no check_power_grid result for $n" }
        if {$rc == 0 && $e eq "1"} {
            if {![regexp -line "PSM-0040\\\] All shapes on net $n are connected" $t]} {
                error "$log: check_power_grid passed $n without PSM-0040"
            }
            dict set res $n [dict create ok 1 detail "all shapes connected"]
        } else {
            dict set res $n [dict create ok 0 detail "$e ([file join $dir $n.rpt])"]
        }
    }
    return $res
}

# Magic: a copy of GDS IN with a rectangle of LAYER (Magic name, e.g. metal2) painted at BOX
# {x1 y1 x2 y2} (um) in its top cell, written to OUT (for damaged-block cases). Works in DIR.
proc ox_blk_paint_gds {in outgds layer box dir} {
    file mkdir $dir
    set outgds [file normalize $outgds]
    file delete $outgds
    set log [ox_magic $dir paint.log [file join $::ox_root tests cases block_paint.tcl] \
        [file normalize $in] $outgds $layer {*}$box]
    if {![file exists $outgds]} { error "Magic wrote no $outgds (see $log)" }
    return $outgds
}

# PNG of the merged GDS by KLayout (scripts/layout_png.py), the kit's layer properties when present.
proc ox_blk_png {out} {
    set out [file normalize $out]
    set gds [ox_blk_need [ox_blk_file $out .gds] "merged GDS"]
    set png [ox_blk_file $out .png]
    file delete $png
    set lyp [file join [ox_kit] libs.tech klayout tech sky130A.lyp]
    set colours [expr {[file exists $lyp] ? [list --lyp $lyp] : {}}]
    ox_run $out [file join $out png.log] $::env(PYTHON_EXE) [file join $::ox_root scripts layout_png.py] $gds $png {*}$colours
    ox_blk_need $png "PNG (see [file join $out png.log])"
}
