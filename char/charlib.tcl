# oxrail characterisation benches (tclsh procs), shared by char/characterize.tcl, char/report.tcl
# and tests/stage_liberty.tcl.
#
# A "spec" dict describes one cell to simulate:
#   cell netlist pins inputs out func   and   roles {pwr PIN gnd PIN nwell PIN pwell PIN}
#   phases (power pairs in level order) complements ({P Q} pairs) depth vectors (the valid input vectors)
# oxrail cells: phases {{PC NC}} or {{PC1 NC1} {PC2 NC2}} (scripts/sim.tcl ox_cell_phases; pwr/gnd name
# level 1's), nwell VDD, pwell VSS (extracted R+C netlist build/cells/<cell>.rc.spice); complements and
# depth from function.txt (ox_function_read); vectors: those with every complement pair unequal.
# Kit cells (for comparison): pwr VPWR, gnd VGND, nwell VPB, pwell VNB, output Y or X.
# Every bench drives each power clock from its own source and simulates the valid vectors only.
#
# Timing bench (ox_bench_timing): one deck per cell, corner, input pin and slew (the time step is
# tied to the slew: at most 1/30 of the 0-100 % ramp over each input edge and the 300 ps after it, and
# 5 ps elsewhere: ox_step_guide); every (slew, load) point is an
# independent copy of the cell with its own input and supply sources. Supply (pwr) = corner VDD,
# gnd = 0, bias nwell = VDD, pwell = 0; the other inputs at the levels of one side state: every state in
# which the pin switches Y (ox_arc_states: one Liberty arc each, with its `when`, where there are several),
# and at the reference point also every state in which it does not (the pin's capacitance is the largest
# over all of them). Each input edge from the cell's operating point with the input at the level before
# it, as if held there for ever: one instance for the rising edge (input 0 V, ramp to VDD at T1) and one
# for the falling edge (input VDD, ramp to 0 at T1), each over its own window; 20-80 % time = slew. (An
# edge 10 ns after the opposite one, as the decks had it, leaves a series stack's inner node holding
# charge from that edge: the NOR2's A->Y rise was 5.5 % faster than from the operating point, and a
# Liberty table must hold the slowest history, ../shared/cases/c-3-nor2-stack-history.)
# Delay 50 % in -> 50 % out; transition 20-80 % of Y; input capacitance = charge the input source gives
# during its 0-100 % ramp / VDD (rise_capacitance on the rising ramp, fall_capacitance on the falling
# one); internal energy = energy from the pwr source over the window of the output edge, less
# C_load*VDD^2 for a rising output (that part is the load's switching energy).
# Leakage bench (ox_bench_leak): one deck per cell and corner, one copy per input vector, `.op` with
# the spec's gmin (tech/signoff.tcl) on the extraction without parasitics (build/cells/<cell>.lvs.spice);
# leakage = power delivered by the pwr, gnd, nwell and pwell sources and the input sources.
# Timing decks run with the spec's gmin too.

source [file join [file dirname [info script]] .. scripts sim.tcl]

# Grid: input slews (ns, 20-80 %) and output loads (pF). STA interpolates linearly between grid points,
# so the grid is as fine as the tables bend: on the 7 x 7 grid {0.01 0.025 0.05 0.1 0.25 0.6 1.5} x
# {0.0005 0.001 0.0025 0.005 0.01 0.025 0.05} the interpolation missed the cell by up to 15 % between 0.6
# and 1.5 ns (cell_fall of inv, nand2, nor2: ../shared/cases/c-6-between-grid-points) and the mux's
# transitions by 8.8 % near 0.16 ns. Measured on every arc state of every cell simulated on a 17 x 13 grid
# (the 7 x 7 and its geometric midpoints, and quarter steps from 0.25 to 1.5 ns): 702 of 35088 values past
# 5 % or 2 ps on the 7 x 7 grid (tt, ss, ff), 0 of 23052 on this one; stage liberty re-simulates each input's most
# bending cells at their midpoints (lib_bend_cells).
set ::ox_char(slews) {0.01 0.025 0.05 0.07 0.1 0.16 0.25 0.4 0.6 0.95 1.2 1.5}
set ::ox_char(loads) {0.0005 0.001 0.0025 0.005 0.007 0.01 0.016 0.025 0.05}
set ::ox_char(t1) 1e-9          ;# the input edge starts (s)
set ::ox_char(win) 10e-9        ;# window of the edge (s): the deck ends at t1 + win
set ::ox_char(ref_slew) 0.05    ;# the point used for Verilog delays, reports and input capacitance
set ::ox_char(ref_load) 0.005
set ::ox_char(steps_per_ramp) 30 ;# time steps at least per 0-100 % input ramp (convergence: see README)
set ::ox_char(max_step) 5e-12    ;# the longest time step of a timing deck over the edge (s)
set ::ox_char(tail_step) 20e-12  ;# the longest time step of a timing deck after it (s): ox_step_guide;
                                 ;# against 5 ps: delays and transitions within 0.1 %, power 0.16 % (measured)
set ::ox_char(dense_ps) 300      ;# the fine steps go on this long past each input ramp (ps): ox_step_guide

