# oxrail tests/bench/block.tcl: an independent simulation of the Bennett block of reports/block.md, and
# the comparison of every figure of its two Bennett sections with it: per corner and ramp the operations
# judged, the verdict, the worst margin and the residual outputs; per ramp the operation's length, the
# Bennett energy per operation (mean, its PC+NC part, min and max over the vectors), the kit twin's and
# their ratio.
#
# Shares no code with block/bennett.tcl, block/block_lib.tcl or scripts/sim.tcl: its own Magic extraction
# script, expected outputs (an iverilog testbench of its own on the behavioural model), kit mapping (a
# yosys script of its own), structural Verilog reader, deck writers (its own sources and PWL, one power
# integral a source and operation, summed here), output reader, report reader and comparison. From
# tests/bench/simulate.tcl it takes the deck header (the kit's model include, bn_header), the parallel
# ngspice runner (bn_run), the output parser (bn_values, bn_need), the subcircuit pin reader
# (bn_subckt_pins) and bn_num; from the project ox_read, ox_write, ox_run, ox_magicrc, ox_kit and the values
# of tech/signoff.tcl.
#
# Definitions (the report's operation in words, reproduced here):
#  - the block: Magic's flat extraction of the merged GDS with every parasitic capacitance, ports kept;
#    its levels are its PC_k / NC_k port pairs (k = 1 .. L); inputs and outputs the RTL module's ports,
#    vector i the inputs in the module's port order, the first the most significant bit.
#  - one operation of ramp T from S, everything resting at rest_v_fraction * VDD: the inputs ramp to their
#    levels over [S, S+T]; phase k (PC_k to VDD, NC_k to 0) over [S+kT, S+(k+1)T]; all hold T; phase k
#    ramps back over [S+(2L+2-k)T, S+(2L+3-k)T] (level L first), the inputs over [S+(2L+2)T, S+(2L+3)T];
#    rest T: (2L+4) T in all. The outputs are sampled at S+(L+2)T (the hold's end), each output loaded
#    with the report's load.
#  - a deck: the report's chunk of vectors back to back, after its warm-up operations of the vectors
#    before the chunk's first (cyclically); the energy of an operation is the integral, over it from rest
#    to rest, of the power -v*i delivered by every source: each PC_k and NC_k, the VDD bias (VSS is the
#    ground node: no power) and each input. Residual: each output at the deck's end.
#  - judged: 1 at least swing_min_fraction of VDD, 0 at most 1 - that (inclusive), against the outputs
#    of the behavioural model; every operation of every deck, warm-ups too.
#  - the kit twin: the RTL mapped by yosys (abc) onto sky130_fd_sc_hd's tt Liberty, simulated from the
#    kit's SPICE netlists at the tt VDD on full rails (VPWR = VPB = VDD, VGND = VNB = 0): vector 2^n - 1
#    first as a warm-up, then every vector in order, one an operation of the Bennett operation's length,
#    each input edge a linear ramp whose 20-80 % time is the report's edge, at the operation's start; the
#    same load on each output; energy per operation: every source's over the 2^n operations / 2^n. The
#    outputs at each operation's end: 1 above 90 %, 0 below 10 % of VDD.
#  - time step: at most T / bb(steps) in a Bennett deck, the operation / bb(kit_steps) in a kit deck.
#
# Procs:
#   bb_plan MD FILE                      -> what the report asks to be simulated (errors name FILE)
#   bb_extract GDS TOP DIR               -> flat C netlist of the GDS (Magic)
#   bb_design RTL                        -> dict top inputs outputs (the RTL module's ports in order)
#   bb_expect MODEL TOP INPUTS OUTPUTS DIR -> per vector a dict output -> 0/1 (iverilog)
#   bb_kit_map RTL TOP CELLS DIR         -> the kit-mapped netlist (yosys), its instances and cell counts
#   bb_deck_bennett BLK CORNER SEQ T NAME, bb_deck_kit KIT NV PER NAME -> decks for bn_run
#   bb_simulate PLAN INPUTS DIR JOBS     -> results (per corner and ramp the operations, the kit's energies)
#   bb_figures RES                       -> the report's figures as simulated here
#   bb_compare PLAN FIG                  -> failure texts, each naming the row and the figure
if {![info exists bn]} { source [file join [file dirname [info script]] simulate.tcl] }

# Settings of the bench's own decks: the time step at most T / steps in a Bennett deck (measured on the
# 1000 ns decks: T / 200 moved the mean energy by 0.04 %, the least operation's by 0.39 %), the operation /
# kit_steps in a kit deck; the first operation starts at t0 (after ngspice's operating point, everything at
# rest); ngspice options of each; full_hi: the kit's full-rail levels (1 above, 0 below 1 - full_hi of VDD).
array set bb {
    steps     100
    kit_steps 200
    t0        2e-9
    opts      {reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18}
    kit_opts  {reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18}
    kit_lib   sky130_fd_sc_hd__tt_025C_1v80.lib
    full_hi   0.9
}

# Tolerances of the comparison: a figure F of the report agrees with the simulated S when
# |F - S| <= rel * |S| + abs + half a unit of F's last printed digit. From the measured agreement of the
# report (block/bennett.tcl's decks) with this bench on oxrail_addsub2 (tests/stage_bennett.tcl): the means
# over the vectors (Bennett, PC+NC, kit, ratio) within 0.22 % (the kit at 1000 ns, leakage over 24 us
# operations; the Bennett means within 0.06 %), one operation's energy (min, max) within 0.50 % (the min
# at 1000 ns: a 2.3 fJ difference of 8.3 fJ in and 6.0 fJ back; 0.68 % with the capacitors in another
# order, bb_sort_caps; this bench's own deck at half the step moved that min by 0.39 % and the mean by
# 0.04 %), the worst margins
# within 0.005 mV, the residuals within 0.4 mV (margins in mV, residuals in V, energies relative). Each
# tolerance sits about three times above that (the margins' ten times, a hundredth of a percent of VDD), and
# far below a factor of 2, a source left out (the NC_k: +17 % at 1 ns) or min and max swapped (-28 %).
set bb_tol [dict create \
    mean   {rel 0.01  abs 0} \
    single {rel 0.02  abs 0} \
    margin {rel 0     abs 0.05} \
    resid  {rel 0     abs 1e-3} \
]
# The figures of the energy table (bb_plan's keys) and their names in the report.
set bb_names {op_ns "operation ns" ben "Bennett fJ/op" pcnc "of it PC+NC fJ" min "min fJ" max "max fJ" kit "kit fJ/op" ratio "Bennett/kit"}
# The tolerance kind of each figure of the energy table.
array set bb_kind {op_ns mean ben mean pcnc mean kit mean ratio mean min single max single}

