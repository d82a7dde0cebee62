# oxrail tests/bench: independent SPICE benches for the Liberty views and reports/characterisation.md,
# the simulation half (compare.tcl, which sources this file, reads the files under test and compares).
#
# Shares no code with char/ or scripts/sim.tcl. From the project it uses only ox_read, ox_write, ox_kit,
# ox_cells, ox_spice_models_include and ox_spice_models_fit (scripts/oxrail.tcl, the latter two from
# scripts/spice_models.tcl: the kit's model include, and the full library for a deck naming a device it
# does not hold), ox_spice_acct and ox_ledger_add (the ngspice ledger: counts, no value), and the values
# of tech/signoff.tcl (ox_corners, ox_corner_order, ox_limit, ox_conv, ox_bennett). Everything else is
# here: cell and function readers, the side states of every input, deck writers, a parallel ngspice
# runner and a parser of its output. What is simulated (the table points, each pin's own limits, the
# report's kit cells and ramps) comes as a plan from compare.tcl (bn_plan), so that this file reads no
# file under test.
#
# Sections:
#   1. definitions (the library's claimed bench definitions)
#   2. cells, functions, vectors, side states and arc states (cells.tcl)
#   3. deck writers: timing (.tran + .meas), leakage (.op + print), Bennett (.tran + control-mode meas)
#   4. runner and output parser
#   5. simulation of a plan and its results (a Tcl dict, saved to build/tests/bench/results.tcl)

# ---------------------------------------------------------------------------------------------------
# 1. Definitions
# ---------------------------------------------------------------------------------------------------
# Timing bench (clocks held at full rails): each edge of the related input from the operating point with
# the input at its level before the edge (held there for ever: a series stack's inner node has leaked to
# its steady state, the slowest history, ../shared/cases/c-3-nor2-stack-history), the edge at t1 and its
# window [t1, t1 + win]. Input ramps are linear; 0-100 % lasts slew/0.6 (slew is the 20-80 % time). Input
# capacitance at ref_slew / ref_load, integrated over the ramp only.
array set bn {
    t1          1e-9
    win         10e-9
    ref_slew    0.05
    ref_load    0.005
    b_t0        1e-9
    b_hold      10e-9
    b_rest      10e-9
    b_load      5e-15
    b_cycles    2
    min_short   0.8
    min_long    1.25
}
# Time step control. Timing decks: max step = the deck's shortest input ramp (0-100 %) / bn(t_div).
# Bennett decks: max step = the deck's shortest clock ramp / bn(b_div), with tight tolerances bn(b_opts)
# (the dissipated energy is a small difference of large reactive flows). Where that step is longer than
# b_hold / (b_div / 10) (ramps over 100 ns), every clock and driven input takes extra points on its PWL
# (on the line it already follows, so the waveform is the same), graded from each corner: that step, then
# twice it, four times ... up to the max step (bn_pwl_graded). ngspice stops at every PWL point and steps
# on from it at a tenth of the gap to the next, so each corner (ramp start and end, hold, rest) is resolved
# as finely as by a max step of b_hold / (b_div / 10) over the whole deck, while a microsecond ramp is
# crossed in about b_div steps instead of T / 0.25 ns. Measured, one copy a deck, dissipated energy at a
# 0.25 ns max step over the whole deck / graded: inv_1 A=0 at 13.13 us 0.4176 / 0.4168 aJ (210357 / 2161
# time points); nor2_1 A=1,B=0 at 36.99 us 57.365 / 57.315 aJ (592131 / 2183); mux2_1 A0=1,A1=1,S=1 at
# 16.78 us 0.1956 / 0.1983 aJ; nor2_1 A=0,B=0 at 11.46 us 1.0098 / 1.0078 aJ; cinv_1 A=0,C=1 at 1178 ns
# 19.332 / 19.315 aJ. Without the graded points (the max step alone, T / 400) the same copies came out
# 0.4403, 57.274, 0.2656, 0.7660 and 19.483 aJ. A graded deck takes b_graded times the divisor (T / 800,
# points from 0.125 ns): at T / 400 a one-off halved-step re-run of every deck moved two values past half
# their gate, nor2_1 A=1,B=1 "of it PC + NC" at 1000 ns in its 4-vector deck (0.0896 aJ at T / 400,
# 0.0642 at T / 800, 0.0702 at T / 1600; alone in a deck 0.0718, 0.0678, 0.0690) and cinv_1 A=1,C=1's at
# 555.4 ns (5.644, 5.684 aJ). The stage halves both steps (b_div x 2 halves the graded points' first step
# too) on the hardest decks of each kind of cell (bn_conv_cells) and reports how far every value moves
# (tests/stage_bench.tcl).
set bn(t_div) 20
# Copies (items) of a timing deck at most: a cell's items at a corner in decks of this many, in order (the
# cinv's 30 copies, 60 instances, in one deck took several times the time of the same work in small decks).
set bn(t_copies) 4
# Newton iterations of a timing deck's operating point (ngspice's itl1, default 100): with 100 the ff NOR2
# deck's dynamic gmin stepping gave up and ngspice fell back to a transient op, which leaves a series
# stack's inner node short of its DC state (A->Y cell_rise 0.8 % fast at 0.01 ns / 0.5 fF); with 1000 it
# converges (bn_result_timing refuses a deck whose operating point fell back).
set bn(op_itl) 1000
set bn(b_div) 400
set bn(b_graded) 2
set bn(b_opts) {reltol=1e-6 abstol=1e-15 vntol=1e-8 chgtol=1e-19}
# Bennett decks: ramps grouped so that a deck's longest ramp is at most b_group times its shortest: each
# ramp of the sweep (3x apart) a deck of its own with every vector of the cell, and a minimum-energy ramp T
# with its neighbours 0.8 T and 1.25 T (1.5625 x apart) one deck; every copy of a deck runs the deck's
# steps for as long as its longest ramp's cycles, so the ramps of a deck are kept close (the cinv's 12 copies
# of 1 to 10 ns in one deck ran over 20 min, each copy alone 5 s: every copy's corners hold the step of the
# whole deck down).
set bn(b_group) 1.6

# ---------------------------------------------------------------------------------------------------
# 2. Cells, functions, vectors, side states and arc states: cells.tcl
# ---------------------------------------------------------------------------------------------------
source [file join [file dirname [info script]] cells.tcl]