# Logic function of output Y (Liberty syntax: ! & | ^ and parentheses): the first line of function.txt in
# the cell's source folder (labs/NN_x or cells/x). The file's other lines (complement P Q, depth N) are
# read by ox_function_read (scripts/sim.tcl) and land in the spec (ox_spec_oxrail).
proc ox_cell_function {cell} {
    return [dict get [ox_function_read [ox_cell_function_file $cell]] func]
}

# Evaluate a Liberty function for INPUTS = BITS (0/1).
proc ox_func_eval {func inputs bits} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()+*']|\s+|.} $func] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            set k [lsearch -exact $inputs $tok]
            if {$k < 0} { error "function '$func' names $tok, not an input ($inputs)" }
            append e [lindex $bits $k]
        } elseif {$tok in {& *}} { append e " && "
        } elseif {$tok in {| +}} { append e " || "
        } elseif {$tok eq "^"} { append e " ^ "
        } elseif {$tok in {! ( )}} { append e $tok
        } elseif {[string trim $tok] eq ""} { append e " "
        } else { error "function '$func': unsupported token '$tok'" }
    }
    return [expr "(($e) ? 1 : 0)"]
}

# Liberty function -> Verilog expression.
proc ox_func_verilog {func} {
    return [string map {! ~ + | * &} $func]
}

# Spec of an oxrail cell. Besides the keys above: phases (power clock pairs in level order, ox_cell_phases),
# complements ({P Q} pairs of function.txt), depth, vectors (the valid input vectors, ox_valid_vectors):
# every bench simulates and every writer lists those vectors only.
proc ox_spec_oxrail {cell} {
    set nl [file join $::ox_root build cells $cell.rc.spice]
    set pins [ox_subckt_pins $nl $cell]
    set phases [ox_cell_phases $pins]
    set inputs [ox_cell_inputs $pins]
    # dcnetlist: the extraction without parasitics (same devices and junction areas), for .op leakage:
    # the R+C netlist's sub-ohm resistors leave the sources' .op branch currents with a floor of a few
    # fA (double-precision rounding at 1.8 V), 3 % of a 0.2 pW NAND2 leakage
    set spec [dict create cell $cell netlist $nl dcnetlist [file join $::ox_root build cells $cell.lvs.spice] \
        pins $pins inputs $inputs out Y func "" roles [list pwr [lindex $phases 0 0] gnd [lindex $phases 0 1] nwell VDD pwell VSS] \
        phases $phases complements {} depth [llength $phases] vectors [ox_valid_vectors $inputs {}]]
    if {[llength $inputs]} {
        if {"Y" ni $pins} { error "$nl: $cell has inputs but no output Y" }
        set logic [ox_cell_logic $cell $inputs $phases]
        foreach k {func complements depth vectors} { dict set spec $k [dict get $logic $k] }
        if {[catch {ox_func_eval [dict get $spec func] $inputs [lrepeat [llength $inputs] 0]} e]} {
            error "[dict get $logic file]: $e"
        }
    }
    return $spec
}