# ---------------------------------------------------------------------------------------------------
# 1. The plan: what the report says it simulated
# ---------------------------------------------------------------------------------------------------
# Cells of markdown table row LINE, trimmed.
proc bb_cells {line} { lmap x [lrange [split $line |] 1 end-1] {string trim $x} }

# The rows of the markdown table of MD whose header row starts with HEAD: a list of dicts column -> cell.
# Error (naming FILE) when there is no such table.
proc bb_table {md head file} {
    set rows {}; set cols {}
    foreach line [split $md \n] {
        if {![llength $cols]} {
            if {[string match "$head*" $line]} { set cols [bb_cells $line] }
            continue
        }
        if {[string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        set c [bb_cells $line]
        if {[llength $c] != [llength $cols]} { error "$file: a row of the table '$head' has [llength $c] cells, not [llength $cols]: $line" }
        set r [dict create]
        foreach k $cols v $c { dict set r $k $v }
        lappend rows $r
    }
    if {![llength $cols]} { error "$file: no table '$head ...'" }
    if {![llength $rows]} { error "$file: the table '$head ...' has no row" }
    return $rows
}

# Number text S of the report, or an error naming FILE and WHAT.
proc bb_number {s file what} {
    if {![string is double -strict $s]} { error "$file: $what is '$s', not a number" }
    return $s
}

# The plan of report text MD (FILE names it): dict
#   inputs   the vector's inputs, first the most significant; load (F); chunk; warm; edge (s, the kit's 20-80 %)
#   kit_cells  dict kit cell -> count (the report's mapping)
#   judge    corner -> ramp_ns -> {ops result margin_mV vec out rmin rmax}
#   energy   ramp_ns -> {op_ns ben pcnc min max kit ratio} (the texts as printed)
proc bb_plan {md file} {
    set w [regsub -all {\s+} $md " "]
    set p [dict create]
    if {![regexp {The (\d+) vectors run in order \(vector i: ([^)]*), the first the most significant bit\), (\d+) back to back a deck, each deck after (\d+) warm-up operations} $w - nv ins chunk warm]} {
        error "$file: no statement of the vectors' order, the deck's operations and its warm-ups (\"The N vectors run in order (vector i: ...), C back to back a deck, each deck after W warm-up operations\")"
    }
    dict set p inputs [lmap x [split $ins ,] {string trim $x}]
    if {$nv != (1 << [llength [dict get $p inputs]])} { error "$file: $nv vectors of [llength [dict get $p inputs]] inputs" }
    dict set p chunk $chunk; dict set p warm $warm
    if {![regexp {Ramp T, hold and rest T: an operation lasts} $w]} {
        error "$file: no statement \"Ramp T, hold and rest T\" (the operation the bench simulates)"
    }
    if {![regexp {([0-9.eE+-]+) fF on each output} $w - load]} { error "$file: no load (\"N fF on each output\")" }
    dict set p load [expr {[bb_number $load $file "the load"] * 1e-15}]
    if {![regexp {each input edge ([0-9.eE+-]+) ns 20-80 %} $w - edge]} { error "$file: no kit input edge (\"each input edge N ns 20-80 %\")" }
    dict set p edge [expr {[bb_number $edge $file "the kit's input edge"] * 1e-9}]
    if {![regexp {onto sky130_fd_sc_hd \([^)]*\): (.*?),? no buffers} $w - kc]} {
        error "$file: no list of the kit-mapped cells (\"onto sky130_fd_sc_hd (...): N cell, ...\")"
    }
    set kd [dict create]
    foreach x [split $kc ,] {
        if {![regexp {^\s*(\d+) (\S+)\s*$} $x - k c]} { error "$file: kit cell count '$x' is not \"N cell\"" }
        dict set kd $c $k
    }
    dict set p kit_cells $kd
    if {![regexp {in ngspice at full rails \([^)]*\): (all \d+ vectors match|FAIL)} $w - kr]} {
        error "$file: no verdict of the kit twin in ngspice (\"in ngspice at full rails (...): all N vectors match\")"
    }
    dict set p kit_result $kr
    foreach r [bb_table $md "| corner | ramp ns | operations judged |" $file] {
        set corner [lindex [dict get $r corner] 0]
        if {![info exists ::ox_corners($corner)]} { error "$file: judged corner '[dict get $r corner]' is no corner of tech/signoff.tcl" }
        set T [bb_number [dict get $r "ramp ns"] $file "a judged ramp"]
        set m [dict get $r "worst margin"]
        if {![regexp {^([-0-9.]+) mV: .* vector (\d+) \([^)]*\): (\w+) \(level} $m - mv vec out]} {
            error "$file: worst margin '$m' ($corner $T ns) is not \"N mV: ... vector I (...): OUTPUT (level ...\""
        }
        if {![regexp {^([-0-9.]+) \.\. ([-0-9.]+)$} [dict get $r "residual outputs V"] - r0 r1]} {
            error "$file: residual '[dict get $r "residual outputs V"]' ($corner $T ns) is not \"MIN .. MAX\""
        }
        dict set p judge $corner $T [dict create ops [bb_number [dict get $r "operations judged"] $file "operations judged"] \
            result [dict get $r result] margin $mv vec $vec out $out rmin $r0 rmax $r1]
    }
    foreach r [bb_table $md "| ramp ns | operation ns | Bennett fJ/op |" $file] {
        set T [bb_number [dict get $r "ramp ns"] $file "an energy row's ramp"]
        foreach k {"operation ns" "Bennett fJ/op" "of it PC+NC fJ" "min .. max fJ" "kit fJ/op" "Bennett/kit"} {
            if {![dict exists $r $k]} { error "$file: the energy table has no column '$k'" }
        }
        if {![regexp {^(\S+) \.\. (\S+)$} [dict get $r "min .. max fJ"] - mn mx]} {
            error "$file: '[dict get $r "min .. max fJ"]' (ramp $T ns) is not \"MIN .. MAX\""
        }
        set e [dict create op_ns [dict get $r "operation ns"] ben [dict get $r "Bennett fJ/op"] pcnc [dict get $r "of it PC+NC fJ"] \
            min $mn max $mx kit [dict get $r "kit fJ/op"] ratio [dict get $r "Bennett/kit"]]
        dict for {k v} $e { bb_number $v $file "'[dict get $::bb_names $k]' at ramp $T ns" }
        dict set p energy $T $e
    }
    if {![dict exists $p judge tt]} { error "$file: no tt row in the judged table" }
    return $p
}