# ---------------------------------------------------------------------------------------------------
# 3. Deck writers. Each returns a dict: name, text, and what the parser needs.
# ---------------------------------------------------------------------------------------------------
proc bn_num {x} { return [format %.9g $x] }
proc bn_key {x} { return [format %.6g $x] }

proc bn_header {corner title opts} {
    set c $::ox_corners($corner)
    set t "* oxrail tests/bench: $title ([dict get $c name])\n"
    append t ".include \"[bn_models [dict get $c models]]\"\n"
    append t ".temp [dict get $c temp]\n"
    append t ".options gmin=$::ox_bennett(gmin) $opts\n"
    return $t
}

# Subcircuit call: instance X of cell C, NODES: pin -> node.
proc bn_inst {x c nodes} {
    set l "X$x"
    foreach p [dict get $c pins] {
        if {![dict exists $nodes $p]} { error "bench: no node for pin $p of [dict get $c name]" }
        append l " " [dict get $nodes $p]
    }
    return "$l [dict get $c name]\n"
}

proc bn_includes {cells {key netlist}} {
    set t ""
    foreach nl [lsort -unique [lmap c $cells {dict get [bn_cell $c] $key}]] { append t ".include \"$nl\"\n" }
    return $t
}

# Timing deck at CORNER: ITEMS is a list of {cell pin vec slew_ns load_pf what}, one independent copy
# each (bn_timing_copy): input PIN of CELL switching in side state VEC (bn_sides) at that slew and load;
# WHAT is `arc` (Y switches: delays, transitions, energies and the input charge) or `cap` (Y does not
# switch: the input charge alone). DIV: max step = shortest ramp / DIV (from MINSLEW, ns, when given:
# every timing deck of a run takes the step of the smallest slew of all).
proc bn_deck_timing {name corner items div {minslew ""}} {
    global bn
    set txt [bn_header $corner "timing $name" "itl1=$bn(op_itl)"]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]]]
    append txt "Vbias vbias 0 [dict get $::ox_corners($corner) vdd]\n"
    set minramp [expr {$minslew eq "" ? Inf : [bn_ramp $minslew]}]
    set k 0
    foreach it $items {
        set minramp [expr {min($minramp, [bn_ramp [lindex $it 3]])}]
        append txt [bn_timing_copy $k $corner $it]
        incr k
    }
    set tmax [expr {$minramp / $div}]
    set tend [expr {$bn(t1) + $bn(win)}]
    append txt ".tran [bn_num $tmax] [bn_num $tend] 0 [bn_num $tmax]\n.end\n"
    return [dict create name $name kind timing corner $corner items $items tmax $tmax text $txt \
        work [bn_work $items [expr {$tend / $tmax}]]]
}
# The 0-100 % time (s) of a linear input ramp of 20-80 % slew SLEW (ns).
proc bn_ramp {slew} { expr {$slew * 1e-9 / (($::ox_conv(slew_upper_pct) - $::ox_conv(slew_lower_pct)) / 100.0)} }

# Copy K of a timing deck at CORNER for item IT (see bn_deck_timing): two instances of the cell, one for
# each input edge E (1 rising, 2 falling), each starting from the operating point with the input at its
# level before the edge (as if held there for ever) and ramping at t1; in each its own input source, a
# complement partner's source with the opposite ramp, power clock sources (every PCk at VDD, every NCk at
# 0: full rails), the other inputs held at the side state's levels, the load; and its measurements: the
# input charge kKqE over the ramp, and for an arc the delay kKdE and transition kKsE of Y's edge and each
# clock's charge kKeE<sfx> over the edge's window.
proc bn_timing_copy {k corner it} {
    global bn
    lassign $it cell pin vec slew load what
    set c [bn_cell $cell]
    set st [bn_state $c $pin $vec]
    if {$what ni {arc cap}} { error "bench: timing item $it: '$what' is neither arc nor cap" }
    if {$what eq "arc" && [dict get $st sense] eq ""} { error "bench: $cell input $pin does not switch Y in side state [dict get $st when]" }
    set vdd [dict get $::ox_corners($corner) vdd]
    set t1 $bn(t1); set ramp [bn_ramp $slew]
    set mid [expr {$vdd * $::ox_conv(delay_pct) / 100.0}]
    set lo [expr {$vdd * $::ox_conv(slew_lower_pct) / 100.0}]
    set hi [expr {$vdd * $::ox_conv(slew_upper_pct) / 100.0}]
    set partner [dict get $st partner]
    set y1 [string toupper [dict get $st ydir_rise]]
    set txt "* copy $k: $cell $pin side state $vec ([dict get $st when]) slew $slew ns load $load pF ($what)\n"
    foreach e {1 2} v0 [list 0 $vdd] idir {RISE FALL} ydir [list $y1 [expr {$y1 eq "RISE" ? "FALL" : "RISE"}]] {
        set x ${k}_$e
        set v1 [expr {$vdd - $v0}]
        append txt "Vi$x i$x 0 PWL(0 $v0 [bn_num $t1] $v0 [bn_num [expr {$t1 + $ramp}]] $v1)\n"
        set nodes [dict create [dict get $c nwell] vbias [dict get $c pwell] 0 [dict get $c out] y$x $pin i$x]
        if {$partner ne ""} {
            append txt "Vic$x ic$x 0 PWL(0 $v1 [bn_num $t1] $v1 [bn_num [expr {$t1 + $ramp}]] $v0)\n"
            dict set nodes $partner ic$x
        }
        set j 0
        foreach pr [dict get $c phases] {
            set sx [bn_sfx $c $j]
            append txt "Vp$x$sx p$x$sx 0 $vdd\n"
            dict set nodes [lindex $pr 0] p$x$sx
            dict set nodes [lindex $pr 1] 0
            incr j
        }
        foreach p [dict get $c inputs] b [dict get $st side] {
            if {$p ne $pin && $p ne $partner} { dict set nodes $p [expr {$b ? "vbias" : "0"}] }
        }
        append txt [bn_inst $x $c $nodes]
        append txt "Cl$x y$x 0 [bn_num [expr {$load * 1e-12}]]\n"
        append txt ".meas tran k${k}q$e INTEG i(Vi$x) FROM=[bn_num $t1] TO=[bn_num [expr {$t1 + $ramp}]]\n"
        if {$what eq "cap"} continue
        append txt ".meas tran k${k}d$e TRIG v(i$x) VAL=$mid $idir=1 TARG v(y$x) VAL=$mid TD=[bn_num $t1] $ydir=1\n"
        lassign [expr {$ydir eq "RISE" ? [list $lo $hi] : [list $hi $lo]}] a b
        append txt ".meas tran k${k}s$e TRIG v(y$x) VAL=$a TD=[bn_num $t1] $ydir=1 TARG v(y$x) VAL=$b TD=[bn_num $t1] $ydir=1\n"
        for {set j 0} {$j < [llength [dict get $c phases]]} {incr j} {
            set sx [bn_sfx $c $j]
            append txt ".meas tran k${k}e$e$sx INTEG i(Vp$x$sx) FROM=[bn_num $t1] TO=[bn_num [expr {$t1 + $bn(win)}]]\n"
        }
    }
    return $txt
}

