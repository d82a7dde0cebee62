# oxrail Bennett block: the extracted Bennett-clocked simulation of a levelized block (one row,
# one phase pair PC_k / NC_k a level), its energy per operation, and the same RTL mapped onto
# sky130_fd_sc_hd at full rails beside it. Procs (tclsh), sourced by block/run_block.tcl (its last
# step and report section) and tests/stage_bennett.tcl. Also runnable, for a trial:
#   tclsh block/bennett.tcl -mapped V [-levels F] [-gds GDS] [-cells DIR ...] [-die "W H"] [-j N]
#         [-out DIR] [-md FILE] [-converge] [-chunk N] [-steps N] [-kit_steps N]
#   (without -gds: the pre-layout netlist, the mapped netlist with the cells' R+C netlists)
#
#   ox_bn_read_mapped VFILE               -> design dict: top inputs outputs insts {inst {cell conns}} assigns
#   ox_bn_net_levels DESIGN LEVELS        -> dict net -> level of its driver (inputs 0)
#   ox_bn_prelayout DESIGN LEVELS CELLDIRS OUT -> block dict of a pre-layout netlist
#   ox_bn_extract GDS DESIGN LEVELS DIR   -> block dict of Magic's flat C extraction of the GDS
#   ox_bn_rtl_eval VFILE TOP INPUTS OUTPUTS DIR ?FILES? ?DEFS? -> per vector a dict output -> 0/1
#                                         (module TOP of VFILE: the block's behavioural model <top>_model)
#   ox_bn_sequences N CHUNK ?WARM?        -> the decks' vector sequences (warm-ups first)
#   ox_bn_deck BLK CORNER SEQ RAMP DIR NAME ?STEPS? -> ngspice job {dir name text}, Bennett-clocked
#   ox_bn_parse BLK SEQ LOG WHERE         -> {ops residuals}: per operation vec, v (output -> V), e, eb
#   ox_bn_judge VDD FRAC EXPECT VOLTS     -> per output {output ok margin limit} (the swing gate)
#   ox_bn_judge_ops BLK VDD FRAC EXPECT OPS WHAT -> {fails worst}, texts naming vector, output,
#                                            level, voltage and limit
#   ox_bn_worst SAMPLES                   -> the worst-margin sample by a fixed tie rule
#   ox_bn_kit_map RTL TOP DIR ?CELLS?     -> kit-mapped design dict (yosys abc onto the hd tt Liberty; the
#                                            oxrail cells the RTL instantiates from their models CELLS)
#   ox_bn_kit_deck KDESIGN VECS TOP_S DIR NAME ?STEPS? -> ngspice job, 1.8 V full rails, one
#                                            vector an operation of TOP_S seconds
#   ox_bn_run OPTS                        -> result dict of the whole flow (failures under key fails)
#   ox_bn_mean_energy R CORNER T ?F?, ox_bn_kit_energy R T ?F? -> energies per operation (J)
#   ox_bn_markdown R                      -> markdown sections for reports/block.md (no run times)
#   ox_bn_run_times R                     -> the run's times, for the terminal
#   ox_bn_md_energies MD, ox_bn_energy_compare R MD TOL -> the report's energies; failure texts
if {![info exists ::ox_root]} {
    source [file join [file dirname [file normalize [info script]]] .. scripts oxrail.tcl]
}
source [file join $::ox_root scripts sim.tcl]
source [file join $::ox_root scripts checks.tcl]
source [file join $::ox_root block block_lib.tcl]

# Bench settings (stated in the report).
#   load        capacitance on every output (F), as the cell benches
#   check_ramp  ramp of the functional check at every corner (s); at tt every ramp of the
#               spec's sweep runs too, and each is judged as well
#   hold_min    hold and rest last max(ramp, hold_min)
#   steps       time step at most ramp/steps (and hold/50)
#   chunk       counted operations a deck
#   warm        warm-up operations before them in each deck (judged, not counted in the energy)
#   kit_steps   kit deck: time step at most the operation time / kit_steps
#   opts        ngspice options of the Bennett decks, with gmin from tech/signoff.tcl: reltol 1e-6 (the
#               cell energy bench's) and 1e-5 stop on "timestep too small" at 1 and 3 ns ramps in the
#               extracted block (at a ramp's corner, on the VDD bias source); 1e-4 moved the mean
#               energy at 10 ns by 0.03 % from 1e-5
#   kit_opts    the kit decks' (reltol 1e-4 moved the kit's energy at an 18 us operation by 1.4 %)
array set ::ox_bn {
    load       5e-15
    check_ramp 10e-9
    hold_min   0
    steps      100
    chunk      16
    warm       2
    kit_steps  200
    opts       {reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18}
    kit_lib    sky130_fd_sc_hd__tt_025C_1v80.lib
    kit_opts   {reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18}
}

# ---- the mapped netlist and its levels --------------------------------------------------------

# Structural Verilog as yosys writes it (write_verilog -noattr): one module, scalar ports, cell
# instances with named connections, plain assigns between nets.
proc ox_bn_read_mapped {vfile} {
    if {![file readable $vfile]} { error "$vfile: no such mapped netlist" }
    set t [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} [ox_read $vfile] ""] ""]
    if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*?)\mendmodule} $t - top ports body]} {
        error "$vfile: no module ... endmodule"
    }
    set d [dict create top $top inputs {} outputs {} insts {} assigns {}]
    foreach {- dir names} [regexp -all -inline {\m(input|output)\s+([^;]*);} $body] {
        if {[regexp {\[} $names]} { error "$vfile: bus port '$names' (the block has scalar ports)" }
        foreach n [split $names ,] { dict lappend d ${dir}s [string trim $n] }
    }
    # keep the module's port order
    set order [lmap p [split $ports ,] {string trim $p}]
    foreach k {inputs outputs} {
        dict set d $k [lsort -command [list ox_bn_cmp_order $order] [dict get $d $k]]
    }
    foreach {- a b} [regexp -all -inline {\massign\s+(\S+)\s*=\s*([^;]+?)\s*;} $body] {
        if {![regexp {^[A-Za-z_\\][^\s]*$} $b]} { error "$vfile: assign $a = $b is not a plain net" }
        dict lappend d assigns [list $a $b]
    }
    foreach {- cell inst conns} [regexp -all -inline {\m([A-Za-z_]\w*)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^)]*\)\s*,?)+)\s*\)\s*;} $body] {
        if {$cell in {module input output wire assign}} continue
        set c [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $conns] {
            if {$net eq ""} continue
            if {[regexp {^\d+'} $net]} { error "$vfile: $inst pin $pin tied to constant $net (no tie cells)" }
            dict set c $pin $net
        }
        dict set d insts $inst [list $cell $c]
    }
    if {![dict size [dict get $d insts]]} { error "$vfile: module $top has no cell instances" }
    return $d
}
proc ox_bn_fmt {x} { format %.10g [expr {round($x * 1e15) / 1e15}] }
proc ox_bn_cmp_order {order a b} { expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]} }

# Net aliases of the assigns: net -> canonical net (ports win).
proc ox_bn_alias {design} {
    set ports [concat [dict get $design inputs] [dict get $design outputs]]
    set al [dict create]
    foreach ab [dict get $design assigns] {
        lassign $ab a b
        set a [ox_bn_canon $al $a]; set b [ox_bn_canon $al $b]
        if {$a eq $b} continue
        if {$b in $ports && $a ni $ports} { dict set al $a $b } else { dict set al $b $a }
    }
    return $al
}
proc ox_bn_canon {al n} {
    while {[dict exists $al $n]} { set n [dict get $al $n] }
    return $n
}