# ---------------------------------------------------------------------------------------------------
# 2. The block and its expected outputs
# ---------------------------------------------------------------------------------------------------
# Magic: the flat netlist of GDS (top cell TOP) with every parasitic capacitance to the ground and
# between nets, its ports kept, as DIR/<TOP>.flat.spice.
proc bb_extract {gds top dir} {
    if {![file readable $gds]} { error "$gds: no such GDS" }
    file mkdir $dir
    set out [file join $dir $top.flat.spice]
    file delete $out
    set s "gds read [file normalize $gds]\n"
    append s "if {\[lsearch -exact \[cellname list allcells\] $top\] < 0} { puts \"BB_NO_CELL\"; quit -noprompt }\n"
    append s "load $top -silent\nselect top cell\n"
    append s "extract do capacitance\nextract do coupling\nextract no resistance\nextract all\n"
    append s "ext2spice format ngspice\next2spice scale off\next2spice hierarchy off\next2spice subcircuit top on\n"
    append s "ext2spice cthresh 0\next2spice rthresh infinite\next2spice -o [file normalize $out]\nquit -noprompt\n"
    ox_write [file join $dir bb_extract.tcl] $s
    set log [file join $dir bb_extract.log]
    ox_run $dir $log magic -dnull -noconsole -rcfile [ox_magicrc] bb_extract.tcl
    if {[string match *BB_NO_CELL* [ox_read $log]]} { error "$gds: no cell $top" }
    if {![file exists $out]} { error "$gds: Magic wrote no netlist (see $log)" }
    bb_sort_caps $out
    set pins [bn_subckt_pins $out $top]
    set n [llength [regexp -all -inline -line {^[Xx]\S*} [ox_read $out]]]
    if {!$n} { error "$out: no device in subcircuit $top" }
    return [dict create file $out top $top pins $pins devices $n]
}

# Netlist FILE with its capacitors in one order whatever Magic's: Magic writes them in hash order, which
# differs from run to run, and ngspice's steps follow the order of the elements (one order stopped a
# 10 ns deck on "timestep too small", measured; sorted, every run is the same). Sorted by their two nodes
# (in name order) and value, renumbered; those of value 0 (below Magic's resolution) left out.
proc bb_sort_caps {file} {
    set keep {}; set caps {}; set at -1
    foreach l [split [ox_read $file] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l - a b v]} {
            if {$at < 0} { set at [llength $keep] }
            if {$v ne "0"} { lappend caps [concat [lsort [list $a $b]] $v] }
        } else {
            lappend keep $l
        }
    }
    if {$at < 0} return
    set i 0
    set caps [lmap c [lsort -dictionary $caps] {string cat "Cp[incr i] " [join $c " "]}]
    ox_write $file [join [linsert $keep $at {*}$caps] \n]
}

# The ports of module TOP of Verilog file RTL, in the module header's order: dict top inputs outputs.
proc bb_design {rtl {top ""}} {
    if {![file readable $rtl]} { error "$rtl: no such Verilog file" }
    set t [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} [ox_read $rtl] ""] ""]
    if {$top eq ""} {
        if {![regexp {\mmodule\s+(\w+)} $t - top]} { error "$rtl: no module" }
    }
    if {![regexp "\\mmodule\\s+$top\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule" $t - head body]} { error "$rtl: no module $top" }
    set dir [dict create]
    foreach {- d names} [regexp -all -inline {\m(input|output)\s+(?:wire\s+|reg\s+)?([^;]*);} $body] {
        foreach x [split $names ,] { dict set dir [string trim $x] $d }
    }
    set ins {}; set outs {}
    foreach x [split $head ,] {
        set x [string trim $x]
        if {[regexp {^(input|output)\s+(?:wire\s+|reg\s+)?(\w+)$} $x - d nm]} { dict set dir $nm $d; set x $nm }
        if {![dict exists $dir $x]} { error "$rtl: port '$x' of $top has no direction" }
        if {[dict get $dir $x] eq "input"} { lappend ins $x } else { lappend outs $x }
    }
    return [dict create top $top inputs $ins outputs $outs]
}

# Outputs of module TOP (Verilog MODEL, with FILES and -D DEFS) for every vector of INPUTS: a list, per
# vector a dict output -> 0/1. The bench's own testbench, in DIR.
proc bb_expect {model top inputs outputs dir {files {}} {defs {}}} {
    file mkdir $dir
    set n [llength $inputs]
    set tb "module bb_tb;\n  reg \[[expr {$n - 1}]:0\] x;\n"
    foreach o $outputs { append tb "  wire w_$o;\n" }
    set c {}
    set k [expr {$n - 1}]
    foreach p $inputs { lappend c ".$p\(x\[$k\])"; incr k -1 }
    foreach o $outputs { lappend c ".$o\(w_$o)" }
    append tb "  $top u ([join $c {, }]);\n  integer j;\n  initial begin\n"
    append tb "    for (j = 0; j < [expr {1 << $n}]; j = j + 1) begin x = j; #5; \$display(\"BB %0d[join [lmap o $outputs {string cat " %b"}] {}]\", j[join [lmap o $outputs {string cat ", w_$o"}] {}]); end\n"
    append tb "  end\nendmodule\n"
    set name bb_tb_[file rootname [file tail $model]]
    ox_write [file join $dir $name.v] $tb
    set cmd [list iverilog -o [file join $dir $name.vvp]]
    foreach d $defs { lappend cmd -D$d }
    ox_run $dir [file join $dir $name.log] {*}$cmd [file join $dir $name.v] $model {*}$files
    ox_run $dir [file join $dir $name.out] vvp -n [file join $dir $name.vvp]
    set t [ox_read [file join $dir $name.out]]
    set res {}
    for {set j 0} {$j < (1 << $n)} {incr j} {
        if {![regexp -line "^BB $j ((?:\[01xz\] ?)+)$" $t - bits]} { error "$model: no outputs of $top for vector $j (see [file join $dir $name.out])" }
        set d [dict create]
        foreach o $outputs b [split [string trim $bits]] {
            if {$b ni {0 1}} { error "$model: $top gives $o = $b for vector $j" }
            dict set d $o $b
        }
        lappend res $d
    }
    return $res
}

# ---------------------------------------------------------------------------------------------------
# 3. The kit twin: mapping and netlist
# ---------------------------------------------------------------------------------------------------
proc bb_kit_dir {} { file join [ox_kit] libs.ref sky130_fd_sc_hd }