# Key of the internal power entry TAB (rise_power / fall_power) of cell C for power clock pin PG in timing
# results: TAB itself for a cell with one clock pair, TAB@PG for one with several.
proc bn_power_key {c tab pg} { expr {[llength [dict get $c phases]] == 1 ? $tab : "$tab@$pg"} }

# Timing results of a parsed deck: list (per item) of dicts: rise_cap fall_cap (pF: the charge the input
# source delivers over its rising ramp / VDD, and draws back over its falling ramp / VDD); for an arc item
# also cell_rise cell_fall rise_transition fall_transition (ns), energy (pJ: every power clock over both
# windows), and per power clock pin PG the internal power (pJ) rise_power fall_power (key bn_power_key): the
# energy PG delivers over the window of the input edge that makes Y rise (fall); the output stage's clock
# (the last pair) less C_load*VDD^2 for the rising Y, unless the cell is level 0 (no device on its clocks).
proc bn_result_timing {deck vals log} {
    if {[regexp -line {^Note: Transient op started} [ox_read $log]]} {
        error "$log: the operating point was not found (ngspice fell back to a transient op): the edges would not start from it"
    }
    set vdd [dict get $::ox_corners([dict get $deck corner]) vdd]
    set out {}
    set k 0
    foreach it [dict get $deck items] {
        lassign $it cell pin vec slew load what
        set c [bn_cell $cell]
        # i(V) flows into the source's + terminal: delivered charge = -integral i.
        set r [dict create rise_cap [expr {-[bn_need $vals k${k}q1 $log] / $vdd * 1e12}] \
            fall_cap [expr {[bn_need $vals k${k}q2 $log] / $vdd * 1e12}]]
        if {$what eq "arc"} {
            set r [dict merge $r [bn_result_arc $vals $log $k $c [bn_state $c $pin $vec] $load $vdd]]
        }
        lappend out $r
        incr k
    }
    return $out
}
# The arc part of copy K's results (see bn_result_timing): cell C in state ST, load LOAD (pF).
proc bn_result_arc {vals log k c st load vdd} {
    foreach q {d1 d2 s1 s2} { set $q [bn_need $vals k$k$q $log] }
    set r [dict create]
    set rise [expr {[dict get $st ydir_rise] eq "rise"}]
    set etot 0.0
    set np [llength [dict get $c phases]]
    set j 0
    foreach pr [dict get $c phases] {
        set sx [bn_sfx $c $j]
        set E1 [expr {-[bn_need $vals k${k}e1$sx $log] * $vdd * 1e12}]
        set E2 [expr {-[bn_need $vals k${k}e2$sx $log] * $vdd * 1e12}]
        set etot [expr {$etot + $E1 + $E2}]
        lassign [expr {$rise ? [list $E1 $E2] : [list $E2 $E1]}] er ef
        if {$j == $np - 1 && [dict get $c depth] > 0} { set er [expr {$er - $load * $vdd * $vdd}] }
        dict set r [bn_power_key $c rise_power [lindex $pr 0]] $er
        dict set r [bn_power_key $c fall_power [lindex $pr 0]] $ef
        incr j
    }
    lassign [expr {$rise ? [list $d1 $s1 $d2 $s2] : [list $d2 $s2 $d1 $s1]}] dr sr df sf
    dict merge $r [dict create cell_rise [expr {$dr * 1e9}] cell_fall [expr {$df * 1e9}] \
        rise_transition [expr {$sr * 1e9}] fall_transition [expr {$sf * 1e9}] energy $etot]
}

# Leakage deck at CORNER: ITEMS is a list of {cell vector mode}, mode full (every PCk = VDD, NCk = 0) or
# parked (every clock at rest_v_fraction * VDD); bias nwell = VDD, pwell = 0; inputs at full levels. `.op`,
# then the power delivered by every source (clocks, both biases, the inputs) is printed.
proc bn_deck_leak {name corner items} {
    set vdd [dict get $::ox_corners($corner) vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set txt [bn_header $corner "leakage $name" ""]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]] dcnetlist]
    set ctl ".control\nop\n"
    set k 0
    foreach it $items {
        lassign $it cell vec mode
        set c [bn_cell $cell]
        set in [dict get $c inputs]
        if {![bn_valid $c [bn_bits $vec [llength $in]]]} { error "bench: $cell vector $vec is not valid" }
        set lv [expr {$mode eq "parked" ? [list $half $half] : [list $vdd 0]}]
        set nodes [dict create]
        set srcs {}
        set j 0
        foreach pr [dict get $c phases] {
            set sx [expr {[bn_sfx $c $j] eq "" ? "" : "[expr {$j + 1}]_"}]
            foreach r {pwr gnd} p $pr v $lv {
                append txt "V${r}$sx$k ${r}$sx$k 0 $v\n"
                dict set nodes $p ${r}$sx$k
                lappend srcs ${r}$sx$k
            }
            incr j
        }
        foreach r {nwell pwell} v [list $vdd 0] {
            append txt "V${r}$k ${r}$k 0 $v\n"
            dict set nodes [dict get $c $r] ${r}$k
            lappend srcs ${r}$k
        }
        set is [bn_isep $c]
        foreach p $in b [bn_bits $vec [llength $in]] {
            append txt "Vin${p}$is$k in${p}$is$k 0 [expr {$b ? $vdd : 0}]\n"
            dict set nodes $p in${p}$is$k
            lappend srcs in${p}$is$k
        }
        if {[dict get $c out] in [dict get $c pins]} { dict set nodes [dict get $c out] y$k }
        append txt [bn_inst $k $c $nodes]
        append ctl "let lk$k = -([join [lmap s $srcs {string cat "v($s)*i(v$s)"}] { + }])\nprint lk$k\n"
        if {[string match oxrail__* $cell]} { append ctl [bn_leak_parts $k $c] }
        incr k
    }
    append txt $ctl ".endc\n.end\n"
    return [dict create name $name kind leak corner $corner items $items tmax - text $txt work [bn_work $items 1]]
}