# Net -> level of its driver (inputs 0), aliases resolved (port names kept).
proc ox_bn_net_levels {design levels} {
    set al [ox_bn_alias $design]
    set d [dict create]
    foreach p [dict get $design inputs] { dict set d $p 0 }
    dict for {inst ic} [dict get $design insts] {
        dict set d [ox_bn_canon $al [dict get [lindex $ic 1] Y]] [dict get $levels $inst]
    }
    foreach p [dict get $design outputs] {
        set c [ox_bn_canon $al $p]
        if {![dict exists $d $c]} { error "output $p has no driver" }
        dict set d $p [dict get $d $c]
    }
    return $d
}

proc ox_bn_nlevels {levels} { tcl::mathfunc::max {*}[dict values $levels] }

# Ports of the block netlist, in order.
proc ox_bn_ports {design nl} {
    set p [concat [dict get $design inputs] [dict get $design outputs]]
    for {set k 1} {$k <= $nl} {incr k} { lappend p PC_$k }
    for {set k 1} {$k <= $nl} {incr k} { lappend p NC_$k }
    return [concat $p VDD VSS]
}

# Block dict: file top pins inputs outputs nlev outlev (output -> level) kind.
proc ox_bn_block {file design levels kind} {
    set nl [ox_bn_nlevels $levels]
    set nlev [ox_bn_net_levels $design $levels]
    set ol [dict create]
    foreach o [dict get $design outputs] { dict set ol $o [dict get $nlev $o] }
    set pins [ox_subckt_pins $file [dict get $design top] [ox_bn_ports $design $nl]]
    return [dict create file $file top [dict get $design top] pins $pins \
        inputs [dict get $design inputs] outputs [dict get $design outputs] nlev $nl outlev $ol kind $kind \
        ncells [dict size [dict get $design insts]]]
}

# Pre-layout netlist OUT: every cell's R+C netlist (<cell>.rc.spice, the first of CELLDIRS that
# holds it) and the block subcircuit, each instance's power clock pairs on the phase nets of their
# rows (ox_blk_phase_map: a two-row cell's PC1/NC1 on row k-1's, PC2/NC2 on row k's). Wires between
# the cells carry no parasitics here.
proc ox_bn_prelayout {design levels celldirs out} {
    set top [dict get $design top]
    set al [ox_bn_alias $design]
    set nl [ox_bn_nlevels $levels]
    set cells [lsort -unique [lmap {i ic} [dict get $design insts] {lindex $ic 0}]]
    set t "* $top: pre-layout netlist (mapped netlist + cells' R+C netlists), [dict size $levels] cells, $nl levels\n"
    set pinsof [dict create]
    foreach c $cells {
        set f ""
        foreach d $celldirs {
            if {[file readable [file join $d $c.rc.spice]]} { set f [file join $d $c.rc.spice]; break }
        }
        if {$f eq ""} { error "no R+C netlist $c.rc.spice in [join $celldirs {, }]" }
        dict set pinsof $c [ox_subckt_pins $f $c]
        append t "* from $f\n[string trim [ox_read $f]]\n"
    }
    set ports [ox_bn_ports $design $nl]
    append t ".subckt $top [join $ports { }]\n"
    # an output port aliased to another net: the port name is the node
    set info [ox_blk_cell_info]
    dict for {inst ic} [dict get $design insts] {
        lassign $ic cell conns
        set k [dict get $levels $inst]
        set m [dict merge [ox_blk_phase_map $info $cell $k] [dict create VDD VDD VSS VSS]]
        dict for {pin net} $conns {
            set c [ox_bn_canon $al $net]
            foreach p $ports { if {[ox_bn_canon $al $p] eq $c} { set c $p; break } }
            dict set m $pin $c
        }
        append t [ox_spice_inst X[string map {\\ "" . _ / _} $inst] $cell [dict get $pinsof $cell] $m]
    }
    append t ".ends $top\n"
    file mkdir [file dirname $out]
    ox_write $out $t
    return [ox_bn_block $out $design $levels prelayout]
}

# Magic: flat extraction of GDS (top cell TOP) with parasitic capacitance, ports kept, in DIR.
proc ox_bn_extract {gds design levels dir} {
    if {![file readable $gds]} { error "$gds: no such GDS" }
    set top [dict get $design top]
    file mkdir $dir
    set out [file join $dir $top.c.spice]
    file delete $out
    set s "gds read [file normalize $gds]\n"
    append s "if {\[catch {load $top -silent} e\]} { puts stderr \"ox_bn_extract: no cell $top\"; quit -noprompt }\n"
    append s "select top cell\nextract do local\nextract do capacitance\nextract all\n"
    append s "ext2spice lvs\next2spice cthresh 0\next2spice hierarchy off\next2spice subcircuit top on\n"
    append s "ext2spice -o [file normalize $out]\nquit -noprompt\n"
    ox_write [file join $dir extract.tcl] $s
    ox_magic $dir extract.log extract.tcl
    if {![file exists $out]} { error "$gds: Magic wrote no netlist (see [file join $dir extract.log])" }
    ox_bn_canon_c $out
    return [ox_bn_block $out $design $levels extracted]
}

# Magic lists the parasitic capacitors in hash order, which moves ngspice's last digits from run
# to run: put them in one canonical order (sorted nodes, then value), renumbered; capacitors of
# value 0 (below Magic's resolution) are left out.
proc ox_bn_canon_c {f} {
    set out {}; set cs {}; set at -1
    foreach l [split [ox_read $f] \n] {
        if {[regexp {^C\d+ (\S+) (\S+) (\S+)(?:\s+\$.*)?$} $l - a b v]} {
            if {$at < 0} { set at [llength $out] }
            if {$v ne "0"} { lappend cs [list {*}[lsort [list $a $b]] $v] }
        } else { lappend out $l }
    }
    if {$at < 0} return
    set i 0
    set el [lmap e [lsort -dictionary $cs] {string cat C[incr i] " " [join $e { }]}]
    ox_write $f [join [linsert $out $at {*}$el] \n]
}

# ---- RTL -----------------------------------------------------------------------------------

# Outputs of module TOP for every input vector (vector i: the first input the most significant
# bit), by iverilog on VFILE (and FILES, with DEFS as -D defines).
proc ox_bn_rtl_eval {vfile top inputs outputs dir {files {}} {defs {}}} {
    foreach f [concat [list $vfile] $files] { if {![file readable $f]} { error "$f: no such Verilog file" } }
    if {![regexp -line "^\\s*module\\s+$top\\M" [ox_read $vfile]]} { error "$vfile: no module $top" }
    file mkdir $dir
    set n [llength $inputs]
    set tb "`timescale 1ns/1ps\nmodule ox_bn_tb;\n  reg \[[expr {$n - 1}]:0\] v;\n"
    foreach o $outputs { append tb "  wire o_$o;\n" }
    set conn {}; set k [expr {$n - 1}]
    foreach p $inputs { lappend conn ".$p\(v\[$k\])"; incr k -1 }
    foreach o $outputs { lappend conn ".$o\(o_$o)" }
    append tb "  integer i;\n  $top dut ([join $conn {, }]);\n"
    append tb "  initial begin\n    for (i = 0; i < [expr {1 << $n}]; i = i + 1) begin\n"
    append tb "      v = i; #10; \$display(\"OXVEC %0d [string repeat { %b} [llength $outputs]]\", i, [join [lmap o $outputs {string cat o_$o}] {, }]);\n"
    append tb "    end\n    \$finish;\n  end\nendmodule\n"
    set name [file rootname [file tail $vfile]]
    ox_write [file join $dir tb_$name.v] $tb
    set log [file join $dir tb_$name.log]
    set cmd [list iverilog -o [file join $dir tb_$name.vvp]]
    foreach d $defs { lappend cmd -D$d }
    if {[catch {exec {*}$cmd [file join $dir tb_$name.v] $vfile {*}$files >& $log} e]} {
        error "$vfile: iverilog failed on module $top (see $log)"
    }
    if {[catch {exec vvp -n [file join $dir tb_$name.vvp] 2>@1} out]} { error "$vfile: vvp failed: $out" }
    set res {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        if {![regexp -line "^OXVEC $i ((?: \\S+)+)\\s*\$" $out - bits]} { error "$vfile: $top printed no outputs for vector $i" }
        set d [dict create]
        foreach o $outputs b $bits {
            if {$b ni {0 1}} { error "$vfile: $top gives $o=$b for vector $i" }
            dict set d $o $b
        }
        lappend res $d
    }
    return $res
}