# yosys, a script of the bench's own: RTL (module TOP, the oxrail cells it instantiates read with their
# behaviour from the Verilog models CELLS) onto the kit's tt Liberty by abc, flat, into DIR. Returns the
# netlist's dict (bb_read_netlist) with counts: kit cell -> instances, the prefix left off.
proc bb_kit_map {rtl top cells dir} {
    foreach f [list $rtl $cells] { if {![file readable $f]} { error "$f: no such Verilog file" } }
    file mkdir $dir
    set lib [file join [bb_kit_dir] lib $::bb(kit_lib)]
    set out [file join $dir ${top}_kit.v]
    set s "read_liberty -lib $lib\nread_verilog [file normalize $cells]\nread_verilog [file normalize $rtl]\n"
    append s "hierarchy -top $top\nsynth -flatten -top $top\nabc -liberty $lib\nopt_clean -purge\n"
    append s "write_verilog -noattr -noexpr [file normalize $out]\n"
    ox_write [file join $dir bb_kit.ys] $s
    ox_run $dir [file join $dir bb_kit.log] yosys -q -s bb_kit.ys
    set k [bb_read_netlist $out $top]
    set counts [dict create]
    foreach i [dict get $k insts] {
        set c [lindex $i 1]
        if {![string match sky130_fd_sc_hd__* $c]} { error "$out: instance [lindex $i 0] is $c, not a kit cell" }
        dict incr counts [string range $c [string length sky130_fd_sc_hd__] end]
    }
    dict set k counts $counts
    return $k
}