# Spec of kit cell CELL with Liberty function FUNC of its output (Y, or X where the kit names it so).
proc ox_spec_kit {cell func} {
    set nl [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set pins [ox_subckt_pins $nl $cell {VPWR VGND VPB VNB}]
    set out [expr {"Y" in $pins ? "Y" : "X"}]
    if {$out ni $pins} { error "$nl: $cell has no output Y or X (pins: $pins)" }
    set inputs {}
    foreach p $pins { if {$p ni [list $out VPWR VGND VPB VNB]} { lappend inputs $p } }
    set inputs [lsort $inputs]
    return [dict create cell $cell netlist $nl pins $pins inputs $inputs out $out func $func \
        roles {pwr VPWR gnd VGND nwell VPB pwell VNB} phases {{VPWR VGND}} complements {} depth 1 \
        vectors [ox_valid_vectors $inputs {}]]
}

# Power pairs of a spec in level order (a spec without the key: its pwr/gnd roles).
proc ox_spec_phases {spec} {
    if {[dict exists $spec phases]} { return [dict get $spec phases] }
    set r [dict get $spec roles]
    return [list [list [dict get $r pwr] [dict get $r gnd]]]
}
# Valid input vectors of a spec (default every vector).
proc ox_spec_vectors {spec} {
    if {[dict exists $spec vectors]} { return [dict get $spec vectors] }
    return [ox_valid_vectors [dict get $spec inputs] {}]
}
# The complement partner of input PIN in SPEC ("" when it has none).
proc ox_spec_partner {spec pin} {
    if {![dict exists $spec complements]} { return "" }
    foreach c [dict get $spec complements] {
        lassign $c p q
        if {$pin eq $p} { return $q }
        if {$pin eq $q} { return $p }
    }
    return ""
}
# Depth of a spec (default 1).
proc ox_spec_depth {spec} {
    return [expr {[dict exists $spec depth] ? [dict get $spec depth] : 1}]
}

# Side states of input PIN of SPEC: one per valid vector (ox_spec_vectors) with PIN's bit 0 (its
# complement partner's, if any, 1: the two switch together), in vector order. Each a dict:
#   bits   that vector
#   when   the Liberty condition on the other inputs (PIN and its partner left out): "B", "A0&!A1"; ""
#          when there are none
#   sense  Y's sense as PIN rises in that state (positive_unate or negative_unate); "" where PIN does not
#          switch Y
proc ox_side_states {spec pin} {
    set inputs [dict get $spec inputs]
    set n [llength $inputs]
    set k [lsearch -exact $inputs $pin]
    set partner [ox_spec_partner $spec $pin]
    set kp [lsearch -exact $inputs $partner]
    set out {}
    foreach i [ox_spec_vectors $spec] {
        set b [ox_vector_bits $i $n]
        if {[lindex $b $k]} continue
        set b1 [lreplace $b $k $k 1]
        if {$kp >= 0} { set b1 [lreplace $b1 $kp $kp 0] }
        set y0 [ox_func_eval [dict get $spec func] $inputs $b]
        set y1 [ox_func_eval [dict get $spec func] $inputs $b1]
        set sense [expr {$y0 == $y1 ? "" : ($y1 ? "positive_unate" : "negative_unate")}]
        set w {}
        foreach p $inputs x $b {
            if {$p ne $pin && $p ne $partner} { lappend w [expr {$x ? $p : "!$p"}] }
        }
        lappend out [dict create bits $b when [join $w &] sense $sense]
    }
    return $out
}
# The side states of PIN in which it switches Y (its arc states): one timing arc each in the Liberty when
# there are several (ox_arc_when).
proc ox_arc_states {spec pin} {
    lmap s [ox_side_states $spec $pin] { expr {[dict get $s sense] eq "" ? [continue] : $s} }
}
# timing_sense of PIN over all its arc states (non_unate when they differ); "" when PIN never switches Y.
proc ox_arc_sense {spec pin} {
    set senses [lsort -unique [lmap s [ox_arc_states $spec $pin] {dict get $s sense}]]
    expr {[llength $senses] == 1 ? [lindex $senses 0] : [llength $senses] ? "non_unate" : ""}
}
# The `when` that names arc state STATE of PIN in the Liberty: "" when PIN has one arc state (its arc is
# the same in every state in which it switches Y, so it needs no condition).
proc ox_arc_when {spec pin state} {
    expr {[llength [ox_arc_states $spec $pin]] > 1 ? [dict get $state when] : ""}
}
# The sdf_cond (and Verilog specify condition) of Liberty condition WHEN: "A0 == 1'b1 && A1 == 1'b0".
proc ox_sdf_cond {when} {
    join [lmap lit [split $when &] {
        string cat [string trimleft $lit !] " == 1'b" [expr {[string index $lit 0] eq "!" ? 0 : 1}]
    }] " && "
}

proc ox_fmt {x} { return [format %.6g $x] }

# Timing deck for PIN of SPEC at CORNER over SLEWS (ns) x LOADS (pF). Returns {dir name text}.
# One copy per arc state of PIN (ox_arc_states: the other inputs held at that state's levels), slew and
# load, key <state>_<slew>_<load> (indices); and, when the reference point (ox_char ref_slew, ref_load) is
# among the deck's, one copy per side state in which PIN does not switch Y, key n<side state index>, at
# that point, for the pin's capacitance over every state (ox_parse_caps).
# Every power clock pair (ox_spec_phases) at full rails: each PCk its own source at VDD (phase 1: Vpwr<k>,
# phase m > 1: Vpwr<k>_ph<m>), each NCk at 0. A pin with a complement partner: the partner is driven with
# the opposite ramp (same times and slew).
proc ox_bench_timing {spec corner pin slews loads dir} {
    global ox_char
    set cell [dict get $spec cell]
    set arcs [ox_arc_states $spec $pin]
    if {![llength $arcs]} { error "$cell: input $pin never controls Y (function [dict get $spec func])" }
    set vdd [dict get [ox_corner $corner] vdd]
    set t1 $ox_char(t1); set tend [expr {$t1 + $ox_char(win)}]
    # gmin of the spec: the default 1e-12 S pulls a series stack's inner node (left at a voltage set by pA
    # leakages) away from its true DC state, which moved the NAND2's B->Y fall 0.7 % at the fastest point
    set deck [ox_spice_header $corner gmin=$::ox_bennett(gmin)]
    append deck ".include [dict get $spec netlist]\n"
    append deck "Vvdd vdd 0 $vdd\nVhi hi 0 $vdd\n"
    set a 0
    foreach st $arcs {
        set i 0
        foreach s $slews {
            set j 0
            foreach l $loads {
                append deck [ox_timing_copy $spec $corner $pin $st $s $l ${a}_${i}_$j]
                incr j
            }
            incr i
        }
        incr a
    }
    if {[ox_has_ref_point $slews $loads]} {
        set n 0
        foreach st [ox_side_states $spec $pin] {
            if {[dict get $st sense] eq ""} {
                append deck [ox_timing_copy $spec $corner $pin $st $ox_char(ref_slew) $ox_char(ref_load) n$n]
            }
            incr n
        }
    }
    # time step tied to the fastest input ramp: at most 1/30 of it (and max_step) over the edge and
    # dense_ps after it (ox_step_guide), then growing to tail_step over the rest of the window
    set ramp0 [expr {[tcl::mathfunc::min {*}$slews] * 1e-9 / 0.6}]
    set mstep [expr {min($ox_char(max_step), $ramp0 / $ox_char(steps_per_ramp))}]
    append deck [ox_step_guide [list $t1] $ramp0 $mstep $ox_char(tail_step)]
    append deck ".tran [ox_fmt [expr {$mstep / 5}]] [ox_fmt $tend] 0 [ox_fmt $ox_char(tail_step)]\n.end\n"
    return [list $dir timing_${cell}_${pin}_$corner $deck]
}
proc ox_has_ref_point {slews loads} {
    expr {[lsearch -exact -real $slews $::ox_char(ref_slew)] >= 0 && [lsearch -exact -real $loads $::ox_char(ref_load)] >= 0}
}

# One copy K of a timing deck: two instances of SPEC's cell, the other inputs at side state STATE's levels,
# load L pF, each with its own sources: in the first PIN ramps 0 -> VDD at t1 (edge 1), in the second
# VDD -> 0 at t1 (edge 2), each from the operating point with PIN at its level before the edge (slew S
# ns). Measures the input charge over each ramp (q1_K, q2_K) and, where PIN switches Y in STATE, the
# delays (d1_K, d2_K), Y's transitions (t1_K, t2_K) and each power clock's energy over each edge's window
# (p1_K, p2_K).
proc ox_timing_copy {spec corner pin state s l k} {
    global ox_char
    set vdd [dict get [ox_corner $corner] vdd]
    set t1 $ox_char(t1); set tend [expr {$t1 + $ox_char(win)}]
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set ramp [expr {$s * 1e-9 / 0.6}]
    set sense [dict get $state sense]
    set d ""
    foreach e {1 2} from [list 0 $vdd] to [list $vdd 0] dir {RISE FALL} {
        set x $k$e
        append d [ox_timing_instance $spec $corner $pin $state $l $x \
            "PWL(0 $from [ox_fmt $t1] $from [ox_fmt [expr {$t1 + $ramp}]] $to)" \
            "PWL(0 $to [ox_fmt $t1] $to [ox_fmt [expr {$t1 + $ramp}]] $from)"]
        append d ".meas tran q${e}_$k INTEG i(Vin$x) FROM=[ox_fmt $t1] TO=[ox_fmt [expr {$t1 + $ramp}]]\n"
        if {$sense eq ""} continue
        # Y's edge: with the input (negative_unate: against it)
        set ydir [expr {($sense eq "negative_unate") == ($dir eq "RISE") ? "FALL" : "RISE"}]
        append d ".meas tran d${e}_$k TRIG v(in$x) VAL=$mid $dir=1 TARG v(y$x) VAL=$mid $ydir=1\n"
        if {$ydir eq "RISE"} { set a $lo; set b $hi } else { set a $hi; set b $lo }
        append d ".meas tran t${e}_$k TRIG v(y$x) VAL=$a $ydir=1 TARG v(y$x) VAL=$b $ydir=1\n"
        set ph 0
        foreach pair [ox_spec_phases $spec] {
            set sfx [expr {$ph ? "_ph[expr {$ph + 1}]" : ""}]
            append d ".meas tran p${e}_$k$sfx INTEG i(Vpwr$x$sfx) FROM=[ox_fmt $t1] TO=[ox_fmt $tend]\n"
            incr ph
        }
    }
    return $d
}

# Instance X of SPEC's cell for one edge of a timing copy: PIN driven by the source Vin<X> (PWL text
# WAVE), its complement partner, if any, by Vinp<X> (PWAVE), the other inputs at STATE's levels, every
# power clock pair at full rails from sources of its own (Vpwr<X>, Vpwr<X>_ph2 ...), load L pF on y<X>.
proc ox_timing_instance {spec corner pin state l x wave pwave} {
    set vdd [dict get [ox_corner $corner] vdd]
    set roles [dict get $spec roles]
    set partner [ox_spec_partner $spec $pin]
    set d "Vin$x in$x 0 $wave\n"
    if {$partner ne ""} { append d "Vinp$x inp$x 0 $pwave\n" }
    set m [dict create [dict get $roles nwell] vdd [dict get $roles pwell] 0 [dict get $spec out] y$x $pin in$x]
    if {$partner ne ""} { dict set m $partner inp$x }
    set ph 0
    foreach pair [ox_spec_phases $spec] {
        set sfx [expr {$ph ? "_ph[expr {$ph + 1}]" : ""}]
        append d "Vpwr$x$sfx pwr$x$sfx 0 $vdd\n"
        dict set m [lindex $pair 0] pwr$x$sfx
        dict set m [lindex $pair 1] 0
        incr ph
    }
    foreach p [dict get $spec inputs] b [dict get $state bits] {
        if {$p ne $pin && $p ne $partner} { dict set m $p [expr {$b ? "hi" : "0"}] }
    }
    append d [ox_spice_inst X$x [dict get $spec cell] [dict get $spec pins] $m]
    append d "Cl$x y$x 0 ${l}p\n"
    return $d
}

# Time points a deck must take near its input edges EDGES (s): from each edge, every H over the ramp RAMP
# and ox_char(dense_ps) after it, then gaps growing 1.2 times a point up to HMAX (default
# ox_char(max_step)). Returned as an unconnected PWL source (a breakpoint at each point), so that the
# deck's max step can be HMAX over the quiet rest of its windows. Measured against a 4 x finer step over the whole
# deck (the fastest two slews of inv_1, mux2_1, cinv_1 at tt and ss, every load): delays within 0.04 %,
# transitions 0.05 %, power 0.15 %, capacitance 0.08 %, where H over the whole deck was within 0.07, 0.44,
# 0.24 and 0.06 %, in 3.4 x fewer time points.
proc ox_step_guide {edges ramp h {hmax ""}} {
    if {$hmax eq ""} { set hmax $::ox_char(max_step) }
    set pts {}
    foreach te [lsort -real $edges] {
        set t $te
        while {$t < $te + $ramp + $::ox_char(dense_ps) * 1e-12} { lappend pts $t; set t [expr {$t + $h}] }
        set g $h
        while {$g < $hmax} { lappend pts $t; set g [expr {$g * 1.2}]; set t [expr {$t + $g}] }
    }
    set w "0 0"
    set last 0
    foreach t [lsort -real $pts] {
        if {[ox_fmt $t] <= $last} continue
        set last [ox_fmt $t]
        append w " $last 0"
    }
    return "Vstep stp 0 PWL($w)\nRstep stp 0 1k\n"
}

# Parse a timing deck's log (ox_bench_timing). Returns a dict:
#   sense  PIN's timing_sense over its arc states (ox_arc_sense)
#   arcs   per arc state (ox_arc_states order) a dict: when (ox_arc_when), sense, and lists (row = slew,
#          column = load) of cell_rise cell_fall rise_transition fall_transition (ns), rise_power
#          fall_power (pJ) and rise_cap fall_cap (pF, per point) (ox_parse_arc)
#   caps   per side state (ox_side_states order) {rise_cap fall_cap} (pF) at the reference point; empty
#          when the deck does not hold it
proc ox_parse_timing {spec corner pin slews loads log where} {
    # every edge starts from the operating point: a deck whose DC solution fell back to a transient op
    # (a stack's inner node short of its DC state) measures another history
    if {[regexp -line {^Note: Transient op started} $log]} { error "$where: no operating point found (ngspice fell back to a transient op)" }
    set v [ox_spice_values $log]
    set arcs {}
    set a 0
    foreach st [ox_arc_states $spec $pin] {
        lappend arcs [dict merge [dict create when [ox_arc_when $spec $pin $st] sense [dict get $st sense]] \
            [ox_parse_arc $spec $corner $st $slews $loads $v $a $where]]
        incr a
    }
    set caps {}
    if {[ox_has_ref_point $slews $loads]} {
        set i [lsearch -exact -real $slews $::ox_char(ref_slew)]
        set j [lsearch -exact -real $loads $::ox_char(ref_load)]
        set vdd [dict get [ox_corner $corner] vdd]
        set n 0; set a 0
        foreach st [ox_side_states $spec $pin] {
            set k [expr {[dict get $st sense] eq "" ? "n$n" : "${a}_${i}_$j"}]
            if {[dict get $st sense] ne ""} { incr a }
            lappend caps [list [expr {-[ox_need $v q1_$k $where] / $vdd * 1e12}] [expr {[ox_need $v q2_$k $where] / $vdd * 1e12}]]
            incr n
        }
    }
    return [dict create sense [ox_arc_sense $spec $pin] arcs $arcs caps $caps]
}

# Tables of arc state STATE (index A) from the deck's values V: lists (row = slew, column = load) of
# cell_rise cell_fall rise_transition fall_transition (ns), rise_power fall_power (pJ) and rise_cap
# fall_cap (pF). Internal energy per power clock: keys rise_power/<PC pin> and fall_power/<PC pin> (the
# energy from that pin's source over the output edge's window, less C_load*VDD^2 for a rising Y from the
# output stage's clock, the last pair's; a level-0 cell's load is charged through its data inputs, so
# nothing is taken off); rise_power and fall_power are their sum.
proc ox_parse_arc {spec corner state slews loads v a where} {
    set vdd [dict get [ox_corner $corner] vdd]
    set phases [ox_spec_phases $spec]
    set np [llength $phases]
    set outpc [lindex $phases end 0]
    set level0 [expr {[ox_spec_depth $spec] == 0}]
    set neg [expr {[dict get $state sense] eq "negative_unate"}]
    set r [dict create]
    set pgkeys {}
    foreach pair $phases { lappend pgkeys rise_power/[lindex $pair 0] fall_power/[lindex $pair 0] }
    foreach key [concat {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_cap fall_cap} $pgkeys] {
        dict set r $key {}
    }
    set i 0
    foreach s $slews {
        set row [dict create]
        set j 0
        foreach l $loads {
            set k ${a}_${i}_$j
            foreach q {d1 d2 t1 t2 q1 q2} { set $q [ox_need $v ${q}_$k $where] }
            # edge 1 = input rise; with negative sense Y falls on it
            if {$neg} {
                set yr_d $d2; set yf_d $d1; set yr_t $t2; set yf_t $t1; set ep_r p2; set ep_f p1
            } else {
                set yr_d $d1; set yf_d $d2; set yr_t $t1; set yf_t $t2; set ep_r p1; set ep_f p2
            }
            # i(V) is the current into the source's + node: delivered charge = -integral
            set ph 0
            set erise_all 0.0; set efall_all 0.0
            foreach pair $phases {
                set sfx [expr {$ph ? "_ph[expr {$ph + 1}]" : ""}]
                set pcpin [lindex $pair 0]
                set yr_p [ox_need $v ${ep_r}_$k$sfx $where]
                set yf_p [ox_need $v ${ep_f}_$k$sfx $where]
                set erise [expr {-$yr_p * $vdd * 1e12}]
                if {$pcpin eq $outpc && !$level0} { set erise [expr {$erise - $l * $vdd * $vdd}] }
                set efall [expr {-$yf_p * $vdd * 1e12}]
                dict lappend row rise_power/$pcpin $erise
                dict lappend row fall_power/$pcpin $efall
                if {$np == 1} {
                    set erise_all $erise; set efall_all $efall
                } else {
                    set erise_all [expr {$erise_all + $erise}]; set efall_all [expr {$efall_all + $efall}]
                }
                incr ph
            }
            dict lappend row cell_rise [expr {$yr_d * 1e9}]
            dict lappend row cell_fall [expr {$yf_d * 1e9}]
            dict lappend row rise_transition [expr {$yr_t * 1e9}]
            dict lappend row fall_transition [expr {$yf_t * 1e9}]
            dict lappend row rise_power $erise_all
            dict lappend row fall_power $efall_all
            dict lappend row rise_cap [expr {-$q1 / $vdd * 1e12}]
            dict lappend row fall_cap [expr {$q2 / $vdd * 1e12}]
            incr j
        }
        dict for {key vals} $row { dict lappend r $key $vals }
        incr i
    }
    return $r
}

# Leakage deck: one copy per valid input vector (ox_spec_vectors). PWR/GND: voltages of every power clock
# pair's sources (default VDD / 0; each PCk and NCk its own source: phase 1 Vpwr<i> Vgnd<i>, phase m > 1
# Vpwr<i>_ph<m> Vgnd<i>_ph<m>); WITH_INPUTS (default 1): count the input sources' power too (their gate
# leakage is dissipated in the cell). Returns {dir name text}.
# PROBE 1: also echo, per vector, the power of the devices' gate-induced drain/source leakage
# (BSIM4 igidl, igisl, times the drain/source to body voltage) g<i> and of their channel current
# (id times vds) c<i>, and of their source/drain junctions to the body (ibd, ibs times the junction
# voltage) j<i>, summed over the cell's transistors.
proc ox_bench_leak {spec corner dir {pwr ""} {gnd 0} {with_inputs 1} {tag leak} {probe 0}} {
    set vdd [dict get [ox_corner $corner] vdd]
    if {$pwr eq ""} { set pwr $vdd }
    set cell [dict get $spec cell]
    set pins [dict get $spec pins]
    set roles [dict get $spec roles]
    set inputs [dict get $spec inputs]
    set out [dict get $spec out]
    set phases [ox_spec_phases $spec]
    set n [llength $inputs]
    set nl [expr {[dict exists $spec dcnetlist] ? [dict get $spec dcnetlist] : [dict get $spec netlist]}]
    set deck [ox_spice_header $corner gmin=$::ox_bennett(gmin)]
    append deck ".include $nl\n"
    set ctl ".control\nop\n"
    foreach i [ox_spec_vectors $spec] {
        set m [dict create]
        set srcs {}
        set ph 0
        foreach pair $phases {
            set sfx [expr {$ph ? "_ph[expr {$ph + 1}]" : ""}]
            foreach role {pwr gnd} val [list $pwr $gnd] pp $pair {
                append deck "V${role}$i$sfx ${role}$i$sfx 0 $val\n"
                dict set m $pp ${role}$i$sfx
                lappend srcs V${role}$i$sfx ${role}$i$sfx
            }
            incr ph
        }
        foreach role {nwell pwell} val [list $vdd 0] {
            append deck "V${role}$i ${role}$i 0 $val\n"
            dict set m [dict get $roles $role] ${role}$i
            lappend srcs V${role}$i ${role}$i
        }
        foreach p $inputs b [ox_vector_bits $i $n] {
            append deck "Vin${p}$i in${p}$i 0 [expr {$b ? $vdd : 0}]\n"
            dict set m $p in${p}$i
            if {$with_inputs} { lappend srcs Vin${p}$i in${p}$i }
        }
        if {$out in $pins} {
            dict set m $out y$i
            append deck "Cl$i y$i 0 5f\n"
        }
        append deck [ox_spice_inst X$i $cell $pins $m]
        set terms {}
        foreach {src node} $srcs { lappend terms "v($node)*[string tolower $src]#branch" }
        append ctl "let p$i = -([join $terms { + }])\necho OXV p$i \$&p$i\n"
        if {$probe} {
            set g {}; set ch {}; set jn {}
            foreach d [ox_subckt_devices $nl $cell] {
                lassign $d dn model
                set at "@m.x$i.[string tolower $dn].m$model"
                lappend g "abs($at\[igidl\]*($at\[vds\]-$at\[vbs\]))+abs($at\[igisl\]*$at\[vbs\])"
                lappend ch "abs($at\[id\]*$at\[vds\])"
                lappend jn "abs($at\[ibd\]*($at\[vbs\]-$at\[vds\]))+abs($at\[ibs\]*$at\[vbs\])"
            }
            append ctl "let j$i = [join $jn +]\necho OXV j$i \$&j$i\n"
            append ctl "let g$i = [join $g +]\necho OXV g$i \$&g$i\n"
            append ctl "let c$i = [join $ch +]\necho OXV c$i \$&c$i\n"
        }
    }
    append ctl ".endc\n"
    append deck $ctl ".end\n"
    return [list $dir ${tag}_${cell}_$corner $deck]
}

# Leakage per valid vector (W), list in the order of ox_spec_vectors.
proc ox_parse_leak {spec log where {what p}} {
    set v [ox_spice_values $log]
    set r {}
    foreach i [ox_spec_vectors $spec] {
        lappend r [ox_need $v $what$i $where]
    }
    return $r
}

# PWL text PTS ("t v t v ...", times rising) with points added on every segment, on its line: from each end
# of the segment at GRID, 3 GRID, 7 GRID ... (each gap twice the one before, up to MSTEP) within its first
# half from that end. ngspice stops at every PWL point and goes on at a tenth of the gap to the next, so the
# step near every corner is that of a max step of GRID while the ramp between runs at MSTEP. PTS unchanged
# when MSTEP <= GRID.
proc ox_pwl_corners {pts mstep grid} {
    if {$mstep <= $grid} { return $pts }
    set p [string trim $pts]
    set out {}
    for {set i 0} {$i + 3 < [llength $p]} {incr i 2} {
        lassign [lrange $p $i $i+3] ta va tb vb
        lappend out $ta $va
        set add {}
        set x $grid; set gap $grid
        while {$gap <= $mstep && $x < ($tb - $ta) / 2.0} {
            lappend add [format %.12g [expr {$ta + $x}]] [format %.12g [expr {$tb - $x}]]
            set gap [expr {2 * $gap}]
            set x [expr {$x + $gap}]
        }
        foreach t [lsort -real -unique $add] {
            lappend out $t [format %.12g [expr {$va + ($vb - $va) * ($t - $ta) / double($tb - $ta)}]]
        }
    }
    lappend out {*}[lrange $p end-1 end]
    return [join $out " "]
}

# Mission bench: dissipated energy per Bennett cycle vs ramp time, one deck per cell and corner.
# One copy per (input vector, ramp T): inputs held at full levels, load LOAD (F) on Y, own clock sources.
# Cycle: rest at VDD/2, the power clock pairs ramp out to the rails one level after the other over T each
# (level 1 first), hold HOLD, ramp back over T each in reverse order, rest HOLD (one pair: out over T, hold,
# back over T, rest). A level-0 cell (depth 0): the selects (complement pairs) held at full levels, the other
# (data) inputs driven as a Bennett-clocked upstream output, from VDD/2 out to their level and back with
# level 1's clocks, each its own source.
# Two cycles; the energy delivered over the second cycle (rest to rest) is the energy dissipated per cycle
# (the state it starts and ends in is the same periodic rest state).
# Every energy bench runs with the spec's gmin (tech/signoff.tcl); VECTORS: the input vectors (default the
# valid ones, ox_spec_vectors). OPTS (default ""): reltol 1e-6, abstol 1e-15, vntol 1e-7, chgtol 1e-18, and
# where the corners are graded (ox_pwl_corners: ramps past 200 ns) vntol 1e-8 and chgtol 1e-19, since
# within such a ramp the step is the tolerances' choice: at the looser pair oxrail__inv_1 A=1 at 703.8 ns
# dissipated 1.034 aJ, 1.057 at the tighter (1.056 with a 0.2 ns step over the whole cycle). (The tighter
# pair at the 1 ns ramp's 1 ps step held the cinv's deck at one time point for over 13 minutes.)
# Measured: e<v>_<r> (J, from the power clocks, and a level-0 cell's data-input sources), eb<v>_<r> (J, from
# the VDD bias and the held input sources, which feed the cell too) and V(Y) at the end of each cycle
# ya<v>_<r>, yb<v>_<r> (V).
proc ox_bench_energy {spec corner ramps hold load dir {tag energy} {vectors {}} {opts ""} {steps 1000}} {
    set vdd [dict get [ox_corner $corner] vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set cell [dict get $spec cell]
    set pins [dict get $spec pins]
    set roles [dict get $spec roles]
    set inputs [dict get $spec inputs]
    set out [dict get $spec out]
    set phases [ox_spec_phases $spec]
    set np [llength $phases]
    set level0 [expr {[ox_spec_depth $spec] == 0}]
    set held {}
    if {[dict exists $spec complements]} { set held [concat {*}[dict get $spec complements]] }
    set n [llength $inputs]
    set tmin [lindex [lsort -real $ramps] 0]
    # max step: STEPS over the shortest ramp; where that is longer than GRID (1/50 of the hold), the PWL
    # points graded from each corner (ox_pwl_corners) resolve the corners, the hold and the rest as a max step
    # of GRID would, at a fraction of the time points of a microsecond ramp
    set mstep [expr {$tmin / $steps}]
    set grid [expr {$hold / 50.0}]
    if {$opts eq ""} {
        set opts [list reltol=1e-6 abstol=1e-15 {*}[expr {$mstep > $grid ? {vntol=1e-8 chgtol=1e-19} : {vntol=1e-7 chgtol=1e-18}}]]
    }
    set deck [ox_spice_header $corner gmin=$::ox_bennett(gmin) {*}$opts]
    append deck ".include [dict get $spec netlist]\nVvdd vdd 0 $vdd\nVhi hi 0 $vdd\n"
    set t0 1e-9
    set tend 0
    if {![llength $vectors]} { set vectors [ox_spec_vectors $spec] }
    foreach i $vectors {
        set bits [ox_vector_bits $i $n]
        set r 0
        foreach T $ramps {
            set k ${i}_$r
            set per [expr {2 * $np * $T + 2 * $hold}]
            # PWL of phase m (0 = level 1) from VDD/2 out to VP / VN and back; per cycle points at
            # m T (rest), (m+1) T (out), (2 np-1-m) T + hold (hold ends), (2 np-m) T + hold (back)
            set pwl [dict create]
            for {set m 0} {$m < $np} {incr m} {
                set pc "0 $half"; set nc "0 $half"
                foreach cyc {0 1} {
                    set s [expr {$t0 + $cyc * $per}]
                    foreach {dt vp vn} [list [expr {$m * $T}] $half $half [expr {($m + 1) * $T}] $vdd 0 \
                                             [expr {(2 * $np - 1 - $m) * $T + $hold}] $vdd 0 \
                                             [expr {(2 * $np - $m) * $T + $hold}] $half $half] {
                        append pc " [ox_fmt [expr {$s + $dt}]] $vp"; append nc " [ox_fmt [expr {$s + $dt}]] $vn"
                    }
                }
                dict set pwl $m [list [ox_pwl_corners $pc $mstep $grid] [ox_pwl_corners $nc $mstep $grid]]
            }
            set e1 [expr {$t0 + $per}]; set e2 [expr {$t0 + 2 * $per}]
            if {$e2 > $tend} { set tend $e2 }
            set m [dict create [dict get $roles nwell] bias$k [dict get $roles pwell] 0 $out y$k]
            set pterms {}
            for {set ph 0} {$ph < $np} {incr ph} {
                set sfx [expr {$ph ? "_ph[expr {$ph + 1}]" : ""}]
                lassign [dict get $pwl $ph] pc nc
                append deck "Vpc$k$sfx pc$k$sfx 0 PWL($pc)\nVnc$k$sfx nc$k$sfx 0 PWL($nc)\n"
                dict set m [lindex $phases $ph 0] pc$k$sfx
                dict set m [lindex $phases $ph 1] nc$k$sfx
                lappend pterms "v(pc$k$sfx)*i(Vpc$k$sfx)" "v(nc$k$sfx)*i(Vnc$k$sfx)"
            }
            append deck "Vbias$k bias$k 0 $vdd\nVhi$k hi$k 0 $vdd\n"
            foreach p $inputs b $bits {
                if {$level0 && $p ni $held} {
                    # data input of a level-0 cell: level 1's clock waveform, to this input's level
                    set w [lindex [dict get $pwl 0] [expr {$b ? 0 : 1}]]
                    append deck "Vd$p$k d$p$k 0 PWL($w)\n"
                    dict set m $p d$p$k
                    lappend pterms "v(d$p$k)*i(Vd$p$k)"
                } else {
                    dict set m $p [expr {$b ? "hi$k" : "0"}]
                }
            }
            append deck [ox_spice_inst X$k $cell $pins $m]
            append deck "Cl$k y$k 0 $load\n"
            append deck "Bp$k p$k 0 V=-([join $pterms +])\n"
            append deck "Bq$k q$k 0 V=-$vdd*(i(Vbias$k)+i(Vhi$k))\n"
            append deck ".meas tran e$k INTEG v(p$k) FROM=[ox_fmt $e1] TO=[ox_fmt $e2]\n"
            append deck ".meas tran eb$k INTEG v(q$k) FROM=[ox_fmt $e1] TO=[ox_fmt $e2]\n"
            append deck ".meas tran ya$k FIND v(y$k) AT=[ox_fmt $e1]\n"
            append deck ".meas tran yb$k FIND v(y$k) AT=[ox_fmt $e2]\n"
            incr r
        }
    }
    append deck ".tran [ox_fmt $mstep] [ox_fmt [expr {$tend + 1e-9}]] 0 [ox_fmt $mstep]\n.end\n"
    return [list $dir ${tag}_${cell}_$corner $deck]
}