# ---- the Bennett deck ------------------------------------------------------------------------

# One operation of a block with L levels, ramp T, starting at S with everything at rest (VDD/2):
# the inputs ramp from VDD/2 to their levels over [S, S+T]; phase k (PC_k to VDD, NC_k to 0) over
# [S+kT, S+(k+1)T], right after phase k-1 reached the rail; all hold H; phase k ramps back over
# [E+(L-k)T, E+(L-k+1)T] with E = S+(L+1)T+H (the last level first); the inputs last, over
# [E+LT, E+(L+1)T]; rest H. H = max(T, hold_min). The outputs are sampled at E, the hold's end.
proc ox_bn_hold {T} { expr {max($T, $::ox_bn(hold_min))} }
proc ox_bn_op_time {nl T} { expr {2.0 * ($nl + 1) * $T + 2.0 * [ox_bn_hold $T]} }
proc ox_bn_t0 {} { return 1e-9 }
# PWL of a waveform resting at HALF, at V(j) in operation j between a ramp starting UP after the
# operation's start and one starting DOWN after it.
proc ox_bn_pwl {nl T half vs up down} {
    set per [ox_bn_op_time $nl $T]
    set p "0 $half"
    set j 0
    foreach v $vs {
        set s [expr {[ox_bn_t0] + $j * $per}]
        foreach {t x} [list [expr {$s + $up}] $half [expr {$s + $up + $T}] $v \
                            [expr {$s + $down}] $v [expr {$s + $down + $T}] $half] {
            append p " [ox_bn_fmt $t] $x"
        }
        incr j
    }
    return "PWL($p)"
}