# The break-down of copy K's leakage (cell C) into what its transistors themselves draw, from their BSIM4
# operating point (the report's "What leaks" definitions): gate-induced drain and source leakage
# |igidl * vdb| + |igisl * vsb| (lg<K>), the channel |id * vds| (lc<K>), the source/drain junctions
# |ibd * vbd| + |ibs * vbs| (lj<K>), each summed over the cell's transistors (W). Control lines after `op`.
proc bn_leak_parts {k c} {
    set g {}; set ch {}; set j {}
    foreach d [bn_devices [dict get $c dcnetlist] [dict get $c name]] {
        lassign $d dev model
        # a kit fet is a subcircuit of one BSIM4 instance, m<model>, inside the cell's instance
        set m "@m.x$k.[string tolower $dev].m[string tolower $model]"
        lappend g "abs($m\[igidl\]*($m\[vds\]-$m\[vbs\]))" "abs($m\[igisl\]*$m\[vbs\])"
        lappend ch "abs($m\[id\]*$m\[vds\])"
        lappend j "abs($m\[ibd\]*($m\[vbs\]-$m\[vds\]))" "abs($m\[ibs\]*$m\[vbs\])"
    }
    if {![llength $ch]} { return "" }
    return "let lg$k = [join $g +]\nlet lc$k = [join $ch +]\nlet lj$k = [join $j +]\nprint lg$k lc$k lj$k\n"
}
# The transistors of subcircuit CELL in netlist FILE: {instance model} for each X line naming a kit fet.
proc bn_devices {file cell} {
    set out {}; set in 0
    foreach l [split [bn_netlist_text $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in && [regexp {^([Xx]\S*)\s.*?\m(sky130_fd_pr__[np]fet\w*)\M} $l - x m]} { lappend out [list $x $m] }
    }
    return $out
}

# Per item its leakage (W); for an oxrail cell {leakage gidl channel junction} (W, bn_leak_parts).
proc bn_result_leak {deck vals log} {
    set out {}
    set k 0
    foreach it [dict get $deck items] {
        set r [bn_need $vals lk$k $log]
        if {[string match oxrail__* [lindex $it 0]]} {
            lappend r [bn_need $vals lg$k $log] [bn_need $vals lc$k $log] [bn_need $vals lj$k $log]
        }
        lappend out $r
        incr k
    }
    return $out
}

# Bennett deck at CORNER: ITEMS is a list of {cell vector T_ns}; load b_load on Y; own clock, bias and input
# sources per copy. Clocks rest at rest_v_fraction*VDD; in a cycle the pairs ramp out to VDD / 0 over T one
# after the other in level order, hold b_hold, ramp back over T one after the other in reverse order, and
# rest b_rest; b_cycles cycles from b_t0. Inputs at full levels, except a level-0 cell's data inputs (depth
# 0: the inputs outside complement pairs), driven like a Bennett-clocked upstream output: from the rest
# voltage to their level over T with the first pair, hold, back with it. Measured over the last cycle:
# ep (J, delivered by every clock), ed (J, by the driven data inputs; level-0 cells only), eb (J, by the
# n-well bias, substrate bias and the held inputs), ep_1 ep_2 ... (J, by each pair; cells with several
# pairs only), and V(Y) at its end. DIV: max step = shortest ramp / DIV.
proc bn_deck_bennett {name corner items div opts} {
    global bn
    set vdd [dict get $::ox_corners($corner) vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set txt [bn_header $corner "Bennett $name" $opts]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]]]
    set ctl ""
    set tstop 0
    lassign [bn_ben_steps $items $div] tmax grid
    set k 0
    foreach it $items {
        lassign $it cell vec Tns
        set c [bn_cell $cell]
        set in [dict get $c inputs]
        set bits [bn_bits $vec [llength $in]]
        if {![bn_valid $c $bits]} { error "bench: $cell vector $vec is not valid" }
        set ph [dict get $c phases]
        set np [llength $ph]
        set data [expr {[dict get $c depth] == 0 ? [bn_data_inputs $c] : {}}]
        set T [expr {$Tns * 1e-9}]
        set per [expr {2 * $np * $T + $bn(b_hold) + $bn(b_rest)}]
        # PWL points per pair j: rest until j*T, out by (j+1)*T, back from np*T + hold + (np-1-j)*T
        set pwl [dict create]
        for {set j 0} {$j < $np} {incr j} { dict set pwl $j [list [list 0 $half] [list 0 $half]] }
        foreach p $data { dict set pwl $p [list 0 $half] }
        for {set cy 0} {$cy < $bn(b_cycles)} {incr cy} {
            set s [expr {$bn(b_t0) + $cy * $per}]
            for {set j 0} {$j < $np} {incr j} {
                set ts [list [expr {$s + $j * $T}] [expr {$s + ($j + 1) * $T}] \
                    [expr {$s + $np * $T + $bn(b_hold) + ($np - 1 - $j) * $T}] [expr {$s + $np * $T + $bn(b_hold) + ($np - $j) * $T}]]
                lassign [dict get $pwl $j] pc nc
                foreach t $ts vp [list $half $vdd $vdd $half] vn [list $half 0 0 $half] {
                    lappend pc [bn_num $t] $vp
                    lappend nc [bn_num $t] $vn
                }
                dict set pwl $j [list $pc $nc]
                if {$j == 0} {
                    foreach p $data {
                        set lvl [expr {[lindex $bits [lsearch -exact $in $p]] ? $vdd : 0}]
                        set l [dict get $pwl $p]
                        foreach t $ts v [list $half $lvl $lvl $half] { lappend l [bn_num $t] $v }
                        dict set pwl $p $l
                    }
                }
            }
        }
        set from [expr {$bn(b_t0) + ($bn(b_cycles) - 1) * $per}]
        set to [expr {$bn(b_t0) + $bn(b_cycles) * $per}]
        if {$to > $tstop} { set tstop $to }
        append txt "* copy $k: $cell vector $vec ramp $Tns ns\n"
        set nodes [dict create [dict get $c nwell] nw$k [dict get $c pwell] 0 [dict get $c out] y$k]
        set pterms {}
        for {set j 0} {$j < $np} {incr j} {
            set sx [bn_sfx $c $j]
            lassign [lmap w [dict get $pwl $j] {bn_pwl_graded $w $grid $tmax}] pc nc
            append txt "Vpc$k$sx pc$k$sx 0 PWL($pc)\nVnc$k$sx nc$k$sx 0 PWL($nc)\n"
            dict set nodes [lindex $ph $j 0] pc$k$sx
            dict set nodes [lindex $ph $j 1] nc$k$sx
            lappend pterms [list "v(pc$k$sx)*i(vpc$k$sx)" "v(nc$k$sx)*i(vnc$k$sx)"]
        }
        # the substrate bias is the ground node itself: at 0 V it delivers no power
        append txt "Vnw$k nw$k 0 $vdd\n"
        set bsrc [list nw$k]
        set dsrc {}
        set is [bn_isep $c]
        foreach p $in b $bits {
            if {$p in $data} {
                append txt "Vin${p}$is$k in${p}$is$k 0 PWL([bn_pwl_graded [dict get $pwl $p] $grid $tmax])\n"
                lappend dsrc in${p}$is$k
            } else {
                append txt "Vin${p}$is$k in${p}$is$k 0 [expr {$b ? $vdd : 0}]\n"
                lappend bsrc in${p}$is$k
            }
            dict set nodes $p in${p}$is$k
        }
        append txt [bn_inst $k $c $nodes]
        append txt "Cl$k y$k 0 [bn_num $bn(b_load)]\n"
        append ctl "let pp$k = -([join [concat {*}$pterms] { + }])\n"
        append ctl "let pb$k = -([join [lmap s $bsrc {string cat "v($s)*i(v$s)"}] { + }])\n"
        if {[llength $dsrc]} { append ctl "let pd$k = -([join [lmap s $dsrc {string cat "v($s)*i(v$s)"}] { + }])\n" }
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} { append ctl "let pp$k[bn_sfx $c $j] = -([join [lindex $pterms $j] { + }])\n" }
        }
        append ctl "meas tran b${k}ep integ pp$k from=[bn_num $from] to=[bn_num $to]\n"
        append ctl "meas tran b${k}eb integ pb$k from=[bn_num $from] to=[bn_num $to]\n"
        if {[llength $dsrc]} { append ctl "meas tran b${k}ed integ pd$k from=[bn_num $from] to=[bn_num $to]\n" }
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} {
                set sx [bn_sfx $c $j]
                append ctl "meas tran b${k}ep$sx integ pp$k$sx from=[bn_num $from] to=[bn_num $to]\n"
            }
        }
        append ctl "meas tran b${k}y find v(y$k) at=[bn_num $to]\n"
        incr k
    }
    set tstop [expr {$tstop + 1e-9}]
    append txt ".control\ntran [bn_num $tmax] [bn_num $tstop] 0 [bn_num $tmax]\n$ctl.endc\n.end\n"
    return [dict create name $name kind bennett corner $corner items $items tmax $tmax text $txt \
        work [bn_work $items [expr {$tstop / $tmax}]]]
}