# Structural Verilog FILE (module TOP: scalar ports, instances with named connections, plain assigns):
# dict inputs outputs insts ({inst cell {pin net ...}}), every net named by the port it is assigned to.
proc bb_read_netlist {file top} {
    set t [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} [ox_read $file] ""] ""]
    if {![regexp "\\mmodule\\s+$top\\s*\\(\[^)\]*\\)\\s*;(.*?)\\mendmodule" $t - body]} { error "$file: no module $top" }
    set d [bb_design $file $top]
    # nets joined by assigns: one name each, a port's where there is one
    set ports [concat [dict get $d inputs] [dict get $d outputs]]
    set same [dict create]
    foreach {- a b} [regexp -all -inline {\massign\s+(\S+)\s*=\s*(\S+)\s*;} $body] {
        set a [bb_net $same $a]; set b [bb_net $same $b]
        if {$a eq $b} continue
        if {$a in $ports} { dict set same $b $a } else { dict set same $a $b }
    }
    set insts {}
    foreach {- cell inst conns} [regexp -all -inline {\m(\w+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^)]*\)\s*,?)*)\s*\)\s*;} $body] {
        if {$cell in {module input output wire assign reg}} continue
        set pn {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $conns] {
            if {[regexp {^\d+'} $net]} { error "$file: $inst pin $pin is tied to $net" }
            if {$net ne ""} { lappend pn $pin [bb_net $same $net] }
        }
        lappend insts [list $inst $cell $pn]
    }
    if {![llength $insts]} { error "$file: module $top has no instance" }
    dict set d insts $insts
    return $d
}
proc bb_net {same n} {
    while {[dict exists $same $n]} { set n [dict get $same $n] }
    return $n
}
# A SPICE node name for Verilog net N.
proc bb_node {n} { string map {\\ "" . _ / _ [ _ ] _} $n }

# ---------------------------------------------------------------------------------------------------
# 4. Decks
# ---------------------------------------------------------------------------------------------------
# PWL text of the points {t v t v ...}.
proc bb_pwl {pts} {
    set s {}
    foreach {t v} $pts { lappend s [format %.12g $t] [format %.6g $v] }
    return "PWL([join $s { }])"
}

# Times of operation J of a Bennett deck of L levels and ramp T: its start.
proc bb_op_start {j nl T} { expr {$::bb(t0) + $j * (2 * $nl + 4) * $T} }

# Bennett deck at CORNER of block BLK (bb_extract, with inputs outputs from bb_design): the operations of
# vectors SEQ back to back at ramp T (s), load LOAD on each output. Measured per operation j and source
# s: e<j>_<s> (J); per output o: v<j>_<o> at the hold's end, r_<o> at the deck's end.
proc bb_deck_bennett {blk corner seq T load name} {
    set vdd [dict get $::ox_corners($corner) vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set pins [dict get $blk pins]
    set nl 0
    while {"PC_[expr {$nl + 1}]" in $pins && "NC_[expr {$nl + 1}]" in $pins} { incr nl }
    if {!$nl} { error "[dict get $blk file]: no PC_1 / NC_1 port" }
    set inputs [dict get $blk inputs]; set n [llength $inputs]
    set per [expr {(2 * $nl + 4) * $T}]
    set txt [bn_header $corner "block [dict get $blk top] Bennett, ramp $T s, operations $seq" [join $::bb(opts) " "]]
    append txt ".include \"[dict get $blk file]\"\n"
    set node [dict create VDD bias VSS 0]
    set srcs {}
    # sources: name -> its node; clock PWL points per operation
    for {set k 1} {$k <= $nl} {incr k} {
        foreach pin [list PC_$k NC_$k] far [list $vdd 0] {
            set pts [list 0 $half]
            for {set j 0} {$j < [llength $seq]} {incr j} {
                set s [bb_op_start $j $nl $T]
                lappend pts [expr {$s + $k * $T}] $half [expr {$s + ($k + 1) * $T}] $far \
                    [expr {$s + (2 * $nl + 2 - $k) * $T}] $far [expr {$s + (2 * $nl + 3 - $k) * $T}] $half
            }
            set nd [string tolower $pin]
            append txt "V$nd $nd 0 [bb_pwl $pts]\n"
            dict set node $pin $nd; lappend srcs $nd
        }
    }
    append txt "Vbias bias 0 $vdd\n"
    lappend srcs bias
    set b [expr {$n - 1}]
    foreach p $inputs {
        set pts [list 0 $half]
        for {set j 0} {$j < [llength $seq]} {incr j} {
            set s [bb_op_start $j $nl $T]
            set lv [expr {(([lindex $seq $j] >> $b) & 1) ? $vdd : 0}]
            lappend pts $s $half [expr {$s + $T}] $lv [expr {$s + (2 * $nl + 2) * $T}] $lv [expr {$s + (2 * $nl + 3) * $T}] $half
        }
        append txt "Vi_$p i_$p 0 [bb_pwl $pts]\n"
        dict set node $p i_$p; lappend srcs i_$p
        incr b -1
    }
    foreach o [dict get $blk outputs] {
        dict set node $o o_$o
        append txt "Cload_$o o_$o 0 $load\n"
    }
    set x "Xblock"
    foreach p $pins {
        if {![dict exists $node $p]} { error "[dict get $blk file]: port $p of [dict get $blk top] is no input, output, clock or bias" }
        append x " [dict get $node $p]"
    }
    append txt "$x [dict get $blk top]\n"
    set tend [bb_op_start [llength $seq] $nl $T]
    set tmax [expr {$T / $::bb(steps)}]
    set save [concat [lmap s $srcs {string cat "v($s) v$s#branch"}] [lmap o [dict get $blk outputs] {string cat v(o_$o)}]]
    append txt ".control\nsave [join $save { }]\ntran [bn_num $tmax] [bn_num $tend] 0 [bn_num $tmax]\n"
    foreach s $srcs { append txt "let p_$s = -v($s) * v$s#branch\n" }
    for {set j 0} {$j < [llength $seq]} {incr j} {
        set s [bb_op_start $j $nl $T]
        foreach src $srcs {
            append txt "meas tran e${j}_$src integ p_$src from=[bn_num $s] to=[bn_num [expr {$s + $per}]]\n"
        }
        foreach o [dict get $blk outputs] {
            append txt "meas tran v${j}_$o find v(o_$o) at=[bn_num [expr {$s + ($nl + 2) * $T}]]\n"
        }
    }
    foreach o [dict get $blk outputs] { append txt "meas tran r_$o find v(o_$o) at=[bn_num $tend]\n" }
    append txt ".endc\n.end\n"
    return [dict create name $name text $txt kind bennett corner $corner T $T seq $seq srcs $srcs nl $nl \
        work [expr {$tend / $tmax}]]
}

# Per operation of a parsed Bennett deck D: {vec i e {source J ...} v {output V ...}}; and the residuals.
proc bb_result_bennett {d blk vals log} {
    set ops {}
    set j 0
    foreach i [dict get $d seq] {
        set e [dict create]; set v [dict create]
        foreach s [dict get $d srcs] { dict set e $s [bn_need $vals e${j}_$s $log] }
        foreach o [dict get $blk outputs] { dict set v $o [bn_need $vals v${j}_$o $log] }
        lappend ops [dict create vec $i e $e v $v]
        incr j
    }
    set r [dict create]
    foreach o [dict get $blk outputs] { dict set r $o [bn_need $vals r_$o $log] }
    return [list $ops $r]
}

# Kit deck (tt, full rails) of the mapped twin KIT (bb_kit_map): vector NV-1 as a warm-up, then vectors
# 0 .. NV-1, one an operation of PER seconds; input edges of 20-80 % EDGE; LOAD on each output. Measured:
# e_<s> (J) of every source over the NV operations; k<j>_<o> each output at operation j's end.
proc bb_deck_kit {kit nv per edge load name} {
    set vdd [dict get $::ox_corners(tt) vdd]
    set spice [bn_kit_spice]
    set ramp [expr {$edge / (($::ox_conv(slew_upper_pct) - $::ox_conv(slew_lower_pct)) / 100.0)}]
    set txt [bn_header tt "block kit twin, operation $per s" [join $::bb(kit_opts) " "]]
    append txt ".include \"$spice\"\nVpwr pwr 0 $vdd\n"
    set srcs [list pwr]
    set inputs [dict get $kit inputs]; set n [llength $inputs]
    set seq [concat [expr {$nv - 1}] [bb_range $nv]]
    set b [expr {$n - 1}]
    foreach p $inputs {
        set lv [expr {([lindex $seq 0] >> $b) & 1}]
        set pts [list 0 [expr {$lv * $vdd}]]
        for {set j 1} {$j < [llength $seq]} {incr j} {
            set nw [expr {([lindex $seq $j] >> $b) & 1}]
            if {$nw != $lv} {
                set s [expr {$j * $per}]
                lappend pts $s [expr {$lv * $vdd}] [expr {$s + $ramp}] [expr {$nw * $vdd}]
                set lv $nw
            }
        }
        append txt "Vi_[bb_node $p] [bb_node $p] 0 [bb_pwl $pts]\n"
        lappend srcs [bb_node $p]
        incr b -1
    }
    set pinsof [dict create]
    foreach i [dict get $kit insts] {
        lassign $i inst cell conns
        if {![dict exists $pinsof $cell]} { dict set pinsof $cell [bn_subckt_pins $spice $cell] }
        set m [dict create VPWR pwr VPB pwr VGND 0 VNB 0]
        foreach {pin net} $conns { dict set m $pin [bb_node $net] }
        set l "X[bb_node $inst]"
        foreach p [dict get $pinsof $cell] {
            if {![dict exists $m $p]} { error "kit instance $inst ($cell): pin $p unconnected" }
            append l " [dict get $m $p]"
        }
        append txt "$l $cell\n"
    }
    foreach o [dict get $kit outputs] { append txt "Cload_$o [bb_node $o] 0 $load\n" }
    set tend [expr {[llength $seq] * $per}]
    set tmax [expr {$per / $::bb(kit_steps)}]
    set save [concat [lmap s $srcs {string cat "v($s) v[expr {$s eq "pwr" ? "pwr" : "i_$s"}]#branch"}] [lmap o [dict get $kit outputs] {string cat v([bb_node $o])}]]
    append txt ".control\nsave [join $save { }]\ntran [bn_num $tmax] [bn_num $tend] 0 [bn_num $tmax]\n"
    foreach s $srcs {
        set v [expr {$s eq "pwr" ? "vpwr" : "vi_$s"}]
        append txt "let p_$s = -v($s) * $v#branch\n"
        append txt "meas tran e_$s integ p_$s from=[bn_num $per] to=[bn_num $tend]\n"
    }
    for {set j 0} {$j < $nv} {incr j} {
        foreach o [dict get $kit outputs] {
            append txt "meas tran k${j}_[bb_node $o] find v([bb_node $o]) at=[bn_num [expr {($j + 2) * $per - 1e-12}]]\n"
        }
    }
    append txt ".endc\n.end\n"
    return [dict create name $name text $txt kind kit srcs $srcs nv $nv per $per work [expr {$tend / $tmax}]]
}
proc bb_range {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# ---------------------------------------------------------------------------------------------------
# 5. Simulation of the plan
# ---------------------------------------------------------------------------------------------------
# The sequences of the decks for NV vectors: chunks of CHUNK in order, each after WARM warm-up operations
# of the vectors before its first (cyclically).
proc bb_sequences {nv chunk warm} {
    set seqs {}
    for {set c 0} {$c < $nv} {incr c $chunk} {
        set s {}
        for {set w $warm} {$w >= 1} {incr w -1} { lappend s [expr {($c - $w + $nv) % $nv}] }
        for {set i $c} {$i < min($c + $chunk, $nv)} {incr i} { lappend s $i }
        lappend seqs $s
    }
    return $seqs
}

# Simulate PLAN (bb_plan) for the block of IN: dict gds rtl model cells (the merged GDS, the RTL, the
# behavioural model, the cells' Verilog models), in DIR, JOBS decks at a time. Returns dict
#   blk      the extracted block (bb_extract, with inputs outputs)
#   expect   per vector a dict output -> 0/1
#   bn       corner -> ramp_ns -> list of {ops residuals}, one a deck (bb_result_bennett)
#   kit      ramp_ns -> {e {source J} v {per vector: output -> V}} ; kit_counts  kit cell -> n
proc bb_simulate {plan in dir jobs} {
    lassign [bb_prepare $plan $in $dir] R decks
    return [bb_collect $R $decks [bn_run $decks $dir $jobs]]
}

# The block extracted, its expected outputs and kit twin mapped, and the decks of PLAN (bb_simulate):
# {R decks}, R without the simulated values.
proc bb_prepare {plan in dir} {
    file mkdir $dir
    set d [bb_design [dict get $in rtl]]
    set top [dict get $d top]
    if {[lsort [dict get $plan inputs]] ne [lsort [dict get $d inputs]]} {
        error "the report's vector inputs [join [dict get $plan inputs] {, }] are not the inputs of [dict get $in rtl] ([join [dict get $d inputs] {, }])"
    }
    set blk [bb_extract [dict get $in gds] $top [file join $dir extract]]
    dict set blk inputs [dict get $plan inputs]
    dict set blk outputs [dict get $d outputs]
    foreach p [concat [dict get $d inputs] [dict get $d outputs]] {
        if {$p ni [dict get $blk pins]} { error "[dict get $blk file]: no port $p" }
    }
    set nv [expr {1 << [llength [dict get $plan inputs]]}]
    set R [dict create blk $blk warm [dict get $plan warm]]
    dict set R expect [bb_expect [dict get $in model] ${top}_model [dict get $plan inputs] [dict get $d outputs] [file join $dir rtl]]
    set kit [bb_kit_map [dict get $in rtl] $top [dict get $in cells] [file join $dir kit]]
    dict set kit inputs [dict get $plan inputs]
    dict set R kit_counts [dict get $kit counts]
    set decks {}
    dict for {corner byT} [dict get $plan judge] {
        dict for {Tns -} $byT {
            set c 0
            foreach seq [bb_sequences $nv [dict get $plan chunk] [dict get $plan warm]] {
                lappend decks [bb_deck_bennett $blk $corner $seq [expr {$Tns * 1e-9}] [dict get $plan load] bb_${corner}_${Tns}ns_[incr c]]
            }
        }
    }
    set nl [dict get [lindex $decks 0] nl]
    dict for {Tns -} [dict get $plan energy] {
        lappend decks [bb_deck_kit $kit $nv [expr {(2 * $nl + 4) * $Tns * 1e-9}] [dict get $plan edge] [dict get $plan load] bb_kit_${Tns}ns]
    }
    dict set R nl $nl
    dict set R kit_outputs [dict get $kit outputs]
    return [list $R $decks]
}

# Results R (bb_simulate) with the values of DECKS read from their LOGS (deck name -> ngspice log).
proc bb_collect {R decks logs} {
    set bn [dict create]
    foreach dk $decks {
        set log [dict get $logs [dict get $dk name]]
        set vals [bn_values $log]
        if {[dict get $dk kind] eq "bennett"} {
            set k [list [dict get $dk corner] [bn_key [expr {[dict get $dk T] * 1e9}]]]
            dict set bn {*}$k [concat [expr {[dict exists $bn {*}$k] ? [dict get $bn {*}$k] : {}}] \
                [list [bb_result_bennett $dk [dict get $R blk] $vals $log]]]
        } else {
            set e [dict create]
            foreach s [dict get $dk srcs] { dict set e $s [bn_need $vals e_$s $log] }
            set v {}
            for {set j 0} {$j < [dict get $dk nv]} {incr j} {
                set x [dict create]
                foreach o [dict get $R kit_outputs] { dict set x $o [bn_need $vals k${j}_[bb_node $o] $log] }
                lappend v $x
            }
            dict set R kit [bn_key [expr {[dict get $dk per] / (2 * [dict get $R nl] + 4) * 1e9}]] [dict create e $e v $v]
        }
    }
    dict set R bn $bn
    return $R
}

# ---------------------------------------------------------------------------------------------------
# 6. The report's figures from the simulation, and the comparison
# ---------------------------------------------------------------------------------------------------
# The sources of the clocks (PC_k and NC_k) among a deck's sources.
proc bb_is_clock {s} { regexp {^[pn]c_\d+$} $s }

# Figures of results RES (bb_simulate) in the report's terms: dict
#   judge  corner -> ramp_ns -> {ops fails (texts) margin (mV) worst {vector output} margins (vector,output -> mV) rmin rmax}
#   energy ramp_ns -> {op_ns ben pcnc min max kit ratio} (fJ, ns), pervec (vector -> fJ), persrc (source -> mean fJ),
#          kit_fails (the kit twin's outputs off their full-rail levels: 1 above full_hi, 0 below 1 - full_hi of VDD)
# SKIP: sources whose energy is left out (a planted fault), empty for the real figures.
proc bb_figures {R {skip {}}} {
    set blk [dict get $R blk]
    set nl [dict get $R nl]
    set F [dict create]
    dict for {corner byT} [dict get $R bn] {
        set vdd [dict get $::ox_corners($corner) vdd]
        set fr $::ox_bennett(swing_min_fraction)
        dict for {Tns runs} $byT {
            set fails {}; set ms [dict create]; set res {}; set nops 0
            set worst ""; set wm Inf
            foreach run $runs {
                lassign $run ops r
                foreach op $ops {
                    incr nops
                    set i [dict get $op vec]
                    dict for {o x} [dict get $op v] {
                        set y [dict get [lindex [dict get $R expect] $i] $o]
                        set m [expr {$y ? $x - $fr * $vdd : (1 - $fr) * $vdd - $x}]
                        if {$m < -1e-9} { lappend fails [format "vector %d %s = %.4f V, expected %s" $i $o $x $y] }
                        set mm [expr {$m * 1e3}]
                        if {![dict exists $ms "$i $o"] || $mm < [dict get $ms "$i $o"]} { dict set ms "$i $o" $mm }
                        if {$mm < $wm} { set wm $mm; set worst [list $i $o] }
                    }
                }
                lappend res {*}[dict values $r]
            }
            dict set F judge $corner $Tns [dict create ops $nops fails $fails margin $wm worst $worst margins $ms \
                rmin [tcl::mathfunc::min {*}$res] rmax [tcl::mathfunc::max {*}$res]]
        }
    }
    set warm [dict get $R warm]
    dict for {Tns runs} [dict get $R bn tt] {
        set pervec [dict create]; set persrc [dict create]; set clk [dict create]
        foreach run $runs {
            foreach op [lrange [lindex $run 0] $warm end] {
                set tot 0; set c 0
                dict for {s e} [dict get $op e] {
                    if {$s in $skip} continue
                    set tot [expr {$tot + $e}]
                    if {[bb_is_clock $s]} { set c [expr {$c + $e}] }
                    dict set persrc $s [expr {([dict exists $persrc $s] ? [dict get $persrc $s] : 0) + $e}]
                }
                dict set pervec [dict get $op vec] [expr {$tot * 1e15}]
                dict set clk [dict get $op vec] [expr {$c * 1e15}]
            }
        }
        set n [dict size $pervec]
        set ben [expr {[tcl::mathop::+ {*}[dict values $pervec]] / $n}]
        set pcnc [expr {[tcl::mathop::+ {*}[dict values $clk]] / $n}]
        set e [dict create op_ns [expr {(2 * $nl + 4) * $Tns}] ben $ben pcnc $pcnc \
            min [tcl::mathfunc::min {*}[dict values $pervec]] max [tcl::mathfunc::max {*}[dict values $pervec]] \
            pervec $pervec persrc [dict map {s x} $persrc {expr {$x / $n * 1e15}}]]
        if {[dict exists $R kit $Tns]} {
            set k [dict get $R kit $Tns]
            set nv [llength [dict get $k v]]
            set ke [expr {[tcl::mathop::+ {*}[dict values [dict get $k e]]] / $nv * 1e15}]
            dict set e kit $ke
            dict set e ratio [expr {$ben / $ke}]
            set vdd [dict get $::ox_corners(tt) vdd]
            set kf {}
            set j 0
            foreach v [dict get $k v] {
                dict for {o x} $v {
                    set y [dict get [lindex [dict get $R expect] $j] $o]
                    if {$y ? !($x > $::bb(full_hi) * $vdd) : !($x < (1 - $::bb(full_hi)) * $vdd)} {
                        lappend kf [format "kit vector %d %s = %.4f V, expected %s" $j $o $x $y]
                    }
                }
                incr j
            }
            dict set e kit_fails $kf
        }
        dict set F energy $Tns $e
    }
    return $F
}

# Half a unit of the last digit of number text S.
proc bb_half_digit {s} {
    set m [string tolower [string trim $s]]
    set ex 0
    if {[regexp {^([^e]*)e([-+]?\d+)$} $m - m ex]} {}
    set dec [expr {[regexp {\.(\d*)$} $m - f] ? [string length $f] : 0}]
    expr {0.5 * pow(10, $ex - $dec)}
}

# Does report text Y agree with simulated X under tolerance KIND of bb_tol?
proc bb_agree {y x kind} {
    set t [dict get $::bb_tol $kind]
    expr {abs($y - $x) <= [dict get $t rel] * abs($x) + [dict get $t abs] + [bb_half_digit $y]}
}
proc bb_limit {y x kind} { expr {[bb_limit0 $x $kind] + [bb_half_digit $y]} }
# The limit without the rounding of a printed figure: rel * |X| + abs.
proc bb_limit0 {x kind} {
    set t [dict get $::bb_tol $kind]
    expr {[dict get $t rel] * abs($x) + [dict get $t abs]}
}

# Compare PLAN (the report, bb_plan) with FIG (bb_figures), KIT_COUNTS (the bench's mapping). Returns the
# failure texts, each naming the row and the figure.
proc bb_compare {plan F kit_counts} {
    set bad {}
    if {[bb_counts_text [dict get $plan kit_cells]] ne [bb_counts_text $kit_counts]} {
        lappend bad "kit mapping: report [bb_counts_text [dict get $plan kit_cells]], bench [bb_counts_text $kit_counts]"
    }
    dict for {corner byT} [dict get $plan judge] {
        dict for {Tns r} $byT {
            set row "$corner ramp $Tns ns"
            if {![dict exists $F judge $corner $Tns]} { lappend bad "$row: not simulated"; continue }
            set s [dict get $F judge $corner $Tns]
            if {[dict get $r ops] != [dict get $s ops]} { lappend bad "$row operations judged: report [dict get $r ops], bench [dict get $s ops]" }
            set ok [expr {![llength [dict get $s fails]]}]
            if {$ok != ([dict get $r result] eq "all match")} {
                lappend bad "$row result: report '[dict get $r result]', bench [expr {$ok ? "all match" : "[llength [dict get $s fails]] outputs off, first [lindex [dict get $s fails] 0]"}]"
            }
            if {![bb_agree [dict get $r margin] [dict get $s margin] margin]} {
                lappend bad [format "%s worst margin: report %s mV, bench %.4f mV (limit %.3g mV)" $row [dict get $r margin] [dict get $s margin] [bb_limit [dict get $r margin] [dict get $s margin] margin]]
            }
            # the sample the report names is one of the bench's worst: its margin there the bench's worst
            # within the same tolerance (samples tie at the printed 0.01 mV)
            set key "[dict get $r vec] [dict get $r out]"
            if {![dict exists $s margins $key]} {
                lappend bad "$row worst margin: the report names vector [dict get $r vec] output [dict get $r out], which the bench has not"
            } elseif {[dict get $s margins $key] - [dict get $s margin] > [bb_limit0 [dict get $s margin] margin]} {
                lappend bad [format "%s worst margin: the report names vector %s %s, whose margin in the bench is %.4f mV, not the worst (%.4f mV at vector %s %s)" \
                    $row [dict get $r vec] [dict get $r out] [dict get $s margins $key] [dict get $s margin] {*}[dict get $s worst]]
            }
            foreach k {rmin rmax} w {min max} {
                if {![bb_agree [dict get $r $k] [dict get $s $k] resid]} {
                    lappend bad [format "%s residual %s: report %s V, bench %.4f V" $row $w [dict get $r $k] [dict get $s $k]]
                }
            }
        }
    }
    dict for {c byT} [dict get $F judge] {
        dict for {Tns -} $byT { if {![dict exists $plan judge $c $Tns]} { lappend bad "$c ramp $Tns ns: simulated, not in the report" } }
    }
    set kf [concat {*}[lmap {T e} [dict get $F energy] {expr {[dict exists $e kit_fails] ? [dict get $e kit_fails] : {}}}]]
    if {([dict get $plan kit_result] ne "FAIL") != ![llength $kf]} {
        lappend bad "kit twin in ngspice: report '[dict get $plan kit_result]', bench [expr {[llength $kf] ? "[llength $kf] outputs off, first [lindex $kf 0]" : "every output right"}]"
    }
    dict for {Tns r} [dict get $plan energy] {
        if {![dict exists $F energy $Tns]} { lappend bad "ramp $Tns ns energy: not simulated"; continue }
        set s [dict get $F energy $Tns]
        dict for {k name} $::bb_names {
            if {![dict exists $s $k]} { lappend bad "ramp $Tns ns $name: not simulated"; continue }
            set y [dict get $r $k]; set x [dict get $s $k]
            if {![bb_agree $y $x $::bb_kind($k)]} {
                lappend bad [format "ramp %s ns %s: report %s, bench %.5g (%+.2f %%, limit %.3g)" $Tns $name $y $x \
                    [expr {$x == 0 ? 0 : ($y / $x - 1) * 100}] [bb_limit $y $x $::bb_kind($k)]]
            }
        }
    }
    dict for {Tns -} [dict get $F energy] {
        if {![dict exists $plan energy $Tns]} { lappend bad "ramp $Tns ns energy: simulated, not in the report" }
    }
    set rs [lmap r [dict keys [dict get $plan energy]] {bn_key $r}]
    set want [lmap r $::ox_bennett(ramps_ns) {bn_key $r}]
    if {[lsort -real $rs] ne [lsort -real $want]} {
        lappend bad "the energy table's ramps [join $rs {, }] ns are not the sweep of tech/signoff.tcl ([join $want {, }] ns)"
    }
    return $bad
}
proc bb_counts_text {d} { join [lmap {c k} [lsort -stride 2 $d] {string cat "$k $c"}] {, } }

# ---------------------------------------------------------------------------------------------------
# 7. Copies of the report for the gate cases (tests/stage_bennett.tcl)
# ---------------------------------------------------------------------------------------------------
# MD with the cells of one table row rewritten: the row of the table whose header starts with HEAD for
# which MATCH (a command prefix, given the row's dict column -> cell) is true; SET maps column -> new cell.
proc bb_md_row_set {md head match set} {
    set out {}; set cols {}
    foreach line [split $md \n] {
        if {![llength $cols]} {
            if {[string match "$head*" $line]} { set cols [bb_cells $line] }
        } elseif {[string match "|---*" $line]} {
        } elseif {![string match "|*" $line]} {
            set cols {}
        } else {
            set c [bb_cells $line]
            set r [dict create]
            foreach k $cols v $c { dict set r $k $v }
            if {[{*}$match $r]} {
                dict for {k v} $set { dict set r $k $v }
                set line "| [join [dict values $r] { | }] |"
            }
        }
        lappend out $line
    }
    return [join $out \n]
}
proc bb_row_is {col val r} { expr {[dict get $r $col] eq $val} }
proc bb_row_judge {corner T r} { expr {[lindex [dict get $r corner] 0] eq $corner && [dict get $r "ramp ns"] eq $T} }

# MD with figure KEY (bb_plan's energy keys) of ramp T (its text in the report) set to text VALUE.
proc bb_md_energy_set {md T key value} {
    set head "| ramp ns | operation ns | Bennett fJ/op |"
    set col [dict get {op_ns "operation ns" ben "Bennett fJ/op" pcnc "of it PC+NC fJ" kit "kit fJ/op" ratio "Bennett/kit" min "min .. max fJ" max "min .. max fJ"} $key]
    if {$key in {min max}} {
        foreach r [bb_table $md $head md] { if {[dict get $r "ramp ns"] eq $T} { regexp {^(\S+) \.\. (\S+)$} [dict get $r $col] - min max } }
        set $key $value
        set value "$min .. $max"
    }
    bb_md_row_set $md $head [list bb_row_is "ramp ns"  $T] [dict create $col $value]
}

# MD with figure KEY (ops result margin rmin rmax) of the judged row CORNER, ramp T set to text VALUE
# (margin: the number of mV alone; VEC OUT: also the vector and output it names).
proc bb_md_judge_set {md corner T key value {vec ""} {out ""}} {
    set head "| corner | ramp ns | operations judged |"
    set row {}
    foreach r [bb_table $md $head md] { if {[bb_row_judge $corner $T $r]} { set row $r } }
    switch -- $key {
        ops    { set set [dict create "operations judged" $value] }
        result { set set [dict create result $value] }
        margin {
            set m [regsub {^[-0-9.]+ mV} [dict get $row "worst margin"] "$value mV"]
            if {$vec ne ""} { set m [regsub {vector \d+ (\([^)]*\)): \w+ \(level} $m "vector $vec \\1: $out (level"] }
            set set [dict create "worst margin" $m]
        }
        rmin - rmax {
            regexp {^(\S+) \.\. (\S+)$} [dict get $row "residual outputs V"] - rmin rmax
            set $key $value
            set set [dict create "residual outputs V" "$rmin .. $rmax"]
        }
    }
    bb_md_row_set $md $head [list bb_row_judge $corner $T] $set
}

# The report MD with every figure of PLAN's rows set to the figures F (bb_figures), printed as the report
# prints them: a copy as a report made from the bench's own run would read.
proc bb_markdown_of {plan F md} {
    dict for {T -} [dict get $plan energy] {
        if {![dict exists $F energy $T]} continue
        set e [dict get $F energy $T]
        foreach k {op_ns ben pcnc min max kit ratio} {
            if {[dict exists $e $k]} { set md [bb_md_energy_set $md $T $k [format [expr {$k eq "op_ns" ? "%g" : "%.4g"}] [dict get $e $k]]] }
        }
    }
    dict for {c byT} [dict get $plan judge] {
        dict for {T -} $byT {
            if {![dict exists $F judge $c $T]} continue
            set j [dict get $F judge $c $T]
            set md [bb_md_judge_set $md $c $T ops [dict get $j ops]]
            set md [bb_md_judge_set $md $c $T margin [format %.2f [dict get $j margin]] {*}[dict get $j worst]]
            set md [bb_md_judge_set $md $c $T rmin [format %.3f [dict get $j rmin]]]
            set md [bb_md_judge_set $md $c $T rmax [format %.3f [dict get $j rmax]]]
        }
    }
    return $md
}

# The ramp (report text) of PLAN's energy table at which the gate cases plant their faults: its first.
proc bb_gate_ramp {plan} { lindex [dict keys [dict get $plan energy]] 0 }

# Results R with the one output sample of vector VEC, output OUT at CORNER and ramp T (report text) that
# has the least margin moved by SHIFT volts toward its rail (negative: away from it, the margin smaller).
proc bb_shift_sample {R corner T vec out shift} {
    set vdd [dict get $::ox_corners($corner) vdd]
    set y [dict get [lindex [dict get $R expect] $vec] $out]
    set runs [dict get $R bn $corner $T]
    set best ""; set bm Inf
    for {set d 0} {$d < [llength $runs]} {incr d} {
        set ops [lindex $runs $d 0]
        for {set j 0} {$j < [llength $ops]} {incr j} {
            if {[dict get [lindex $ops $j] vec] != $vec} continue
            set x [dict get [lindex $ops $j] v $out]
            set m [expr {$y ? $x : $vdd - $x}]
            if {$m < $bm} { set bm $m; set best [list $d $j] }
        }
    }
    lassign $best d j
    set op [lindex $runs $d 0 $j]
    dict set op v $out [expr {[dict get $op v $out] + ($y ? $shift : -$shift)}]
    lset runs $d 0 $j $op
    dict set R bn $corner $T $runs
    return $R
}