# Deck of block BLK at CORNER: one copy of the block runs the operations of SEQ (input vectors,
# back to back, each from rest to rest) with ramp RAMP (s); time step at most RAMP/STEPS and
# hold/50. Measures for every operation j: each output at the hold's end (o<j>_<output>), the
# energy from the phases (e<j>) and from the VDD bias and the inputs (eb<j>), over the operation
# from rest to rest; and each output's residual at the end (r_<output>).
proc ox_bn_deck {blk corner seq ramp dir name {steps ""}} {
    global ox_bn
    if {$steps eq ""} { set steps $ox_bn(steps) }
    set vdd [dict get [ox_corner $corner] vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set nl [dict get $blk nlev]
    set T $ramp; set H [ox_bn_hold $T]
    set per [ox_bn_op_time $nl $T]
    set E [expr {($nl + 1) * $T + $H}]
    set inputs [dict get $blk inputs]
    set n [llength $inputs]
    set nop [llength $seq]
    set deck [ox_spice_header $corner gmin=$::ox_bennett(gmin) {*}$ox_bn(opts) acct]
    append deck "* [dict get $blk top] ([dict get $blk kind]): $nl levels, ramp [ox_bn_fmt $T] s, hold and rest [ox_bn_fmt $H] s,\n"
    append deck "* operations (vectors): $seq\n"
    append deck ".include [file normalize [dict get $blk file]]\n"
    set m [dict create VDD vdd VSS 0]
    set pw {}; set bw {}
    for {set l 1} {$l <= $nl} {incr l} {
        set down [expr {$E + ($nl - $l) * $T}]
        append deck "Vpc$l pc$l 0 [ox_bn_pwl $nl $T $half [lrepeat $nop $vdd] [expr {$l * $T}] $down]\n"
        append deck "Vnc$l nc$l 0 [ox_bn_pwl $nl $T $half [lrepeat $nop 0] [expr {$l * $T}] $down]\n"
        dict set m PC_$l pc$l; dict set m NC_$l nc$l
        lappend pw "v(pc$l)*i(Vpc$l)" "v(nc$l)*i(Vnc$l)"
    }
    append deck "Vvdd vdd 0 $vdd\n"
    lappend bw "v(vdd)*i(Vvdd)"
    set k [expr {$n - 1}]
    foreach p $inputs {
        set vs [lmap i $seq {expr {(($i >> $k) & 1) ? $vdd : 0}}]
        append deck "Vin_$p in_$p 0 [ox_bn_pwl $nl $T $half $vs 0 [expr {$E + $nl * $T}]]\n"
        dict set m $p in_$p
        lappend bw "v(in_$p)*i(Vin_$p)"
        incr k -1
    }
    foreach o [dict get $blk outputs] {
        dict set m $o out_$o
        append deck "Cl_$o out_$o 0 $ox_bn(load)\n"
    }
    append deck [ox_spice_inst Xblk [dict get $blk top] [dict get $blk pins] $m]
    append deck "Bp p 0 V=-([join $pw +])\nBq q 0 V=-([join $bw +])\n"
    for {set j 0} {$j < $nop} {incr j} {
        set s [expr {[ox_bn_t0] + $j * $per}]
        set f [ox_bn_fmt $s]; set t [ox_bn_fmt [expr {$s + $per}]]
        append deck ".meas tran e$j INTEG v(p) FROM=$f TO=$t\n"
        append deck ".meas tran eb$j INTEG v(q) FROM=$f TO=$t\n"
        foreach o [dict get $blk outputs] {
            append deck ".meas tran o${j}_$o FIND v(out_$o) AT=[ox_bn_fmt [expr {$s + $E}]]\n"
        }
    }
    set tend [expr {[ox_bn_t0] + $nop * $per}]
    foreach o [dict get $blk outputs] {
        append deck ".meas tran r_$o FIND v(out_$o) AT=[ox_bn_fmt $tend]\n"
    }
    set mstep [expr {min($T / $steps, $H / 50.0)}]
    append deck ".tran [ox_bn_fmt $mstep] [ox_bn_fmt [expr {$tend + 1e-9}]] 0 [ox_bn_fmt $mstep]\n.end\n"
    return [list $dir $name $deck]
}

# Results of a Bennett deck of SEQ: a list, one dict per operation {vec i v {output V} e J eb J},
# and the residuals {output V} at the end: returns {ops residuals}.
proc ox_bn_parse {blk seq log where} {
    set vals [ox_spice_values $log]
    set ops {}
    set j 0
    foreach i $seq {
        set v [dict create]
        foreach o [dict get $blk outputs] { dict set v $o [ox_need $vals [string tolower o${j}_$o] $where] }
        lappend ops [dict create vec $i v $v e [ox_need $vals e$j $where] eb [ox_need $vals eb$j $where]]
        incr j
    }
    set r [dict create]
    foreach o [dict get $blk outputs] { dict set r $o [ox_need $vals [string tolower r_$o] $where] }
    return [list $ops $r]
}

# The decks' sequences: the vectors 0 .. 2^n-1 in order, in chunks of CHUNK, each chunk preceded
# by WARM warm-up operations of the vectors before it (cyclically), so that every counted operation
# starts from the rest state that the previous vectors of the sequence left. One warm-up is not
# enough: the deck starts from ngspice's operating point with everything at VDD/2, and at 1000 ns
# ramps the operation after a single warm-up took 17-18 % more energy than the same vector in the
# middle of a deck (vectors 8 and 24, decks of 8 against 16); the second operation after it was
# within 0.4 %.
proc ox_bn_sequences {n chunk {warm 2}} {
    set nv [expr {1 << $n}]
    set seqs {}
    for {set c 0} {$c < $nv} {incr c $chunk} {
        set s {}
        for {set w $warm} {$w > 0} {incr w -1} { lappend s [expr {($c + $nv - $w) % $nv}] }
        for {set i $c} {$i < min($c + $chunk, $nv)} {incr i} { lappend s $i }
        lappend seqs $s
    }
    return $seqs
}

# Swing judgement of one sample: EXPECT dict output -> 0/1, VOLTS dict output -> V. Y=1 at least
# FRAC of VDD, Y=0 at most (1 - FRAC) of VDD, inclusive (tech/signoff.tcl swing_min_fraction, as
# ox_sim_judge). Returns per output {output ok margin_V limit_V}, the margin positive inside.
proc ox_bn_judge {vdd frac expect volts} {
    set r {}
    dict for {o y} $expect {
        set v [dict get $volts $o]
        if {$y} {
            set lim [expr {$frac * $vdd}]; set mg [expr {$v - $lim}]
        } else {
            set lim [expr {(1.0 - $frac) * $vdd}]; set mg [expr {$lim - $v}]
        }
        # on the limit passes (1 nV for the rounding of FRAC * VDD)
        lappend r [list $o [expr {$mg >= -1e-9}] $mg $lim]
    }
    return $r
}

# Judge operations OPS (ox_bn_parse) against the RTL (EXPECT: per vector a dict output -> 0/1),
# at VDD and swing fraction FRAC; WHAT names the run. Returns {fails worst}: the failure texts
# (vector, output, its level, the voltage and the limit) and the worst-margin {margin_V text}
# (ox_bn_worst).
proc ox_bn_judge_ops {blk vdd frac expect ops what} {
    set inputs [dict get $blk inputs]
    set outputs [dict get $blk outputs]
    set n [llength $inputs]
    set fails {}; set samples {}
    foreach op $ops {
        set i [dict get $op vec]
        set vn "vector $i ([ox_vector_name $inputs [ox_vector_bits $i $n]])"
        foreach jr [ox_bn_judge $vdd $frac [lindex $expect $i] [dict get $op v]] {
            lassign $jr o ok mg lim
            set y [dict get [lindex $expect $i] $o]
            set txt [format "%s %s: %s (level %d) = %.4f V, RTL %s=%s, limit %s %.4f V" $what $vn \
                $o [dict get $blk outlev $o] [dict get $op v $o] $o $y [expr {$y ? ">=" : "<="}] $lim]
            if {!$ok} { lappend fails $txt }
            lappend samples [list $mg $i [lsearch -exact $outputs $o] $txt]
        }
    }
    return [list $fails [ox_bn_worst $samples]]
}

# The worst-margin sample of SAMPLES {margin_V vector output_index text}, by a fixed rule that tiny
# numeric differences (below the report's 0.01 mV) do not move: the lowest margin in units of
# 0.01 mV, then the lowest vector, then the output first in port order, then the first sample.
# Returns {margin_V text} (the unrounded margin), or {} without samples.
proc ox_bn_worst {samples} {
    if {![llength $samples]} { return {} }
    set keyed [lmap s $samples {list [expr {round([lindex $s 0] * 1e5)}] {*}$s}]
    set keyed [lsort -integer -index 2 [lsort -integer -index 3 $keyed]]
    set w [lindex [lsort -integer -index 0 $keyed] 0]
    return [list [lindex $w 1] [lindex $w 4]]
}

# ---- the kit twin ---------------------------------------------------------------------------

proc ox_bn_kit_dir {} { file join [ox_kit] libs.ref sky130_fd_sc_hd }

# yosys: RTL onto the sky130_fd_sc_hd tt Liberty (abc), no buffering, no ties. The oxrail cells the
# RTL instantiates (the conditional inverter, the TG multiplexer) are read with their behaviour from
# the cells' Verilog models CELLS (default build/views/oxrail.v) and flattened into the logic that
# abc maps. Returns the design dict of DIR/<top>_hd.v with the yosys area (stat -liberty) under key
# area_yosys.
proc ox_bn_kit_map {rtl top dir {cells ""}} {
    if {$cells eq ""} { set cells [ox_blk_models] }
    file mkdir $dir
    set lib [file join [ox_bn_kit_dir] lib $::ox_bn(kit_lib)]
    set out [file join $dir ${top}_hd.v]
    set s "read_liberty -lib $lib\nread_verilog [file normalize [ox_blk_need $cells {cell Verilog models}]]\n"
    append s "read_verilog [file normalize $rtl]\nsynth -flatten -top $top\n"
    append s "abc -liberty $lib\nopt_clean -purge\nstat -liberty $lib\ncheck -assert\n"
    append s "write_verilog -noattr -noexpr [file normalize $out]\n"
    ox_write [file join $dir kit_map.ys] $s
    ox_run $dir [file join $dir kit_map.log] yosys -q -l [file join $dir kit_map.stat] -s kit_map.ys
    set d [ox_bn_read_mapped $out]
    dict for {inst ic} [dict get $d insts] {
        if {![string match sky130_fd_sc_hd__* [lindex $ic 0]]} { error "$out: $inst is [lindex $ic 0], not a kit cell" }
    }
    return $d
}

# Kit deck: one copy of the kit-mapped design at tt, 1.8 V full rails (VPWR = VPB = VDD, VGND =
# VNB = 0), VECS applied in order, one vector an operation of TOP_S seconds, each input edge a
# linear ramp of the SDC's input transition / 0.6 (20-80 % -> 0-100 %). The last vector of VECS is
# applied first as a warm-up operation, so the measured sequence starts from its state. Measures
# every output at the end of each operation (k<j>_<output>) and the energy of all sources over the
# measured operations (ek: supply, ekin: inputs).
proc ox_bn_kit_deck {kd vecs top_s dir name {steps ""}} {
    global ox_bn
    if {$steps eq ""} { set steps $ox_bn(kit_steps) }
    set vdd [dict get [ox_corner tt] vdd]
    set kitnl [file join [ox_bn_kit_dir] spice sky130_fd_sc_hd.spice]
    set edge [expr {[ox_bn_sdc_input_transition] / 0.6}]
    set inputs [dict get $kd inputs]; set n [llength $inputs]
    set deck [ox_spice_header tt gmin=$::ox_bennett(gmin) {*}$ox_bn(kit_opts) acct]
    append deck "* [dict get $kd top] on sky130_fd_sc_hd, full rails $vdd V, operation [ox_bn_fmt $top_s] s, input edge [ox_bn_fmt $edge] s\n"
    append deck ".include $kitnl\nVvpwr vpwr 0 $vdd\n"
    set seq [concat [lindex $vecs end] $vecs]
    set t0 1e-9
    set pw [list "v(vpwr)*i(Vvpwr)"]
    set k [expr {$n - 1}]
    foreach p $inputs {
        set prev [expr {([lindex $seq 0] >> $k) & 1}]
        set pwl "0 [expr {$prev * $vdd}]"
        set j 0
        foreach i [lrange $seq 1 end] {
            set b [expr {($i >> $k) & 1}]
            set s [expr {$t0 + ($j + 1) * $top_s}]
            if {$b != $prev} {
                append pwl " [ox_bn_fmt $s] [expr {$prev * $vdd}] [ox_bn_fmt [expr {$s + $edge}]] [expr {$b * $vdd}]"
            }
            set prev $b; incr j
        }
        append deck "Vin_$p $p 0 PWL($pwl)\n"
        lappend pw "v($p)*i(Vin_$p)"
        incr k -1
    }
    set al [ox_bn_alias $kd]
    set ports [concat $inputs [dict get $kd outputs]]
    set pinsof [dict create]
    dict for {inst ic} [dict get $kd insts] {
        lassign $ic cell conns
        if {![dict exists $pinsof $cell]} { dict set pinsof $cell [ox_subckt_pins $kitnl $cell {VGND VNB VPB VPWR}] }
        set m [dict create VPWR vpwr VPB vpwr VGND 0 VNB 0]
        dict for {pin net} $conns {
            set c [ox_bn_canon $al $net]
            foreach p $ports { if {[ox_bn_canon $al $p] eq $c} { set c $p; break } }
            dict set m $pin [string map {\\ "" . _} $c]
        }
        append deck [ox_spice_inst X[string map {\\ "" . _ / _} $inst] $cell [dict get $pinsof $cell] $m]
    }
    foreach o [dict get $kd outputs] { append deck "Cl_$o $o 0 $ox_bn(load)\n" }
    append deck "Bk pk 0 V=-([join [lrange $pw 0 0] +])\nBkin pkin 0 V=-([join [lrange $pw 1 end] +])\n"
    set e1 [expr {$t0 + $top_s}]; set e2 [expr {$t0 + [llength $seq] * $top_s}]
    append deck ".meas tran ek INTEG v(pk) FROM=[ox_bn_fmt $e1] TO=[ox_bn_fmt $e2]\n"
    append deck ".meas tran ekin INTEG v(pkin) FROM=[ox_bn_fmt $e1] TO=[ox_bn_fmt $e2]\n"
    for {set j 0} {$j < [llength $vecs]} {incr j} {
        foreach o [dict get $kd outputs] {
            append deck ".meas tran k${j}_$o FIND v($o) AT=[ox_bn_fmt [expr {$t0 + ($j + 2) * $top_s - 1e-12}]]\n"
        }
    }
    set mstep [expr {$top_s / $steps}]
    append deck ".tran [ox_bn_fmt [expr {min($mstep, $edge / 10.0)}]] [ox_bn_fmt [expr {$e2 + 1e-12}]] 0 [ox_bn_fmt $mstep]\n.end\n"
    return [list $dir $name $deck]
}
proc ox_bn_kit_parse {kd vecs log where} {
    set vals [ox_spice_values $log]
    set v {}
    for {set j 0} {$j < [llength $vecs]} {incr j} {
        set d [dict create]
        foreach o [dict get $kd outputs] { dict set d $o [ox_need $vals [string tolower k${j}_$o] $where] }
        lappend v $d
    }
    return [dict create v $v ek [ox_need $vals ek $where] ekin [ox_need $vals ekin $where]]
}

# The SDC's input transition (ns -> s): block/oxrail.sdc set_input_transition.
proc ox_bn_sdc_input_transition {} {
    set f [file join $::ox_root block oxrail.sdc]
    if {![regexp -line {^\s*set_input_transition\s+([0-9.eE+-]+)} [ox_read $f] - t]} {
        error "$f: no set_input_transition"
    }
    return [expr {$t * 1e-9}]
}

# Cell area (um2) of every instance of DESIGN from the LEF SIZE of its macro.
proc ox_bn_area {design lef} {
    set a 0.0; set per [dict create]
    dict for {inst ic} [dict get $design insts] {
        set c [lindex $ic 0]
        if {![dict exists $per $c]} {
            lassign [dict get [ox_lef_macro $lef $c] size] w h
            dict set per $c [expr {$w * $h}]
        }
        set a [expr {$a + [dict get $per $c]}]
    }
    return $a
}
proc ox_bn_cell_counts {design} {
    set c [dict create]
    dict for {inst ic} [dict get $design insts] { dict incr c [string map {sky130_fd_sc_hd__ "" oxrail__ ""} [lindex $ic 0]] }
    return [lsort -stride 2 $c]
}

# ---- the flow ------------------------------------------------------------------------------

# Run decks JOBS (ox_spice_parallel) and time each from its deck's acct line (ngspice's
# "Total elapsed time"). Returns {logs seconds_per_deck}.
proc ox_bn_spice_jobs {n jobs} {
    set logs [ox_spice_parallel $n $jobs]
    set secs {}
    foreach l $logs {
        lappend secs [expr {[regexp -line {^Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $l - s] ? $s : 0}]
    }
    return [list $logs $secs]
}
# Wall time of decks lasting SECS, run in their order N at a time (ox_spice_parallel's schedule).
proc ox_bn_schedule {secs n} {
    set free [lrepeat $n 0.0]
    foreach s $secs {
        set free [lsort -real $free]
        lset free 0 [expr {[lindex $free 0] + $s}]
    }
    return [tcl::mathfunc::max {*}$free]
}

# The spec's ramps (s) and the check ramp, as the keys of the results.
proc ox_bn_ramps {} { lmap r $::ox_bennett(ramps_ns) {expr {$r / 1e9}} }
proc ox_bn_check_ramp {} { expr {double($::ox_bn(check_ramp))} }

proc ox_bn_default_lef {} {
    set b [file join $::ox_root build views oxrail.lef]
    return [expr {[file exists $b] ? $b : [file join $::ox_root views oxrail.lef]}]
}

# The whole flow. OPTS (dict; all but mapped optional):
#   mapped    the block mapped onto the oxrail cells (structural Verilog, yosys write_verilog)
#   levels    dict inst -> level (default: ox_blk_levels of the mapped netlist)
#   rtl       the RTL (default block/<top>.v: ox_blk_rtl), for the kit twin
#   model     the behavioural model (default block/<top>_model.v: ox_blk_model, module <top>_model),
#             every vector's expected outputs
#   gds       the merged block GDS: extracted with Magic (C); without it, the pre-layout netlist
#   celldirs  folders of <cell>.rc.spice (default build/cells)
#   lef       oxrail LEF for the cell areas (default build/views/oxrail.lef, else views/)
#   die       the block's die "W H" or "W x H" in um (reported when given)
#   out       run folder (default build/bennett)
#   jobs      ngspice runs at a time (default ox_nproc)
#   runs      dict corner -> ramps (s) simulated (default: tt every ramp of the spec's sweep, ss
#             check_ramp, as the report); the kit twin at the tt ramps
#   chunk, steps, kit_steps   override ::ox_bn
#   converge  1: also the energies at half the time step (Bennett and kit), for the report
# Returns a dict (see ox_bn_markdown); failures are listed under key fails, never raised.
proc ox_bn_run {opts} {
    global ox_bn
    set t_all [clock milliseconds]
    set o [dict merge [dict create rtl [ox_blk_rtl] model [ox_blk_model] gds "" \
        celldirs [list [file join $::ox_root build cells]] lef [ox_bn_default_lef] die "" \
        out [file join $::ox_root build bennett] jobs [ox_nproc] converge 0 levels ""] $opts]
    foreach k {chunk steps kit_steps} { if {[dict exists $o $k]} { set ox_bn($k) [dict get $o $k] } }
    set out [file normalize [dict get $o out]]
    file delete -force $out
    file mkdir $out
    set R [dict create opts $o fails {}]
    set design [ox_bn_read_mapped [dict get $o mapped]]
    set top [dict get $design top]
    set levels [dict get $o levels]
    if {$levels eq ""} { set levels [ox_blk_levels [dict get $o mapped]] }
    if {[dict get $o gds] ne ""} {
        set blk [ox_bn_extract [dict get $o gds] $design $levels [file join $out extract]]
    } else {
        set blk [ox_bn_prelayout $design $levels [dict get $o celldirs] [file join $out prelayout $top.spice]]
    }
    dict set R blk $blk
    dict set R cells [ox_bn_cell_counts $design]
    dict set R percell_levels [lmap l [lsort -integer -unique [dict values $levels]] {
        list $l [llength [lsearch -all -exact [dict values $levels] $l]]}]
    set inputs [dict get $blk inputs]; set outputs [dict get $blk outputs]
    set n [llength $inputs]
    set expect [ox_bn_rtl_eval [dict get $o model] ${top}_model $inputs $outputs [file join $out rtl]]
    dict set R expect $expect

    # the kit twin: mapped, checked in iverilog against the RTL
    set kd [ox_bn_kit_map [dict get $o rtl] $top [file join $out kit]]
    dict set R kit_cells [ox_bn_cell_counts $kd]
    set kv [file join [ox_bn_kit_dir] verilog]
    set kexp [ox_bn_rtl_eval [file join $out kit ${top}_hd.v] $top $inputs $outputs [file join $out kit] \
        [list [file join $kv primitives.v] [file join $kv sky130_fd_sc_hd.v]] {FUNCTIONAL UNIT_DELAY=#1}]
    set kbad {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        if {[lindex $kexp $i] ne [lindex $expect $i]} { lappend kbad "vector $i: kit netlist [lindex $kexp $i], RTL [lindex $expect $i]" }
    }
    dict set R kit_verilog [expr {[llength $kbad] ? [join $kbad {; }] : "all [expr {1 << $n}] vectors match the RTL"}]
    foreach b $kbad { dict lappend R fails "kit netlist in iverilog: $b" }

    # areas
    dict set R area [ox_bn_area $design [dict get $o lef]]
    dict set R kit_area [ox_bn_area $kd [file join [ox_bn_kit_dir] lef sky130_fd_sc_hd.lef]]

    # decks: each corner of runs at its ramps (default: tt at every ramp of the sweep, ss at check_ramp);
    # the kit at each tt ramp's operation time; with converge, tt and the kit at half the step too.
    set runs [expr {[dict exists $o runs] ? [dict get $o runs] : [dict create tt [ox_bn_ramps] ss [list [ox_bn_check_ramp]]]}]
    set ramps [expr {[dict exists $runs tt] ? [dict get $runs tt] : {}}]
    set seqs [ox_bn_sequences $n $ox_bn(chunk) $ox_bn(warm)]
    set nl [dict get $blk nlev]
    set vecs {}; for {set i 0} {$i < (1 << $n)} {incr i} { lappend vecs $i }
    set jobs {}; set what {}
    set variants [expr {[dict get $o converge] ? {1 2} : {1}}]
    foreach f $variants {
        foreach corner $::ox_corner_order {
            if {![dict exists $runs $corner] || ($f > 1 && $corner ne "tt")} continue
            foreach T [dict get $runs $corner] {
                set c 0
                foreach s $seqs {
                    lappend jobs [ox_bn_deck $blk $corner $s $T [file join $out $corner] bn_[format %g [expr {$T * 1e9}]]ns_${c}_s$f \
                        [expr {$ox_bn(steps) * $f}]]
                    lappend what [list bn $corner $T $f $s]
                    incr c
                }
            }
        }
        foreach T $ramps {
            set top_s [ox_bn_op_time $nl $T]
            lappend jobs [ox_bn_kit_deck $kd $vecs $top_s [file join $out kit] kit_[format %g [expr {$T * 1e9}]]ns_s$f \
                [expr {$ox_bn(kit_steps) * $f}]]
            lappend what [list kit tt $T $f $vecs]
        }
    }
    # longest first: the slowest ramps' decks are not the longest; order as built (Bennett first)
    lassign [ox_bn_spice_jobs [dict get $o jobs] $jobs] logs secs
    dict set R deck_secs $secs
    foreach w $what job $jobs log $logs {
        lassign $w kind corner T f seq
        set where [file join [lindex $job 0] [lindex $job 1].sp]
        if {$kind eq "bn"} {
            lassign [ox_bn_parse $blk $seq $log $where] ops res
            set prev [expr {[dict exists $R bn $corner $T $f] ? [dict get $R bn $corner $T $f] : {}}]
            dict set R bn $corner $T $f [linsert $prev end [list $ops $res]]
        } else {
            dict set R kit $T $f [ox_bn_kit_parse $kd $seq $log $where]
        }
    }
    # judge every operation; energies of the counted operations (warm-ups left out)
    foreach corner [dict keys [dict get $R bn]] {
        set vdd [dict get [ox_corner $corner] vdd]
        dict for {T byf} [dict get $R bn $corner] {
            dict for {f runs} $byf {
                set ops {}; set resid {}
                foreach run $runs {
                    lassign $run rops res
                    lappend ops {*}$rops
                    dict for {oo v} $res { lappend resid $v }
                    foreach op [lrange $rops $ox_bn(warm) end] { dict set R energy $corner $T $f [dict get $op vec] [list [dict get $op e] [dict get $op eb]] }
                }
                lassign [ox_bn_judge_ops $blk $vdd $::ox_bennett(swing_min_fraction) $expect $ops \
                    "$corner ramp [format %g [expr {$T * 1e9}]] ns"] fails worst
                dict set R judge $corner $T $f [dict create nops [llength $ops] fails $fails worst $worst \
                    resid [list [tcl::mathfunc::min {*}$resid] [tcl::mathfunc::max {*}$resid]]]
                dict set R fails [concat [dict get $R fails] $fails]
            }
        }
    }
    # the kit's outputs at full rails (Y=1 above 90 %, Y=0 below 10 % of VDD, as ox_sim_judge)
    set vdd [dict get [ox_corner tt] vdd]
    dict for {T byf} [dict get $R kit] {
        dict for {f k} $byf {
            set bad {}
            foreach i $vecs v [dict get $k v] {
                dict for {oo x} $v {
                    set y [dict get [lindex $expect $i] $oo]
                    if {($y && !($x > $::ox_sim(full_hi) * $vdd)) || (!$y && !($x < (1 - $::ox_sim(full_hi)) * $vdd))} {
                        lappend bad [format "kit ramp %g ns vector %d: %s = %.4f V, RTL %s=%s" [expr {$T * 1e9}] $i $oo $x $oo $y]
                    }
                }
            }
            dict set R kit $T $f fails $bad
            dict set R fails [concat [dict get $R fails] $bad]
        }
    }
    dict set R jobs [dict get $o jobs]
    dict set R wall [expr {([clock milliseconds] - $t_all) / 1000.0}]
    dict set R sched2 [ox_bn_schedule $secs 2]
    dict set R sched8 [ox_bn_schedule $secs 8]
    return $R
}

# Mean energy (J) per operation at CORNER, ramp T, step variant F: {total phases}.
# The sums run in vector order, whatever order the decks' results were filed in.
proc ox_bn_mean_energy {R corner T {f 1}} {
    set tot {}; set ph {}
    set byvec [dict get $R energy $corner $T $f]
    foreach i [lsort -integer [dict keys $byvec]] {
        set e [dict get $byvec $i]
        lappend tot [expr {[lindex $e 0] + [lindex $e 1]}]; lappend ph [lindex $e 0]
    }
    return [list [expr {[tcl::mathop::+ {*}$tot] / [llength $tot]}] [expr {[tcl::mathop::+ {*}$ph] / [llength $ph]}] \
        [tcl::mathfunc::min {*}$tot] [tcl::mathfunc::max {*}$tot]]
}
proc ox_bn_kit_energy {R T {f 1}} {
    set k [dict get $R kit $T $f]
    set nv [llength [dict get $k v]]
    return [list [expr {([dict get $k ek] + [dict get $k ekin]) / $nv}] [expr {[dict get $k ek] / $nv}]]
}

# ---- the report ----------------------------------------------------------------------------

proc ox_bn_ns {T} { format %g [expr {$T * 1e9}] }
proc ox_bn_rel {f} { string map [list $::ox_root/ ""] $f }

# Markdown sections for reports/block.md from a result of ox_bn_run.
proc ox_bn_markdown {R} {
    global ox_bn
    set blk [dict get $R blk]
    set o [dict get $R opts]
    set top [dict get $blk top]
    set nl [dict get $blk nlev]
    set vdd [dict get [ox_corner tt] vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set n [llength [dict get $blk inputs]]
    set nv [expr {1 << $n}]
    set md "## Bennett-clocked simulation of $top\n\n"
    append md "Generated by `ox_bn_run` and `ox_bn_markdown` (block/bennett.tcl); every figure is from that run (ngspice, one thread a deck;\n"
    append md "the decks and their results do not depend on how many run at a time).\n\n"
    if {[dict get $blk kind] eq "extracted"} {
        append md "Netlist: Magic's flat extraction of [ox_bn_rel [dict get $o gds]] with parasitic capacitance (ports kept).\n"
    } else {
        append md "Netlist: pre-layout, [ox_bn_rel [dict get $o mapped]] expanded with the cells' extracted R+C netlists (<cell>.rc.spice);\n"
        append md "no wiring parasitics between the cells.\n"
    }
    append md "[dict get $blk ncells] cells ([join [lmap {c k} [dict get $R cells] {string cat "$k $c"}] {, }]) on $nl levels\n"
    append md "(cells a level: [join [lmap p [dict get $R percell_levels] {string cat [lindex $p 0] ": " [lindex $p 1]}] {, }]), each level one row with its phase pair PC_k / NC_k\n"
    append md "(a two-level cell of level k has its level-1 half on row k-1's pair; a level-0 multiplexer, no device on its clocks, is in the row of its data).\n"
    append md "Outputs and their levels: [join [lmap {k l} [dict get $blk outlev] {string cat "$k $l"}] {, }].\n\n"
    append md "One operation, from rest to rest: everything rests at VDD/2 ($half V at tt); the inputs (level 0) ramp to their values;\n"
    append md "phase k (PC_k to VDD, NC_k to 0) ramps out right after phase k-1 reached the rail; all hold; the phases ramp back in\n"
    set hold [expr {$ox_bn(hold_min) > 0 ? "max(T, [ox_bn_ns $ox_bn(hold_min)] ns)" : "T"}]
    append md "reverse order, the inputs last; rest. Ramp T, hold and rest $hold: an operation lasts\n"
    append md "2 ($nl + 1) T + 2 $hold. [format %g [expr {$ox_bn(load) * 1e15}]] fF on each output. The outputs are sampled at the end of the hold and judged against\n"
    append md "the behavioural model ([ox_bn_rel [dict get $o model]] in iverilog): 1 at least [format %g $::ox_bennett(swing_min_fraction)] VDD, 0 at most [format %g [expr {1 - $::ox_bennett(swing_min_fraction)}]] VDD (tech/signoff.tcl).\n"
    append md "The $nv vectors run in order (vector i: [join [dict get $blk inputs] {, }], the first the most significant bit), $ox_bn(chunk) back to back\n"
    append md "a deck, each deck after $ox_bn(warm) warm-up operations of the vectors before its first (judged, not counted in the energy).\n"
    append md "Time step at most T/$ox_bn(steps); ngspice options [join $ox_bn(opts) { }] gmin=$::ox_bennett(gmin).\n\n"
    append md "| corner | ramp ns | operations judged | result | worst margin | residual outputs V |\n|---|---|---|---|---|---|\n"
    foreach corner [dict keys [dict get $R judge]] {
        dict for {T byf} [dict get $R judge $corner] {
            set j [dict get $byf 1]
            set c [ox_corner $corner]
            set res [expr {[llength [dict get $j fails]] ? "FAIL: [llength [dict get $j fails]] outputs, first: [lindex [dict get $j fails] 0]" : "all match"}]
            lassign [dict get $j worst] mg txt
            lassign [dict get $j resid] rmin rmax
            append md [format "| %s (%s V, %s C) | %s | %d | %s | %.2f mV: %s | %.3f .. %.3f |\n" $corner [dict get $c vdd] [dict get $c temp] \
                [ox_bn_ns $T] [dict get $j nops] $res [expr {$mg * 1e3}] $txt $rmin $rmax]
        }
    }
    append md "\nResidual: each deck's outputs after its last operation, clocks back at VDD/2 (measured, not judged).\n\n"

    append md "## Energy per operation: Bennett block beside the kit (tt)\n\n"
    append md "Bennett: energy from all sources (every PC_k and NC_k, the VDD bias and the input sources) over one operation,\n"
    append md "rest to rest, so stored energy cancels and what remains is dissipated; mean over the $nv vectors (min and max beside).\n"
    set kd [dict get $R kit_cells]
    append md "Kit: the same RTL ([ox_bn_rel [dict get $o rtl]], the oxrail cells it instantiates read with their behaviour from [ox_bn_rel [ox_blk_models]])\n"
    append md "mapped by yosys (abc) onto sky130_fd_sc_hd ($ox_bn(kit_lib)): [join [lmap {c k} $kd {string cat "$k $c"}] {, }],\n"
    append md "no buffers or ties needed; simulated from the kit's SPICE netlists at $vdd V full rails, the same vectors in the same order\n"
    append md "(vector [expr {$nv - 1}] first as a warm-up), one vector an operation of the Bennett operation's length, each input edge\n"
    append md "[format %g [expr {[ox_bn_sdc_input_transition] * 1e9}]] ns 20-80 % (block/oxrail.sdc), the same loads; energy from the supply and the inputs over the $nv operations / $nv;\n"
    append md "time step at most the operation / $ox_bn(kit_steps), options [join $ox_bn(kit_opts) { }] gmin=$::ox_bennett(gmin).\n\n"
    append md "| ramp ns | operation ns | Bennett fJ/op | of it PC+NC fJ | min .. max fJ | kit fJ/op | Bennett/kit |\n|---|---|---|---|---|---|---|\n"
    dict for {T byf} [dict get $R energy tt] {
        lassign [ox_bn_mean_energy $R tt $T] e eph emin emax
        lassign [ox_bn_kit_energy $R $T] ek
        append md [format "| %s | %g | %.4g | %.4g | %.4g .. %.4g | %.4g | %.4g |\n" [ox_bn_ns $T] [expr {[ox_bn_op_time $nl $T] * 1e9}] \
            [expr {$e * 1e15}] [expr {$eph * 1e15}] [expr {$emin * 1e15}] [expr {$emax * 1e15}] [expr {$ek * 1e15}] [expr {$e / $ek}]]
    }
    set rns {}; set es {}
    dict for {T byf} [dict get $R energy tt] { lappend rns [expr {$T * 1e9}]; lappend es [lindex [ox_bn_mean_energy $R tt $T] 0] }
    if {[llength $rns] > 1} {
        set bad [ox_energy_falls $rns $es $::ox_bennett(falls_through_ns)]
        append md "\nThe Bennett energy per operation [expr {[llength $bad] ? "does NOT fall at every step up to $::ox_bennett(falls_through_ns) ns: [join $bad {; }]" : "falls at every ramp step up to $::ox_bennett(falls_through_ns) ns (tech/signoff.tcl)"}].\n"
    }
    set kf [dict get $R kit]
    set kbad {}
    dict for {T byf} $kf { dict for {f k} $byf { lappend kbad {*}[dict get $k fails] } }
    append md "\nKit netlist against the RTL: iverilog with the kit's Verilog models: [dict get $R kit_verilog]; in ngspice at full rails\n"
    append md "(1 above [format %g $::ox_sim(full_hi)] VDD, 0 below [format %g [expr {1 - $::ox_sim(full_hi)}]] VDD at the end of each operation, every ramp's run): "
    append md "[expr {[llength $kbad] ? "FAIL: [join $kbad {; }]" : "all $nv vectors match"}].\n"
    if {[dict exists $R energy tt [lindex [dict keys [dict get $R energy tt]] 0] 2]} {
        append md "\nConvergence (the same runs at half the time step: T/[expr {2 * $ox_bn(steps)}], the kit's operation / [expr {2 * $ox_bn(kit_steps)}]):\n\n"
        append md "| ramp ns | Bennett fJ/op | at half step | change | kit fJ/op | at half step | change |\n|---|---|---|---|---|---|---|\n"
        dict for {T byf} [dict get $R energy tt] {
            set e1 [lindex [ox_bn_mean_energy $R tt $T 1] 0]; set e2 [lindex [ox_bn_mean_energy $R tt $T 2] 0]
            set k1 [lindex [ox_bn_kit_energy $R $T 1] 0]; set k2 [lindex [ox_bn_kit_energy $R $T 2] 0]
            append md [format "| %s | %.4g | %.4g | %+.2f %% | %.4g | %.4g | %+.2f %% |\n" [ox_bn_ns $T] [expr {$e1 * 1e15}] [expr {$e2 * 1e15}] \
                [expr {($e2 / $e1 - 1) * 100}] [expr {$k1 * 1e15}] [expr {$k2 * 1e15}] [expr {($k2 / $k1 - 1) * 100}]]
        }
    }
    append md "\n## Areas\n\n| block | cells | cell area um2 |\n|---|---|---|\n"
    append md [format "| oxrail (%s) | %s | %.2f |\n" [ox_bn_rel [dict get $o lef]] [join [lmap {c k} [dict get $R cells] {string cat "$k $c"}] {, }] [dict get $R area]]
    append md [format "| sky130_fd_sc_hd (kit LEF) | %s | %.2f |\n" [join [lmap {c k} $kd {string cat "$k $c"}] {, }] [dict get $R kit_area]]
    append md [format "\nCell area oxrail / kit: %.2f (sum of the LEF SIZE of the mapped instances; taps and fill not counted).\n" [expr {[dict get $R area] / [dict get $R kit_area]}]]
    if {[dict get $o die] ne ""} {
        lassign [regexp -all -inline {[0-9.]+} [dict get $o die]] w h
        append md [format "oxrail block die: %s x %s um = %.2f um2.\n" $w $h [expr {$w * $h}]]
    }
    return $md
}

# The run's times, for the terminal or a log (never for a committed report: they depend on the
# machine and on how many decks ran at a time).
proc ox_bn_run_times {R} {
    set secs [dict get $R deck_secs]
    return [format "Bennett flow: %.1f s wall with %d decks at a time; %d ngspice decks, %.0f s of ngspice in all (their own elapsed times), the longest %.1f s; run in order 2 and 8 at a time they would take %.0f s and %.0f s" \
        [dict get $R wall] [dict get $R jobs] [llength $secs] [tcl::mathop::+ {*}$secs] [tcl::mathfunc::max {*}$secs] \
        [dict get $R sched2] [dict get $R sched8]]
}

# The energies of markdown text MD (the table of ox_bn_markdown): dict ramp_ns -> {bennett_fJ kit_fJ}.
proc ox_bn_md_energies {md} {
    set d [dict create]; set in 0
    foreach line [split $md \n] {
        if {[string match "| ramp ns | operation ns | Bennett fJ/op |*" $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        dict set d [lindex $c 0] [list [lindex $c 2] [lindex $c 5]]
    }
    if {![dict size $d]} { error "no energy table (| ramp ns | operation ns | Bennett fJ/op | ...)" }
    return $d
}

# Compare the energies of result R with those of markdown MD at the ramps R ran: each within TOL
# (relative) plus half the last printed digit. Returns the failure texts (empty: all agree), naming
# ramp and figure.
proc ox_bn_energy_compare {R md tol} {
    set rep [ox_bn_md_energies $md]
    set fails {}
    dict for {T byf} [dict get $R energy tt] {
        set r [ox_bn_ns $T]
        if {![dict exists $rep $r]} { lappend fails "ramp $r ns: not in the report"; continue }
        lassign [dict get $rep $r] rb rk
        set b [expr {[lindex [ox_bn_mean_energy $R tt $T] 0] * 1e15}]
        set k [expr {[lindex [ox_bn_kit_energy $R $T] 0] * 1e15}]
        foreach name {Bennett kit} x [list $b $k] y [list $rb $rk] {
            if {![string is double -strict $y]} { lappend fails "ramp $r ns $name: report value '$y' is not a number"; continue }
            # half a unit of the 4th significant digit the report prints
            set half [expr {$y == 0 ? 0 : 0.5 * pow(10, floor(log10(abs($y))) - 3)}]
            set lim [expr {$tol * abs($x) + $half}]
            if {abs($y - $x) > $lim} {
                lappend fails [format "ramp %s ns %s energy: report %s fJ, re-run %.5g fJ (%+.2f %%, limit %.3g fJ)" $r $name $y $x \
                    [expr {($y / $x - 1) * 100}] $lim]
            }
        }
    }
    return $fails
}

# ---- command line --------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ox_kit
    set o [dict create]
    set md ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -j       { dict set o jobs [lindex $argv [incr i]] }
            -mapped  { dict set o mapped [file normalize [lindex $argv [incr i]]] }
            -cells   { dict lappend o celldirs [file normalize [lindex $argv [incr i]]] }
            -gds     { dict set o gds [file normalize [lindex $argv [incr i]]] }
            -levels  { dict set o levels [ox_blk_read_levels [lindex $argv [incr i]]] }
            -die     { dict set o die [lindex $argv [incr i]] }
            -out     { dict set o out [lindex $argv [incr i]] }
            -md      { set md [lindex $argv [incr i]] }
            -converge { dict set o converge 1 }
            -chunk - -steps - -kit_steps { dict set o [string range $a 1 end] [lindex $argv [incr i]] }
            default  { puts stderr "bennett.tcl: unknown argument '$a'"; exit 1 }
        }
    }
    if {![dict exists $o mapped]} { puts stderr "bennett.tcl: -mapped FILE is required"; exit 1 }
    set R [ox_bn_run $o]
    set text [ox_bn_markdown $R]
    if {$md ne ""} { ox_write $md $text; puts "wrote $md" } else { puts $text }
    foreach f [dict get $R fails] { puts "FAIL $f" }
    puts [ox_bn_run_times $R]
    exit [expr {[llength [dict get $R fails]] ? 2 : 0}]
}