# Steps of a Bennett deck of ITEMS ({cell vector T_ns}) at divisor DIV: {max step, first step of the graded
# points}: the shortest ramp / DIV, and b_hold / (DIV / 10); a deck whose corners are graded (that max step
# longer than that first step) takes DIV x b_graded (see bn(b_div)).
proc bn_ben_steps {items div} {
    set minramp [tcl::mathfunc::min {*}[lmap it $items {expr {[lindex $it 2] * 1e-9}}]]
    if {$minramp / $div > $::bn(b_hold) * 10.0 / $div} { set div [expr {$div * $::bn(b_graded)}] }
    return [list [expr {$minramp / $div}] [expr {$::bn(b_hold) * 10.0 / $div}]]
}

# PWL point list PTS (t v t v ..., times rising) with points added on each segment, graded from both of its
# ends: at GRID, 3 GRID, 7 GRID ... (each gap twice the one before) while the gap is at most TMAX and the
# point within the segment's first half from that end. Each added value lies on the segment's line (at
# the printed time). PTS unchanged when TMAX <= GRID (the max step resolves the corners already).
proc bn_pwl_graded {pts grid tmax} {
    if {$tmax <= $grid} { return $pts }
    set out {}
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        lappend out $t0 $v0
        set add {}
        for {set x $grid; set gap $grid} {$gap <= $tmax && $x < ($t1 - $t0) / 2.0} {set gap [expr {2 * $gap}]; set x [expr {$x + $gap}]} {
            lappend add [bn_num [expr {$t0 + $x}]] [bn_num [expr {$t1 - $x}]]
        }
        foreach t [lsort -real -unique $add] {
            lappend out $t [format %.12g [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
        }
    }
    return [concat $out [lrange $pts end-1 end]]
}

# Bennett results: per item a dict ep eb y, ed (level-0 cells), ep_1 ep_2 ... (cells with several pairs).
# bn_ben_energy picks what a quantity sums.
proc bn_result_bennett {deck vals log} {
    set out {}
    set k 0
    foreach it [dict get $deck items] {
        set c [bn_cell [lindex $it 0]]
        set r [dict create ep [bn_need $vals b${k}ep $log] eb [bn_need $vals b${k}eb $log] y [bn_need $vals b${k}y $log]]
        if {[dict get $c depth] == 0 && [llength [bn_data_inputs $c]]} { dict set r ed [bn_need $vals b${k}ed $log] }
        set np [llength [dict get $c phases]]
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} { dict set r ep[bn_sfx $c $j] [bn_need $vals b${k}ep[bn_sfx $c $j] $log] }
        }
        lappend out $r
        incr k
    }
    return $out
}
# Energy (J) of Bennett result B: what = total (dissipated: every source), clocks (every PC and NC),
# data (the driven data inputs), or pair_J (clock pair J, 1-based, of a cell with several pairs).
proc bn_ben_energy {b what} {
    set ed [expr {[dict exists $b ed] ? [dict get $b ed] : 0.0}]
    switch -glob -- $what {
        total  { return [expr {[dict get $b ep] + [dict get $b eb] + $ed}] }
        clocks { return [dict get $b ep] }
        data   { return $ed }
        pair_* { return [dict get $b ep_[string range $what 5 end]] }
    }
    error "bench: no Bennett energy '$what'"
}

# ---------------------------------------------------------------------------------------------------
# 4. Runner and output parser
# ---------------------------------------------------------------------------------------------------
# Run DECKS (dicts with name and text) with ngspice, JOBS at a time, each in its own folder DIR/<name>
# holding deck.sp (with ngspice's counts, ox_spice_acct), .spiceinit (the kit's spinit plus one thread) and
# run.log; one ledger line a run (ox_ledger_add). Returns name -> log path.
proc bn_run {decks dir jobs} {
    global env
    set spinit [ox_read [file join [ox_kit] libs.tech combined spinit]]
    append spinit "\nset num_threads=1\n"
    set ::bn_q {}
    set logs [dict create]
    # the largest decks first (bn_work), so that no long deck starts last and runs alone
    foreach d [lsort -real -decreasing -command bn_work_cmp $decks] {
        set w [file join $dir [dict get $d name]]
        file delete -force $w
        file mkdir $w
        ox_write [file join $w deck.sp] [ox_spice_acct [ox_spice_models_fit [dict get $d text] $w]]
        ox_write [file join $w .spiceinit] $spinit
        lappend ::bn_q $w
        dict set logs [dict get $d name] [file join $w run.log]
    }
    set ::bn_running 0
    set ::bn_errors {}
    set env(OMP_NUM_THREADS) 1
    while {[llength $::bn_q] || $::bn_running} {
        while {[llength $::bn_q] && $::bn_running < $jobs} {
            set w [lindex $::bn_q 0]
            set ::bn_q [lrange $::bn_q 1 end]
            # ngspice -o closes its standard output at once: the shell stays, holding the pipe until
            # ngspice ends, and reports its exit status (a channel closed at ngspice's start would block
            # this process in close until that ngspice ends, running the decks one at a time)
            set ch [open [list | sh -c {cd "$1" && ngspice -b -o run.log deck.sp 2>stderr.log; echo "bn_rc=$?"} sh $w] r]
            set ::bn_run_out($w) ""
            fconfigure $ch -blocking 0
            fileevent $ch readable [list bn_run_event $ch $w]
            set ::bn_t0($w) [clock milliseconds]
            incr ::bn_running
        }
        vwait ::bn_running
    }
    if {[llength $::bn_errors]} { error "ngspice failed: [join $::bn_errors {; }]" }
    return $logs
}
# Order of decks A and B by their estimated work (0 for a deck without one).
proc bn_work_cmp {a b} {
    set wa [expr {[dict exists $a work] ? [dict get $a work] : 0}]
    set wb [expr {[dict exists $b work] ? [dict get $b work] : 0}]
    expr {$wa < $wb ? -1 : ($wa > $wb)}
}
proc bn_run_event {ch w} {
    append ::bn_run_out($w) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} e]} {
        lappend ::bn_errors "$w: $e (see [file join $w run.log])"
    } elseif {![regexp {bn_rc=(\d+)} $::bn_run_out($w) - rc] || $rc != 0} {
        lappend ::bn_errors "$w: ngspice [expr {[info exists rc] ? "exited with $rc" : "did not finish"}] (see [file join $w run.log])"
    }
    set ::bn_secs([file tail $w]) [expr {([clock milliseconds] - $::bn_t0($w)) / 1000.0}]
    set log [file join $w run.log]
    ox_ledger_add [file join $w deck.sp] [expr {[file exists $log] ? [ox_read $log] : ""}] ran
    incr ::bn_running -1
}

# "name = value" lines of an ngspice log (.meas results and printed vectors): dict lowercase name -> value.
proc bn_values {log} {
    if {![file exists $log]} { error "$log: no ngspice log" }
    set v [dict create]
    foreach line [split [ox_read $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $line - n x]} {
            dict set v [string tolower $n] $x
        }
    }
    return $v
}
proc bn_need {vals name log} {
    set name [string tolower $name]
    if {![dict exists $vals $name]} { error "$log: no value for $name (measurement failed?)" }
    return [dict get $vals $name]
}

# ---------------------------------------------------------------------------------------------------
# 5. Simulation of a plan, and results
# ---------------------------------------------------------------------------------------------------
# A plan (compare.tcl's bn_plan builds it from the files under test) is a dict:
#   points   the timing points {slew_ns load_pf} (bn_key texts) at which every arc state is simulated
#   limits   CELL -> PIN -> further points of that pin alone (its own max_transition, Y's max_capacitance)
#   kit      kit cells to simulate at the reference point (besides the twins, inv_1 and nand2_1)
#   ramps    further Bennett ramps (ns) of every vector;  minima  list of {cell vector_name T_ns}

# Oxrail cells with inputs.
proc bn_logic_cells {} {
    set out {}
    dict for {cell src} [ox_cells] {
        if {[llength [dict get [bn_cell $cell] inputs]]} { lappend out $cell }
    }
    return $out
}

# Kit twin of oxrail cell CELL: sky130_fd_sc_hd__<same suffix> when the kit has it with an output (Y or X)
# and inputs that are all inputs of CELL (the kit's mux2_1 has S alone), else sky130_fd_sc_hd__inv_1.
# (A report may show other kit cells too: every kit row it holds is compared.)
proc bn_twin {cell} {
    set k sky130_fd_sc_hd__[string range $cell [string length oxrail__] end]
    if {![catch {bn_cell $k} c]} {
        set in [dict get [bn_cell $cell] inputs]
        if {[llength [dict get $c inputs]] && [llength [lmap p [dict get $c inputs] { expr {$p in $in ? [continue] : $p} }]] == 0} { return $k }
    }
    return sky130_fd_sc_hd__inv_1
}
# The kit cells simulated for PLAN: its kit cells, the twins of CELLS, inv_1 and nand2_1 (the leakage table's).
proc bn_kit_cells {cells plan} {
    lsort -unique [concat [dict get $plan kit] [lmap c $cells {bn_twin $c}] sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1]
}
# The reference point {slew load} (bn_key texts): the report's full-rail rows and the input capacitance.
proc bn_ref {} { list [bn_key $::bn(ref_slew)] [bn_key $::bn(ref_load)] }

# Timing items (bn_deck_timing) of oxrail cell CELL: every arc state of every input at every point of PLAN
# and the input's own limits points; every other side state at the reference point, its input charge
# alone (the pin capacitance is the largest over every side state). Decks of bn(t_copies) of them, a cell and
# corner at a time, hold them.
proc bn_timing_items {cell plan} {
    set c [bn_cell $cell]
    set items {}
    foreach pin [dict get $c inputs] {
        set pts [dict get $plan points]
        if {[dict exists $plan limits $cell $pin]} { lappend pts {*}[dict get $plan limits $cell $pin] }
        set pts [lsort -unique $pts]
        set arcs [bn_arc_states $c $pin]
        foreach v [bn_sides $c $pin] {
            if {$v ni $arcs} { lappend items [list $cell $pin $v {*}[bn_ref] cap]; continue }
            foreach p $pts { lappend items [list $cell $pin $v {*}$p arc] }
        }
    }
    return $items
}
# Timing items of the kit cells KIT: every arc state of every input at the reference point.
proc bn_kit_items {kit} {
    set items {}
    foreach k $kit {
        set c [bn_cell $k]
        if {[dict get $c func] eq ""} continue
        foreach pin [dict get $c inputs] {
            foreach v [bn_arc_states $c $pin] { lappend items [list $k $pin $v {*}[bn_ref] arc] }
        }
    }
    return $items
}
# Bennett items {cell vector T_ns} of CELLS (tt): every valid vector at every ramp (tech/signoff.tcl's and
# the plan's), each minimum of the plan with its 0.8 T and 1.25 T neighbours.
proc bn_bennett_items {cells plan} {
    global bn
    set ramps [lsort -real -unique [lmap T [concat $::ox_bennett(ramps_ns) [dict get $plan ramps]] {bn_key $T}]]
    set bitems {}
    foreach cell $cells {
        foreach i [dict get [bn_cell $cell] vectors] {
            foreach T $ramps { lappend bitems [list $cell $i $T] }
        }
    }
    foreach m [dict get $plan minima] {
        lassign $m cell vname T
        if {$cell ni $cells} continue
        set i [bn_vecname_index [bn_cell $cell] $vname]
        if {$i < 0} continue
        foreach f [list $bn(min_short) 1 $bn(min_long)] { lappend bitems [list $cell $i [bn_key [expr {$T * $f}]]] }
    }
    return [lsort -unique $bitems]
}

# Every deck of PLAN. Decks of a cell (timing per corner, bn(t_copies) copies a deck; Bennett per ramp group), so that decks stay small
# (every copy of a deck takes the deck's time steps) and run side by side; every timing deck takes its step
# from the smallest slew of all (the kit cells' deck, at the reference slew only, too). Leakage: one deck a
# cell and mode, full rails for all, parked for the oxrail cells at tt (the report's table): the sources'
# .op currents carry a rounding floor of ~1e-17 A that depends on the deck's other copies (measured: the
# same NAND2 vector, node voltages equal to 1e-6 V, its supply current 7e-18 A apart in a deck of 4 copies
# and one of 17). The halved-step re-run (names ending _half): the ff timing decks of the hardest cell of
# each kind (bn_conv_cells) and of the kit cells, and those cells' fastest and slowest Bennett decks.
proc bn_plan_decks {plan} {
    global bn
    set cells [bn_logic_cells]
    set kit [bn_kit_cells $cells $plan]
    set conv_cells [bn_conv_cells $cells]
    set titems [dict create]
    foreach cell $cells { dict set titems $cell [bn_timing_items $cell $plan] }
    dict set titems kit [bn_kit_items $kit]
    set minslew [tcl::mathfunc::min {*}[lmap it [concat {*}[dict values $titems]] {lindex $it 3}]]
    set decks {}
    foreach corner $::ox_corner_order {
        dict for {who items} $titems {
            # decks of at most t_copies copies, in order: ngspice's time a unit of work grows with the matrix
            set n 0
            for {set i 0} {$i < [llength $items]} {incr i $bn(t_copies)} {
                set part [lrange $items $i [expr {$i + $bn(t_copies) - 1}]]
                lappend decks [bn_deck_timing timing_${corner}_${who}_$n $corner $part $bn(t_div) $minslew]
                if {$corner eq "ff" && ($who eq "kit" || $who in $conv_cells)} {
                    lappend decks [bn_deck_timing timing_${corner}_${who}_${n}_half $corner $part [expr {2 * $bn(t_div)}] $minslew]
                }
                incr n
            }
        }
        foreach cell [concat $cells $kit] {
            set modes [expr {$corner eq "tt" && [string match oxrail__* $cell] ? {full parked} : {full}}]
            foreach mode $modes {
                set items [lmap i [dict get [bn_cell $cell] vectors] {list $cell $i $mode}]
                lappend decks [bn_deck_leak leak_${corner}_${cell}_$mode $corner $items]
            }
        }
    }
    # Bennett: ramps within b_group of each other share a deck (bn_group_ramps), so that no copy runs far
    # longer than its own cycles or with a step far below its own
    set bitems [bn_bennett_items $cells $plan]
    foreach cell $cells {
        set groups [bn_group_ramps [lsearch -all -inline -index 0 -exact $bitems $cell]]
        set g 0
        foreach grp $groups {
            lappend decks [bn_deck_bennett bennett_${cell}_$g tt $grp $bn(b_div) $bn(b_opts)]
            incr g
        }
        if {$cell ni $conv_cells} continue
        lappend decks [bn_deck_bennett bennett_${cell}_0_half tt [lindex $groups 0] [expr {2 * $bn(b_div)}] $bn(b_opts)]
        if {[llength $groups] > 1} {
            lappend decks [bn_deck_bennett bennett_${cell}_[expr {$g - 1}]_half tt [lindex $groups end] [expr {2 * $bn(b_div)}] $bn(b_opts)]
        }
    }
    return $decks
}

# Results R with value V at vector index I of the per-vector list under KEY of CELL (a list as long as
# CELL has vectors, "" where nothing is stored yet).
proc bn_store_vector {R key cell i v} {
    set n [expr {1 << [llength [dict get [bn_cell $cell] inputs]]}]
    set l [expr {[dict exists $R {*}$key] ? [dict get $R {*}$key] : [lrepeat $n ""]}]
    dict set R {*}$key [lreplace $l $i $i $v]
}
# Every simulation of PLAN, run JOBS at a time in DIR. Returns the results dict:
#   timing CELL CORNER PIN VEC {slew load} -> dict (bn_result_timing; VEC the side state, bn_sides)
#   leak CELL CORNER -> list (per vector, W; "" for an invalid one);  parked CELL -> list (W)
#   parts MODE CELL CORNER -> list (per vector {gidl channel junction}, W; oxrail cells; MODE full or parked)
#   bennett CELL VECTOR T_ns -> dict ep eb y (bn_result_bennett)
#   conv -> list of {what quantity gate value value_at_half_step}
#   decks -> list of {name kind corner copies tmax seconds}
proc bn_simulate {dir jobs plan} {
    set decks [bn_plan_decks $plan]
    set logs [bn_run $decks $dir $jobs]
    set R [dict create]
    set half [dict create]
    foreach d $decks {
        set name [dict get $d name]
        set log [dict get $logs $name]
        dict lappend R decks [list $name [dict get $d kind] [dict get $d corner] [llength [dict get $d items]] [dict get $d tmax] $::bn_secs($name)]
        set res [bn_deck_results $d [bn_values $log] $log]
        if {[string match *_half $name]} { dict set half $name [list $d $res]; continue }
        set R [bn_store $R $d $res]
    }
    dict set R conv [bn_conv_table $R $half]
    return $R
}
# Results RES of deck D (per item, in order).
proc bn_deck_results {d vals log} {
    switch [dict get $d kind] {
        timing  { return [bn_result_timing $d $vals $log] }
        leak    { return [bn_result_leak $d $vals $log] }
        bennett { return [bn_result_bennett $d $vals $log] }
    }
}
# The results dict R with deck D's results RES stored (see bn_simulate).
proc bn_store {R d res} {
    set corner [dict get $d corner]
    foreach it [dict get $d items] r $res {
        switch [dict get $d kind] {
            timing {
                lassign $it cell pin vec s l
                dict set R timing $cell $corner $pin $vec [list $s $l] $r
            }
            leak {
                # per vector index; "" for the vectors that are not valid
                lassign $it cell i mode
                set key [expr {$mode eq "parked" ? [list parked $cell] : [list leak $cell $corner]}]
                set R [bn_store_vector $R $key $cell $i [lindex $r 0]]
                if {[llength $r] > 1} { set R [bn_store_vector $R [list parts $mode $cell $corner] $cell $i [lrange $r 1 end]] }
            }
            bennett {
                lassign $it cell i T
                dict set R bennett $cell $i $T $r
            }
        }
    }
    return $R
}
# Convergence table: every value of the halved decks HALF (name -> {deck results}) against the same copy
# at the normal step in R: list of {what quantity gate value value_at_half_step}.
proc bn_conv_table {R half} {
    set gates {cell_rise delay cell_fall delay rise_transition transition fall_transition transition
        rise_power power fall_power power rise_cap cap fall_cap cap energy power}
    set conv {}
    dict for {name dr} $half {
        lassign $dr d res
        foreach it [dict get $d items] r $res {
            if {[dict get $d kind] eq "timing"} {
                lassign $it cell pin vec s l
                set base [dict get $R timing $cell [dict get $d corner] $pin $vec [list $s $l]]
                dict for {q v} $r {
                    lappend conv [list "$cell [dict get $d corner] $pin side state $vec slew $s load $l" $q \
                        [dict get $gates [lindex [split $q @] 0]] [dict get $base $q] $v]
                }
            } else {
                lassign $it cell i T
                set base [dict get $R bennett $cell $i $T]
                foreach {q gate a b} [list "dissipated fJ" ben_energy \
                        [expr {[bn_ben_energy $base total] * 1e15}] [expr {[bn_ben_energy $r total] * 1e15}] \
                        "PC + NC fJ" ben_energy [expr {[dict get $base ep] * 1e15}] [expr {[dict get $r ep] * 1e15}] \
                        "residual V" ben_resid [dict get $base y] [dict get $r y]] {
                    lappend conv [list "$cell vector $i ramp $T ns" $q $gate $a $b]
                }
            }
        }
    }
    return $conv
}

# Estimated work of a deck of ITEMS (their first element the cell) over STEPS time steps: the steps times
# the elements of every copy's netlist (bn_run starts the largest first).
proc bn_work {items steps} {
    expr {$steps * [tcl::mathop::+ 0 {*}[lmap it $items {bn_netlist_size [bn_cell [lindex $it 0]]}]]}
}
# Kind of cell C: "level0" (depth 0: transmission gates, no device on its clocks) or "bennett N" (N clock
# pairs, one a logic level).
proc bn_kind {c} {
    expr {[dict get $c depth] == 0 ? "level0" : "bennett [llength [dict get $c phases]]"}
}
# Elements (devices and parasitics) of cell C's netlist.
proc bn_netlist_size {c} {
    global bn_cache
    if {[dict exists $bn_cache size [dict get $c name]]} { return [dict get $bn_cache size [dict get $c name]] }
    set n 0; set in 0
    foreach line [split [dict get $::bn_cache text [dict get $c netlist]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} { set in [expr {$name eq [dict get $c name]}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {$in && [regexp {^[A-Za-z]} $line]} { incr n }
    }
    dict set bn_cache size [dict get $c name] $n
    return $n
}
# The cells whose decks the halved-step re-run takes: of each kind (bn_kind) among CELLS, the hardest one:
# the most valid vectors (copies of a deck), then the largest netlist, then the first by name.
proc bn_conv_cells {cells} {
    set best [dict create]
    foreach cell [lsort $cells] {
        set c [bn_cell $cell]
        set score [list [llength [dict get $c vectors]] [bn_netlist_size $c]]
        set k [bn_kind $c]
        if {![dict exists $best $k]} { dict set best $k [list $cell $score]; continue }
        lassign [dict get $best $k] - s0
        if {[lindex $score 0] > [lindex $s0 0] || ([lindex $score 0] == [lindex $s0 0] && [lindex $score 1] > [lindex $s0 1])} {
            dict set best $k [list $cell $score]
        }
    }
    return [lmap {k v} $best {lindex $v 0}]
}

# Group Bennett items {cell vector T} into decks whose longest ramp is at most b_group x the shortest.
proc bn_group_ramps {items} {
    set items [lsort -real -index 2 $items]
    set groups {}; set cur {}; set t0 0
    foreach it $items {
        set T [lindex $it 2]
        if {[llength $cur] && $T > $::bn(b_group) * $t0} { lappend groups $cur; set cur {} }
        if {![llength $cur]} { set t0 $T }
        lappend cur $it
    }
    if {[llength $cur]} { lappend groups $cur }
    return $groups
}

proc bn_results_file {} { return [file join $::ox_root build tests bench results.tcl] }
proc bn_save {R} { ox_write [bn_results_file] $R }
proc bn_load {} {
    set f [bn_results_file]
    if {![file exists $f]} { error "$f is missing: run the bench stage first (tclsh tests/run.tcl bench)" }
    return [ox_read $f]
}

