# Stage bench: independent benches. Every simulated figure of the committed Liberty views
# (views/oxrail__<corner name>.lib, every corner of tech/signoff.tcl) and of reports/characterisation.md
# is compared with a simulation of this stage's own: decks, runner, .meas/.op measurements and output
# parser are in tests/bench/simulate.tcl, the plan read from the files under test, the Liberty and
# markdown readers and the comparisons in tests/bench/compare.tcl; neither shares code with char/ or
# scripts/sim.tcl. Inputs: build/cells/<cell>.rc.spice, the kit's models and hd cells' SPICE, the cells'
# function.txt, tech/signoff.tcl, and the files under test.
#
# Definitions reproduced (the library's claims):
#  - side states of an input P: the valid vectors with P = 0 (and its complement partner = 1); an arc
#    state is one in which P switches Y, its sense Y's as P rises in it.
#  - timing, clocks at full rails (PC = VDD, NC = 0, VDD = VDD, VSS = 0): linear input ramp lasting
#    slew/0.6 (20-80 % = slew); each edge of the pin at 1 ns from the operating point with the pin at its
#    level before the edge (an instance a rising and a falling edge), its window 10 ns; the other inputs held at the
#    side state's levels, every arc state of every pin simulated (one copy each, one deck a cell and
#    corner); load = index_2 pF on Y. cell_rise/cell_fall 50 % -> 50 % for the Y edge that rises/falls;
#    transitions 20-80 % of that edge. Points: for each table its corner (smallest slew and load) and its
#    middle grid point, the reference point 0.05 ns / 0.005 pF, the library's limits point and each pin's
#    own limits point (compared wherever they lie on the grid).
#  - which Liberty entry covers a state: the timing group (and the internal_power groups) of the pin
#    whose `when` names the state's other inputs (the pin and its partner left out), its timing_sense the
#    state's own, its tables that state's; or the pin's one group without a `when`, which covers every
#    arc state of the pin: its tables the worst (largest) over them, its timing_sense theirs (non_unate
#    for both senses). A `when` naming no arc state, a state covered twice or not at all: fail.
#  - rise/fall_capacitance: charge the input source delivers over the rising ramp (0-100 %) / VDD, and
#    the charge drawn back over the falling ramp / VDD, at 0.05 ns / 0.005 pF, the largest over every
#    side state (Y switching in it or not: a copy measuring the input charge alone where it does not);
#    capacitance = the largest of the states' means.
#  - rise_power: energy from PC over the 10 ns window of the input edge that makes Y rise, less
#    C_load*VDD^2; fall_power: energy from PC over the window of the edge that makes Y fall.
#  - leakage: `.op`, gmin 1e-18, power delivered by every source (PC, NC, both biases, the inputs) per
#    vector, matched to each leakage_power by its `when`; cell_leakage_power = the mean.
#  - limits: each input's max_transition and Y's max_capacitance above 0 and no looser than the library's
#    (tech/signoff.tcl); the limits gate: at slew = the pin's own max_transition and load = Y's own
#    max_capacitance, read from each corner's Liberty, Y's rise and fall transitions in every arc state
#    <= the library's max_transition.
#  - report: the full-rail rows of every corner, one per arc state ("A->Y", and " when W" after it for a
#    pin of several arc states; cell and kit twin: tpLH tpHL tr tf at 0.05 ns / 5 fF, Cin the state's
#    mean, energy/cycle = PC or VPWR energy over both windows, mean leakage); the Bennett sweep (tt, 5 fF,
#    clocks rest at VDD/2, ramp over T, hold 10 ns, ramp back, rest 10 ns, two cycles from 1 ns, energy of
#    PC + NC + n-well bias + inputs over the second cycle, residual V(Y) at its end) at every column, which
#    must be ramps_ns of tech/signoff.tcl; the minimum-energy ramps (energy at T equal, at 0.8 T and
#    1.25 T not below the reported minimum); parked (PC = NC = VDD/2) and full-rail leakage per vector,
#    and its "What leaks" break-down: at the same operating points, summed over the cell's transistors,
#    |igidl * vdb| + |igisl * vsb| (GIDL/GISL), |id * vds| (channel), |ibd * vbd| + |ibs * vbs| (junction),
#    and the largest of the three named as what dominates.
#  Cells of several levels and dual-rail selects (issue 7), read by the bench's own readers:
#  - clock pairs from the netlist's pins, in level order: PC NC, or PC1 NC1, PC2 NC2 (level 1, level 2).
#    Full rails: every PCk = VDD, every NCk = 0, each PCk its own source. Leakage: every source, the
#    parked run with every clock at VDD/2.
#  - function.txt: first line the function; `complement P Q`: vectors with P == Q are not valid, never
#    simulated, and a Liberty `when` or report vector naming one fails (one may leave out the partner of the
#    pin it names); an arc of P (or Q) drives the partner with the opposite ramp (own source, same times);
#    `depth N` (default: the clock pairs); depth 0 is a level-0 cell (the TG mux).
#  - internal power, per power clock pin PCk: one internal_power group per PCk (related_pg_pin), each the
#    energy from that source over the edge's window; C_load*VDD^2 comes off the last level's (the output
#    stage's) rising-Y entry, and off none of a level-0 cell (its load charges through its data inputs).
#    The report's energy/cycle sums every clock. Also compared: voltage_map of every clock and bias pin,
#    pg_pin types, and related_power_pin / related_ground_pin (inputs: level 1's pair; Y: the last level's).
#  - Bennett, several pairs: each cycle the pairs ramp out over T one after the other (level 1 first),
#    hold, ramp back over T one after the other in reverse order, rest. A level-0 cell: selects (the
#    complement pairs) held at full levels, the data inputs driven from VDD/2 to their level and back with
#    the first pair's clocks; its energy counts those sources with the clocks. Report quantities:
#    `dissipated fJ` (every source), `of it N + ... fJ` for the sources named (PC + NC = every clock; all
#    of a cell's clock pins; one pair; a level-0 cell's data inputs), `residual V(Y) V`.
#
# Gate cases of these entry types (the end of this file): copies of the tt Liberty and of the report with
# an entry doubled, edges swapped, a sense flipped, min written for the mean, an invalid `when`, the PC1 and
# PC2 groups swapped or one dropped must fail on that entry's kind and on no other; one figure moved 0.9 x
# its limit off the simulated value passes, 1.1 x fails. Side states (issue 14): the tables of a pin's two
# `when` groups swapped, its `when` groups replaced by one unconditional group holding the faster state's
# tables, a rise_capacitance set to the smaller side state's, a limit 1.001 x the library's, a cell's limits
# loosened to the library's where it cannot meet them, a `when` naming a state in which the pin does not
# switch Y, one given twice or dropped: each fails on the mutated entries only; the unconditional group
# holding the worst state's tables, and a `when` in another literal order, pass.
#
# Time step: timing decks use max step = shortest input ramp / 20 (0.83 ps at slew 0.01 ns); Bennett
# decks group a cell's ramps within a factor 1.6 (each sweep ramp a deck with every vector; a minimum-energy
# ramp with its neighbours at 0.8 T and 1.25 T) and use max step = the deck's shortest ramp / 400, with
# reltol 1e-6, abstol 1e-15, vntol 1e-8, chgtol 1e-19 (the dissipated energy at slow ramps is ~1e-4 of the
# reactive energy that flows back and forth); past 100 ns ramps the max step is the ramp / 800, and PWL
# points graded from every clock corner (0.125 ns from it, then gaps doubling up to the max step) resolve
# the corners, the hold and the rest as a max step of 0.25 ns did over the whole deck (bn_pwl_graded;
# tests/bench/simulate.tcl gives the measured values), so that a microsecond ramp costs about 800 steps, not
# T / 0.25 ns. Decks hold one cell each, so that they stay small and run side by side. The test "bench
# step convergence" re-runs with the step halved (and the graded points' first step with it) the decks of
# the hardest cell of each kind (bn_conv_cells: single-level, two-level, level-0; the most vectors, then
# the largest netlist): its ff timing decks (and the kit twins'), and its fastest and slowest Bennett decks;
# each value must move by at most half its gate's limit. Measured (ff, the worst point of each quantity,
# the same as when every cell's ff deck was re-run): delays <= 0.047 %, transitions <= 0.24 %, internal
# power <= 0.14 %, input capacitance <= 0.15 %; Bennett
# dissipated energy <= 1.6 % and within 0.3 of half its gate (mux2_1 A0=1,A1=1,S=0 at 21.5 us: 0.2022 /
# 0.2055 aJ), residual V(Y) unchanged. A one-off halved-step re-run of every Bennett deck moved no value
# outside UNMET.md's scopes past 0.66 of half its gate (nor2_1 A=1,B=1 "of it PC + NC" at 30 ns).
#
# Tolerances (gate: |figure - simulated| <= rel*|simulated| + abs + half a unit of the figure's last
# printed digit). Each was set at about 2x the measured agreement with the committed files and 4x this
# bench's own step error, and is tight enough to catch a factor of 2, a rise/fall swap (where rise and
# fall differ beyond the gate: see "a swap of rise and fall tables is seen" at the end of this file) and a
# capacitance set to min(rise, fall) (2.7 % below the mean for oxrail inv_1). Measured agreement now
# (every side state; a fresh clone on 2 cores):
#   gate         tolerance          measured agreement
#   delay        0.5 % + 0.05 ps    <= 0.056 %  (ff)
#   transition   1 % + 0.05 ps      <= 0.29 %   (ff; 0.85 % on the views before each edge started from
#                                   the operating point: nor2_1 A fall_transition at ff, 0.1 ns / 5 fF)
#   cap          0.5 %              <= 0.09 %
#   power        1 % + 5 aJ         <= 0.48 %   (ff)
#   leak         0.2 %              <= 0.00036 %
#   rep_delay    0.5 %              <= 0.33 %   (ss; the report prints 0.1 ps: the rounding is added)
#   rep_cap      0.5 %              <= 0.14 %
#   rep_energy   0.5 %              <= 0.032 %
#   rep_leak     0.2 %              <= 0.028 %
#   leak_part    0.2 %              <= 0.031 %  (the "What leaks" break-down: the report's 4 printed digits)
#   ben_energy   1 % + 0.02 aJ      <= 0.64 % above 1 aJ, 1.6 % on nand2_1 A=1,B=1's 0.72 aJ "of it
#                                   PC + NC" at 1 us (0.42 of the limit), since the report's energy bench
#                                   resolves every corner as a step of 1/50 of the hold would (at ramp /
#                                   1000 alone it skipped over the 10 ns hold and rest at us ramps: 3.2 %
#                                   off at 1 us)
#   ben_resid    0.5 mV             <= 0.1 mV
#   min_energy   1 % + 0.02 aJ      <= 0.33 % (nand2_1 A=1,B=1 at 733.6 ns)
#                min_side: neighbours at 0.8 T and 1.25 T not below the minimum by more
#   parked       1 %                <= 0.58 %   (fW currents: ngspice's gmin terms are ~0.5 % of them)
#   limits       Y transition <= max_transition (no tolerance); the limit attributes in (0, library's]
# Results are saved to build/tests/bench/results.tcl: the damaged stage compares mutated copies with them.
source [file join $ox_root tests bench compare.tcl]

set bn_dir [ox_scratch bench]
set bn_R ""
ox_test "bench simulations" {
    set bn_jobs [ox_nproc]
    set ::bn_R [bn_simulate [file join $bn_dir runs] $bn_jobs [bn_plan]]
    bn_save $::bn_R
    set nd [llength [dict get $::bn_R decks]]
    set nc [tcl::mathop::+ {*}[lmap d [dict get $::bn_R decks] {lindex $d 3}]]
    format "%d ngspice decks (%d copies), %d at a time; results in %s" $nd $nc $bn_jobs [bn_results_file]
}

# The UNMET.md scope (bn_unmet): an entry of the row's cell at the row's ramp or longer is listed, one just
# below that ramp, another cell's, or any entry once the row is gone, fails as usual.
ox_test "bench UNMET.md scope: entries at T listed, just below T, other cells and without the row failed" {
    set sc [bn_unmet_scopes]
    ox_expect {[llength $sc]} "UNMET.md has no `CELL Bennett energy, ramps >= T ns` row"
    lassign [lindex $sc 0] c T
    set below [expr {$T * 0.999}]
    ox_expect {[bn_unmet "Bennett $c A=0 dissipated fJ at $T ns: 1 vs 2"]} "an entry at $T ns is not listed"
    ox_expect {[bn_unmet "$c vector 0 ramp $T ns dissipated fJ: 1 -> 2"]} "a convergence entry at $T ns is not listed"
    ox_expect {![bn_unmet "Bennett $c A=0 dissipated fJ at $below ns: 1 vs 2"]} "an entry at $below ns is listed"
    ox_expect {![bn_unmet "Bennett oxrail__other_1 A=0 dissipated fJ at $T ns: 1 vs 2"]} "another cell's entry is listed"
    ox_expect {![bn_unmet "$c leakage_power when \"!A\": 1 vs 2 at $T ns"]} "a leakage entry is listed"
    set saved $::bn_unmet_cache
    set ::bn_unmet_cache {}
    set gone [bn_unmet "Bennett $c A=0 dissipated fJ at $T ns: 1 vs 2"]
    set ::bn_unmet_cache $saved
    ox_expect {!$gone} "without the row the entry is still listed"
    format "%s from %s ns" $c $T
}

# The halved-step judgement of CONV ({what quantity gate value value_at_half_step} entries): a value may
# move by at most half its gate's limit. Returns {bad unmet worst}: the moves past it outside and inside
# UNMET.md's scopes (listed, not failed), and per quantity the largest relative move of the entries outside
# those scopes {rel what}.
proc bn_conv_judge {conv} {
    set worst [dict create]
    set bad {}
    set unmet {}
    foreach c $conv {
        lassign $c what q gate a b
        set lim [expr {0.5 * [bn_limit $gate $a]}]
        set d [expr {abs($b - $a)}]
        set m [format "%s %s: %.6g -> %.6g (half limit %.3g)" $what $q $a $b $lim]
        # entries in an UNMET.md scope are listed, not failed, and left out of the worst figures (as the
        # Liberty and report summaries leave them out)
        set listed [bn_unmet $m]
        if {$d > $lim} {
            if {$listed} { lappend unmet $m } else { lappend bad $m }
        }
        if {$listed} continue
        # (no relative figure for a value within its gate's limit of zero, as the level-0 mux's clock energy)
        set rel [expr {abs($a) > 2 * $lim ? $d / abs($a) : 0}]
        if {![dict exists $worst $q] || $rel > [lindex [dict get $worst $q] 0]} { dict set worst $q [list $rel $what] }
    }
    return [list $bad $unmet $worst]
}

if {$bn_R ne ""} {
    ox_test "bench step convergence (step halved)" {
        lassign [bn_conv_judge [dict get $bn_R conv]] bad unmet worst
        if {[llength $bad]} { ox_fail "[llength $bad] values move: [join [lrange $bad 0 3] {; }]" }
        set txt [join [lmap {q w} $worst { format "%s %.2g %%" $q [expr {100 * [lindex $w 0]}] }] ", "]
        if {[llength $unmet]} { append txt "; UNMET.md: [llength $unmet] move: [join [lrange $unmet 0 1] {; }]" }
        set txt
    }
    ox_test "bench gate step convergence: a value moving 1.01 x half its limit fails, 0.99 x passes, each side" {
        set res {}
        foreach {gate a} {delay 0.05 ben_energy 0.004} {
            set lim [expr {0.5 * [bn_limit $gate $a]}]
            foreach sgn {1 -1} {
                set past [list [list "gate case" q $gate $a [expr {$a + $sgn * 1.01 * $lim}]]]
                set inside [list [list "gate case" q $gate $a [expr {$a + $sgn * 0.99 * $lim}]]]
                ox_expect {[llength [lindex [bn_conv_judge $past] 0]] == 1} "$gate $a moved [expr {$sgn * 1.01}] x half its limit: passed"
                ox_expect {![llength [lindex [bn_conv_judge $inside] 0]]} "$gate $a moved [expr {$sgn * 0.99}] x half its limit: failed"
            }
            lappend res [format "%s %g: +-%.3g" $gate $a $lim]
        }
        join $res "; "
    }
    ox_test "bench: the halved-step re-run takes the hardest cell of each kind (bn_conv_cells)" {
        set cells [bn_logic_cells]
        set kinds [lsort -unique [lmap c $cells {bn_kind [bn_cell $c]}]]
        set conv [bn_conv_cells $cells]
        ox_expect {[lsort [lmap c $conv {bn_kind [bn_cell $c]}]] eq $kinds} "cells $conv, kinds $kinds"
        foreach c $conv {
            set k [bn_kind [bn_cell $c]]
            set n [llength [dict get [bn_cell $c] vectors]]
            foreach o $cells {
                if {[bn_kind [bn_cell $o]] eq $k} {
                    ox_expect {[llength [dict get [bn_cell $o] vectors]] <= $n} "$o has more vectors than $c, the $k cell taken"
                }
            }
        }
        join [lmap c $conv {string cat $c " (" [bn_kind [bn_cell $c]] ")"}] ", "
    }

    # Liberty: one test per corner and entry group.
    set bn_groups {
        timing      {cell_rise cell_fall rise_transition fall_transition timing_sense timing}
        capacitance {rise_capacitance fall_capacitance capacitance pin}
        power       {rise_power fall_power internal_power}
        leakage     {leakage_power cell_leakage_power}
        limits      {max_transition max_capacitance cell library}
        supplies    {voltage_map pg_pin related_power_pin related_ground_pin}
    }
    # A limits-gate record as text: "ENTRY = T ns" (a problem record: its own text).
    proc bn_limit_text {r} {
        expr {[lindex $r 3] eq "<=" ? [format "%s = %.4g ns" [lindex $r 2] [lindex $r 4]] : [bn_rec_text $r]}
    }
    # Fail on the records RECS that differ past their tolerance; else say how closely WHAT agree.
    proc bn_judge {recs what} {
        set bad [bn_fails $recs]
        if {[llength $bad]} {
            ox_fail "[llength $bad] of [llength $recs] differ: [join [lmap r [lrange $bad 0 3] {bn_rec_text $r}] {; }][expr {[llength $bad] > 4 ? " ..." : ""}]"
        }
        set un [bn_unmet_recs $recs]
        set met [lmap r $recs { expr {$r in $un ? [continue] : $r} }]
        set txt [lmap {g v} [bn_agreement $met] { format "%s worst %.2g %%" $g [expr {100 * [lindex $v 1]}] }]
        set untxt [expr {[llength $un] ? "; UNMET.md: [llength $un] differ: [join [lmap r [lrange $un 0 2] {bn_rec_text $r}] {; }]" : ""}]
        format "%d %s agree%s%s" [llength $recs] $what [expr {[llength $txt] ? " ([join $txt {, }])" : ""}] $untxt
    }
    foreach corner $ox_corner_order {
        set f [bn_lib_file $corner]
        if {![file exists $f]} {
            ox_test "bench $corner Liberty" [list ox_fail "[file tail $f] is missing from views/ (no committed $corner view)"]
            continue
        }
        set recs [bn_cmp_lib $f $corner $bn_R]
        foreach {grp kinds} $bn_groups {
            ox_test "bench $corner Liberty $grp" {
                set mine [lmap r $recs { expr {[lindex $r 1] in $kinds ? $r : [continue]} }]
                ox_expect {[llength $mine]} "no $grp entries compared in [file tail $f]"
                bn_judge $mine entries
            }
        }
        ox_test "bench $corner limits gate: Y transitions at each pin's max_transition / Y's max_capacitance, every arc state" {
            set mine [lmap r $recs { expr {[lindex $r 1] eq "limits" ? $r : [continue]} }]
            ox_expect {[llength $mine]} "no limits-gate entries in [file tail $f]"
            set bad [bn_fails $mine]
            if {[llength $bad]} { ox_fail "[llength $bad] of [llength $mine] over: [join [lmap r $bad {bn_limit_text $r}] {; }]" }
            set worst [lindex [lsort -real -decreasing -index 4 $mine] 0]
            format "%d transitions within %s ns, the largest %s" [llength $mine] $::ox_limit(max_transition_ns) [bn_limit_text $worst]
        }
    }

    # Report: one test per table kind (and corner).
    set bn_rrecs [bn_cmp_report [bn_report_file] $bn_R]
    set bn_rgroups [list]
    foreach corner $ox_corner_order { lappend bn_rgroups "full rails $corner" [list full_rail $corner] }
    lappend bn_rgroups "Bennett sweep" {bennett {Bennett dissipated fJ} {Bennett of it PC + NC fJ} {Bennett residual}} \
        "Bennett ramps" bennett_ramps "minimum-energy ramps" {minimum {minimum energy} {minimum ramp}} \
        "parked and full-rail leakage" {parked {parked leakage} {full-rail leakage}} \
        "what leaks (GIDL/GISL, channel, junction, dominates)" {leak_part}
    foreach {title sel} $bn_rgroups {
        ox_test "bench report $title" {
            if {[string match "full rails *" $title]} {
                lassign $sel - corner
                set mine [lmap r $bn_rrecs { expr {[lindex $r 2 0] eq $corner || [string match "$corner *" [lindex $r 2]] ? $r : [continue]} }]
            } else {
                set mine [lmap r $bn_rrecs { expr {[lindex $r 1] in $sel ? $r : [continue]} }]
            }
            ox_expect {[llength $mine]} "nothing of '$title' found in reports/characterisation.md"
            bn_judge $mine figures
        }
    }

    # Gate cases of the entry types of issue 7 (complement-pin arcs and leakage over valid vectors: the
    # cell with a complement pair; per-clock internal_power: the cell with several clock pairs; Bennett
    # energy of a level-0 cell and of a multi-level cell), on copies of the tt Liberty and of the report
    # under test compared with this run's results: a copy with an entry doubled, edges swapped, a sense
    # flipped, min written for mean, the PC1 and PC2 groups swapped... fails with new mismatches (not in
    # the unmutated file) on the kinds named and no other; a copy with one figure moved off the simulated
    # value by 0.9 x its gate's limit adds no mismatch, by 1.1 x it adds one on that entry.
    set bn_gc_dir [file join $bn_dir gates]
    file mkdir $bn_gc_dir
    set bn_gc_k 0
    set bn_gc_cmp [dict create lib [bn_lib_file tt] rep [bn_report_file]]
    set bn_gc_base [dict create]
    # Failing records of the Liberty (at tt) or report FILE.
    proc bn_gc_fails {what file} {
        bn_fails [expr {$what eq "lib" ? [bn_cmp_lib $file tt $::bn_R] : [bn_cmp_report $file $::bn_R]}]
    }
    # Failures of the unmutated file under test (entries), once.
    proc bn_gc_base_fails {what} {
        if {![dict exists $::bn_gc_base $what]} {
            dict set ::bn_gc_base $what [lmap r [bn_gc_fails $what [dict get $::bn_gc_cmp $what]] {lindex $r 2}]
        }
        return [dict get $::bn_gc_base $what]
    }
    # Records failing on the copy with text M that did not fail on the unmutated file.
    proc bn_gc_new {what m} {
        set f [file join $::bn_gc_dir copy[incr ::bn_gc_k].[expr {$what eq "lib" ? "lib" : "md"}]]
        ox_write $f $m
        set base [bn_gc_base_fails $what]
        lmap r [bn_gc_fails $what $f] { expr {[lindex $r 2] in $base ? [continue] : $r} }
    }
    # The copy M must fail: new mismatches on every kind of NEED (at least one new mismatch when NEED is
    # empty), none outside NEED and ALLOW.
    proc bn_gc_must_fail {what m need {allow {}}} {
        set new [bn_gc_new $what $m]
        if {![llength $new]} { ox_fail "the mutated copy passes the comparison (no new mismatch)" }
        set got [lsort -unique [lmap r $new {lindex $r 1}]]
        foreach k $need { if {$k ni $got} { ox_fail "no new mismatch on $k (new: [join $got {, }])" } }
        foreach k $got {
            if {$k ni [concat $need $allow]} { ox_fail "a mismatch on $k too: [bn_rec_text [lindex $new [lsearch -index 1 $new $k]]]" }
        }
        return "caught: [join [lmap r [lrange $new 0 1] {bn_rec_text $r}] {; }][expr {[llength $new] > 2 ? " (+[expr {[llength $new] - 2}])" : ""}]"
    }
    # The copy M must fail with new mismatches, each on an entry that starts with one of PREFIXES (the
    # mutated entries) and is of a kind among KINDS.
    proc bn_gc_must_fail_on {what m prefixes kinds} {
        set new [bn_gc_new $what $m]
        if {![llength $new]} { ox_fail "the mutated copy passes the comparison (no new mismatch)" }
        foreach r $new {
            set mine [llength [lmap p $prefixes { expr {[string first $p [lindex $r 2]] == 0 ? $p : [continue]} }]]
            if {!$mine || [lindex $r 1] ni $kinds} { ox_fail "a mismatch outside the mutated entries: [bn_rec_text $r]" }
        }
        return "caught on [llength $new] entries: [join [lmap r [lrange $new 0 1] {bn_rec_text $r}] {; }][expr {[llength $new] > 2 ? " ..." : ""}]"
    }
    # Just inside / just past: SETTER is a command prefix that, given a figure text, returns the copy with
    # the entry ENTRY set to it; REC is the entry's record on the unmutated file. 0.9 x the limit off the
    # simulated value on both sides: no new mismatch; 1.1 x: a new mismatch on ENTRY.
    proc bn_gc_margin {what rec setter} {
        lassign $rec - kind entry gate - sim
        foreach sg {1 -1} {
            foreach f {0.9 1.1} {
                set lim [bn_limit $gate $sim]
                set fig [format %.12g [expr {$sim + $sg * $f * $lim}]]
                set new [bn_gc_new $what [{*}$setter $fig]]
                set hit [lsearch -index 2 -exact $new $entry]
                if {$f < 1 && [llength $new]} { ox_fail "[expr {$sg * $f}] x the limit fails: [bn_rec_text [lindex $new 0]]" }
                if {$f > 1 && $hit < 0} { ox_fail "[expr {$sg * $f}] x the limit passes ($entry: $fig vs $sim, limit $lim)" }
            }
        }
        return [format "%s: %.6g +- %.3g (%s)" $entry $sim [bn_limit $gate $sim] [dict get $::bn_tol $gate unit]]
    }
    # The record of ENTRY in the comparison of the unmutated file.
    proc bn_gc_rec {what entry} {
        set f [dict get $::bn_gc_cmp $what]
        set recs [expr {$what eq "lib" ? [bn_cmp_lib $f tt $::bn_R] : [bn_cmp_report $f $::bn_R]}]
        set i [lsearch -index 2 -exact $recs $entry]
        if {$i < 0} { ox_fail "no entry '$entry' compared in [file tail $f]" }
        return [lindex $recs $i]
    }

    # Liberty text editing: spans {first last} of characters.
    # Index of the brace closing the one at OPEN.
    proc bn_gc_close {t open} {
        set depth 0
        set i $open
        while {[regexp -indices -start $i {[{}]} $t m]} {
            set i [lindex $m 0]
            if {[string index $t $i] eq "\{"} { incr depth } elseif {[incr depth -1] == 0} { return $i }
            incr i
        }
        error "unbalanced braces"
    }
    # Spans of the groups whose head matches regexp HEAD (up to its opening brace) inside SPAN.
    proc bn_gc_groups {t head span} {
        lassign $span a b
        set out {}
        while {[regexp -indices -start $a "$head\\s*\\\x7b" $t m] && [lindex $m 0] < $b} {
            set e [bn_gc_close $t [lindex $m 1]]
            lappend out [list [lindex $m 0] $e]
            set a [expr {$e + 1}]
        }
        return $out
    }
    # Span of cell CELL in Liberty text T (error when the file has no such cell).
    proc bn_gc_cell {t cell} {
        set g [bn_gc_groups $t "\\mcell\\s*\\(\\s*\"$cell\"\\s*\\)" [list 0 [string length $t]]]
        if {[llength $g] != 1} { ox_fail "[file tail [dict get $::bn_gc_cmp lib]] has [llength $g] cell groups $cell" }
        return [lindex $g 0]
    }
    # Simple attribute A of the text in span S (its first occurrence), "" when absent.
    proc bn_gc_attr {t s a} {
        if {[regexp "\\m$a\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" [string range $t {*}$s] - v]} { return [string trim $v] }
        return ""
    }
    # Span of the group NAME (timing, internal_power, pin ...) of cell CELL whose attributes match ATTRS (dict).
    proc bn_gc_find {t cell name {args_re {[^)]*}} {attrs {}}} {
        foreach s [bn_gc_groups $t "\\m$name\\s*\\($args_re\\)" [bn_gc_cell $t $cell]] {
            set ok 1
            dict for {a v} $attrs { if {[bn_gc_attr $t $s $a] ne $v} { set ok 0 } }
            if {$ok} { return $s }
        }
        ox_fail "no $name group [expr {[llength $attrs] ? "with $attrs " : ""}]in $cell"
    }
    # Replace span S of T by the result of applying lambda F (one argument: the span's text).
    proc bn_gc_edit {t s f} { string replace $t {*}$s [apply $f [string range $t {*}$s]] }
    # Group text G with every number of table TAB's values scaled by F.
    proc bn_gc_scale {g tab f} {
        if {![regexp -indices "\\m$tab\\s*\\(\[^)\]*\\)\\s*\\\x7b\[^\x7d\]*?values\\((\[^;\]*)\\);" $g - vi]} { error "no $tab table" }
        set v [regsub -all {[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?} [string range $g {*}$vi] "\[format %.6g \[expr {\\0 * $f}\]\]"]
        string replace $g {*}$vi [subst -nobackslashes -novariables $v]
    }
    # Group text G with its first simple attribute A set to the text X.
    proc bn_gc_set_attr {g a x} { regsub "\\m$a\\s*:\\s*\[^;\]*;" $g "$a : $x;" }
    # Group text G with its `when` set to W.
    proc bn_gc_set_when {g w} {
        if {![regexp -indices {when\s*:\s*"([^"]*)"} $g - wi]} { error "no when" }
        string replace $g {*}$wi $w
    }
    # Group text G with tables (or attributes) named A and B swapped.
    proc bn_gc_swap {g a b} {
        string map [list "\x01" $b "\x02" $a] [regsub -all "\\m$b\\M" [regsub -all "\\m$a\\M" $g "\x01"] "\x02"]
    }
    # Group text G with table TAB's value at slew S / load L (its own index_1 / index_2) set to text X.
    proc bn_gc_setpoint {g tab s l x} {
        if {![regexp -indices "\\m$tab\\s*\\(\[^)\]*\\)\\s*\\\x7b\[^\x7d\]*\\\x7d" $g ti]} { error "no $tab table" }
        set tt [string range $g {*}$ti]
        if {![regexp {index_1\s*\(\s*"([^"]*)"} $tt - i1] || ![regexp {index_2\s*\(\s*"([^"]*)"} $tt - i2]} { error "$tab: no index_1 / index_2" }
        set i [lsearch -exact [lmap n [split $i1 ,] {bn_key [string trim $n]}] [bn_key $s]]
        set j [lsearch -exact [lmap n [split $i2 ,] {bn_key [string trim $n]}] [bn_key $l]]
        if {$i < 0 || $j < 0} { error "$tab: no grid point $s / $l" }
        regexp -indices {values\s*\(([^;]*)\)\s*;} $tt - vi
        set rows [regexp -all -inline -indices {"[^"]*"} [string range $tt {*}$vi]]
        lassign [lindex $rows $i] ra rb
        set row [string range $tt [expr {[lindex $vi 0] + $ra + 1}] [expr {[lindex $vi 0] + $rb - 1}]]
        set nums [lmap n [split $row ,] {string trim $n}]
        set row2 [join [lreplace $nums $j $j $x] ", "]
        set tt [string replace $tt [expr {[lindex $vi 0] + $ra + 1}] [expr {[lindex $vi 0] + $rb - 1}] $row2]
        string replace $g {*}$ti $tt
    }
    # The entry label (bn_group_label) of the timing or internal_power group of input PIN of CELL at span S.
    proc bn_gc_label {t s cell pin} { bn_group_label [bn_cell $cell] $pin [bn_gc_attr $t $s when] }
    # The first cell (bn_logic_cells) with a complement pair, and the first with several clock pairs.
    proc bn_gc_cell_with {what} {
        foreach cell [bn_logic_cells] {
            set c [bn_cell $cell]
            if {$what eq "complement" && [dict size [dict get $c comp]]} { return $cell }
            if {$what eq "phases" && [llength [dict get $c phases]] > 1} { return $cell }
            if {$what eq "level0" && [dict get $c depth] == 0} { return $cell }
        }
        ox_fail "no logic cell with [dict get {complement {a complement pair} phases {several clock pairs} level0 {depth 0}} $what]"
    }
    set bn_ref [list [bn_key $bn(ref_slew)] [bn_key $bn(ref_load)]]

    # Complement-pin arcs and valid-vector leakage (the dual-rail select of the mux).
    set bn_gc_lib {
        "select arc cell_rise x 2" {cell_rise} {} {
            set p [lindex [dict keys [dict get [bn_cell $cm] comp]] 0]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $p]] {g {bn_gc_scale $g cell_rise 2}}
        }
        "select arc cell_rise <-> cell_fall (swapped edges)" {cell_rise cell_fall} {} {
            set p [lindex [dict keys [dict get [bn_cell $cm] comp]] 0]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $p]] {g {bn_gc_swap $g cell_rise cell_fall}}
        }
        "partner arc rise_transition <-> fall_transition (swapped edges)" {rise_transition fall_transition} {} {
            set p [lindex [dict keys [dict get [bn_cell $cm] comp]] 1]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $p]] {g {bn_gc_swap $g rise_transition fall_transition}}
        }
        "partner arc timing_sense flipped" {timing_sense} {} {
            set p [lindex [dict keys [dict get [bn_cell $cm] comp]] 1]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $p]] {g {
                set s [expr {[bn_gc_attr $g [list 0 end] timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
                regsub {timing_sense\s*:\s*\w+} $g "timing_sense : $s"
            }}
        }
        "data arc timing_sense positive_unate -> negative_unate" {timing_sense} {} {
            set p [lindex [bn_data_inputs [bn_cell $cm]] 0]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $p]] {g {regsub {timing_sense\s*:\s*\w+} $g "timing_sense : negative_unate"}}
        }
        "select pin capacitance = min(rise, fall) (min written for the mean)" {capacitance} {} {
            # the pin of the pair whose rise and fall differ most (min is half that below the mean: where
            # it is within the gate, the mean and min agree to the gate's precision)
            set best 0
            foreach q [dict keys [dict get [bn_cell $cm] comp]] {
                set g [string range $t {*}[bn_gc_find $t $cm pin "\\s*\"$q\"\\s*"]]
                set d [expr {abs([bn_gc_attr $g [list 0 end] rise_capacitance] - [bn_gc_attr $g [list 0 end] fall_capacitance])}]
                if {$d >= $best} { set best $d; set p $q }
            }
            bn_gc_edit $t [bn_gc_find $t $cm pin "\\s*\"$p\"\\s*"] {g {
                set m [expr {min([bn_gc_attr $g [list 0 end] rise_capacitance], [bn_gc_attr $g [list 0 end] fall_capacitance])}]
                bn_gc_set_attr $g capacitance [format %.6f $m]
            }}
        }
        "a leakage when made an invalid vector (complement pair equal)" {leakage_power} {} {
            set c [bn_cell $cm]
            set p [lindex [dict keys [dict get $c comp]] 0]
            set q [dict get $c comp $p]
            set w [join [lmap x [dict get $c inputs] { expr {$x eq $p || $x eq $q ? $x : "!$x"} }] &]
            bn_gc_edit $t [bn_gc_find $t $cm leakage_power] [list g "bn_gc_set_when \$g [list $w]"]
        }
        "a leakage group dropped" {leakage_power} {} {
            string replace $t {*}[bn_gc_find $t $cm leakage_power] ""
        }
    }
    foreach {title need allow edit} $bn_gc_lib {
        ox_test "bench gate Liberty (complement pair): $title fails" {
            set cm [bn_gc_cell_with complement]
            set t [ox_read [dict get $bn_gc_cmp lib]]
            set m [eval $edit]
            ox_expect {$m ne $t} "the edit changed nothing"
            bn_gc_must_fail lib $m $need $allow
        }
    }
    # Per-clock internal power of the two-level cell.
    set bn_gc_pw {
        "internal_power (PC of the output level) rise_power x 2" {rise_power} {} {
            set pin [lindex [dict get [bn_cell $cm] inputs] 0]
            set pg [lindex [dict get [bn_cell $cm] phases] end 0]
            bn_gc_edit $t [bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] {g {bn_gc_scale $g rise_power 2}}
        }
        "internal_power (PC of level 1) fall_power x 2" {fall_power} {} {
            set pin [lindex [dict get [bn_cell $cm] inputs] end]
            set pg [lindex [dict get [bn_cell $cm] phases] 0 0]
            bn_gc_edit $t [bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] {g {bn_gc_scale $g fall_power 2}}
        }
        "internal_power PC1 and PC2 groups swapped" {} {rise_power fall_power} {
            lassign [lmap pr [dict get [bn_cell $cm] phases] {lindex $pr 0}] p1 p2
            # in every internal_power group of the cell (the last first, so that the spans stay put)
            set u $t
            foreach sp [lreverse [bn_gc_groups $t "\\minternal_power\\s*\\(\\s*\\)" [bn_gc_cell $t $cm]]] {
                set u [bn_gc_edit $u $sp [list g "bn_gc_swap \$g $p1 $p2"]]
            }
            set u
        }
        "internal_power rise_power <-> fall_power (PC of the output level)" {rise_power fall_power} {} {
            set pin [lindex [dict get [bn_cell $cm] inputs] 0]
            set pg [lindex [dict get [bn_cell $cm] phases] end 0]
            bn_gc_edit $t [bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] {g {bn_gc_swap $g rise_power fall_power}}
        }
        "the level-1 internal_power group dropped" {internal_power} {} {
            set pin [lindex [dict get [bn_cell $cm] inputs] 0]
            set pg [lindex [dict get [bn_cell $cm] phases] 0 0]
            string replace $t {*}[bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] ""
        }
        "the first input's arc cell_rise <-> cell_fall (swapped edges)" {cell_rise cell_fall} {} {
            set pin [lindex [dict get [bn_cell $cm] inputs] 0]
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $pin]] {g {bn_gc_swap $g cell_rise cell_fall}}
        }
    }
    foreach {title need allow edit} $bn_gc_pw {
        ox_test "bench gate Liberty (clock pairs): $title fails" {
            set cm [bn_gc_cell_with phases]
            set t [ox_read [dict get $bn_gc_cmp lib]]
            set m [eval $edit]
            ox_expect {$m ne $t} "the edit changed nothing"
            bn_gc_must_fail lib $m $need $allow
        }
    }
    # Just inside / just past, on the reference point.
    # the output level's rise_power on the first input, level 1's fall_power on the last
    foreach {what q pi pgi} {"output-level internal rise_power" rise_power 0 end "level-1 internal fall_power" fall_power end 0} {
        ox_test "bench gate Liberty (clock pairs): $what just inside passes, just past fails" {
            set cm [bn_gc_cell_with phases]
            set c [bn_cell $cm]
            set pin [lindex [dict get $c inputs] $pi]
            set pg [lindex [dict get $c phases] $pgi 0]
            set t [ox_read [dict get $bn_gc_cmp lib]]
            set lbl [bn_gc_label $t [bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] $cm $pin]
            set rec [bn_gc_rec lib "$lbl ($pg) $q at slew [join $bn_ref { load }]"]
            bn_gc_margin lib $rec [list apply {{t cm pin pg q ref x} {
                bn_gc_edit $t [bn_gc_find $t $cm internal_power {} [list related_pin $pin related_pg_pin $pg]] [list g "bn_gc_setpoint \$g $q [join $ref { }] $x"]
            }} $t $cm $pin $pg $q $bn_ref]
        }
    }
    ox_test "bench gate Liberty (complement pair): select arc cell_rise just inside passes, just past fails" {
        set cm [bn_gc_cell_with complement]
        set pin [lindex [dict keys [dict get [bn_cell $cm] comp]] 0]
        set t [ox_read [dict get $bn_gc_cmp lib]]
        set lbl [bn_gc_label $t [bn_gc_find $t $cm timing {} [list related_pin $pin]] $cm $pin]
        set rec [bn_gc_rec lib "$lbl cell_rise at slew [join $bn_ref { load }]"]
        bn_gc_margin lib $rec [list apply {{t cm pin ref x} {
            bn_gc_edit $t [bn_gc_find $t $cm timing {} [list related_pin $pin]] [list g "bn_gc_setpoint \$g cell_rise [join $ref { }] $x"]
        }} $t $cm $pin $bn_ref]
    }
    ox_test "bench gate Liberty (complement pair): partner pin capacitance just inside passes, just past fails" {
        set cm [bn_gc_cell_with complement]
        set pin [lindex [dict keys [dict get [bn_cell $cm] comp]] 1]
        set rec [bn_gc_rec lib "$cm pin $pin capacitance"]
        set t [ox_read [dict get $bn_gc_cmp lib]]
        bn_gc_margin lib $rec [list apply {{t cm pin x} {
            bn_gc_edit $t [bn_gc_find $t $cm pin "\\s*\"$pin\"\\s*"] [list g "bn_gc_set_attr \$g capacitance $x"]
        }} $t $cm $pin]
    }

    # Side states (issue 14): every arc state of a pin is covered by its own `when` group, or all of them by
    # one unconditional group holding the worst; the pin capacitance is the largest over every side state;
    # each pin's own limits are read by the limits gate.
    set bn_gc_tabs {cell_rise rise_transition cell_fall fall_transition}
    # Spans of the timing groups of input PIN of CELL in T that carry a `when`.
    proc bn_gc_when_groups {t cell pin} {
        lmap s [bn_gc_groups $t "\\mtiming\\s*\\(\\s*\\)" [bn_gc_cell $t $cell]] {
            expr {[bn_gc_attr $t $s related_pin] eq $pin && [bn_gc_attr $t $s when] ne "" ? $s : [continue]}
        }
    }
    # The input of T with two or more `when` timing groups whose arc states differ most in speed (largest
    # over smallest cell_rise + cell_fall at the reference point, at tt): {cell pin spans ratio}.
    proc bn_gc_multi_state_pin {t} {
        set best {}
        foreach cell [bn_logic_cells] {
            set c [bn_cell $cell]
            foreach pin [dict get $c inputs] {
                set ss [bn_gc_when_groups $t $cell $pin]
                if {[llength $ss] < 2} continue
                set d [lmap v [bn_arc_states $c $pin] {
                    set r [dict get $::bn_R timing $cell tt $pin $v [bn_ref]]
                    expr {[dict get $r cell_rise] + [dict get $r cell_fall]}
                }]
                set ratio [expr {[tcl::mathfunc::max {*}$d] / [tcl::mathfunc::min {*}$d]}]
                if {$best eq "" || $ratio > [lindex $best 3]} { set best [list $cell $pin $ss $ratio] }
            }
        }
        if {$best eq ""} { ox_fail "[file tail [dict get $::bn_gc_cmp lib]]: no input with two or more `when` timing groups (one per arc state)" }
        return $best
    }
    # Rows (lists of number texts) of table TAB in group text G.
    proc bn_gc_rows {g tab} {
        if {![regexp -indices "\\m$tab\\s*\\(\[^)\]*\\)\\s*\\\x7b\[^\x7d\]*?values\\s*\\((\[^;\]*)\\)\\s*;" $g - vi]} { error "no $tab table" }
        lmap r [regexp -all -inline {"[^"]*"} [string range $g {*}$vi]] { lmap x [split [string trim $r \"] ,] {string trim $x} }
    }
    # Group text G with table TAB's values set to ROWS.
    proc bn_gc_set_rows {g tab rows} {
        if {![regexp -indices "\\m$tab\\s*\\(\[^)\]*\\)\\s*\\\x7b\[^\x7d\]*?values\\s*\\((\[^;\]*)\\)\\s*;" $g - vi]} { error "no $tab table" }
        string replace $g {*}$vi [join [lmap r $rows {string cat \" [join $r {, }] \"}] ", \\\n                           "]
    }
    # Rows of table TAB taken point by point the smallest (OP min) or largest (OP max) over group texts GS.
    proc bn_gc_rows_over {gs tab op} {
        set all [lmap g $gs {bn_gc_rows $g $tab}]
        set out [lindex $all 0]
        foreach rows [lrange $all 1 end] {
            set out [lmap ro $out rn $rows { lmap a $ro b $rn { expr {($op eq "min") == ($b < $a) ? $b : $a} } }]
        }
        return $out
    }
    # T with the tables of the groups at spans S1 and S2 (S1 first) swapped.
    proc bn_gc_swap_tables {t s1 s2 tabs} {
        set g1 [string range $t {*}$s1]; set g2 [string range $t {*}$s2]
        foreach tab $tabs {
            set r1 [bn_gc_rows $g1 $tab]
            set g1 [bn_gc_set_rows $g1 $tab [bn_gc_rows $g2 $tab]]
            set g2 [bn_gc_set_rows $g2 $tab $r1]
        }
        string replace [string replace $t {*}$s2 $g2] {*}$s1 $g1
    }
    # T with the `when` timing groups at spans SS of input PIN of CELL replaced by one unconditional group:
    # the first without its `when` and sdf_cond, its timing_sense that of every arc state together, each
    # table TABS point by point OP (min: the faster state's; max: the slower's, the worst) over the groups.
    proc bn_gc_unconditional {t cell pin ss op tabs} {
        set gs [lmap s $ss {string range $t {*}$s}]
        set g [regsub -all {\n\s*(?:when|sdf_cond)\s*:\s*"[^"]*"\s*;} [lindex $gs 0] ""]
        set c [bn_cell $cell]
        set g [bn_gc_set_attr $g timing_sense [bn_cover_sense $c $pin [bn_arc_states $c $pin]]]
        foreach tab $tabs { set g [bn_gc_set_rows $g $tab [bn_gc_rows_over $gs $tab $op]] }
        # the last span first, so that the earlier ones stay put
        foreach s [lreverse [lrange $ss 1 end]] { set t [string replace $t {*}$s ""] }
        string replace $t {*}[lindex $ss 0] $g
    }
    ox_test "bench gate Liberty (side states): a conditional arc holding the other state's tables fails on those two groups' tables" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        lassign [bn_gc_multi_state_pin $t] cm pin ss ratio
        lassign $ss s1 s2
        set m [bn_gc_swap_tables $t $s1 $s2 $bn_gc_tabs]
        ox_expect {$m ne $t} "the edit changed nothing"
        set r [bn_gc_must_fail_on lib $m [list "[bn_gc_label $t $s1 $cm $pin] " "[bn_gc_label $t $s2 $cm $pin] "] $bn_gc_tabs]
        format "%s %s (states %.2f x apart): %s" $cm $pin $ratio $r
    }
    ox_test "bench gate Liberty (side states): the `when` groups replaced by one unconditional group holding the faster state's tables fails on its tables" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        lassign [bn_gc_multi_state_pin $t] cm pin ss
        set m [bn_gc_unconditional $t $cm $pin $ss min $bn_gc_tabs]
        bn_gc_must_fail_on lib $m [list "[bn_group_label [bn_cell $cm] $pin {}] "] $bn_gc_tabs
    }
    ox_test "bench gate Liberty (side states): the `when` groups replaced by one unconditional group holding the slower (worst) state's tables passes" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        lassign [bn_gc_multi_state_pin $t] cm pin ss
        set m [bn_gc_unconditional $t $cm $pin $ss max $bn_gc_tabs]
        set new [bn_gc_new lib $m]
        if {[llength $new]} { ox_fail "[llength $new] new mismatches: [join [lmap r [lrange $new 0 2] {bn_rec_text $r}] {; }]" }
        set f [file join $bn_gc_dir worst.lib]
        ox_write $f $m
        set lbl [bn_group_label [bn_cell $cm] $pin {}]
        set n [llength [lmap r [bn_cmp_lib $f tt $bn_R] { expr {[string first "$lbl " [lindex $r 2]] == 0 ? $r : [continue]} }]]
        ox_expect {$n > 0} "no entry of the unconditional group compared"
        format "%s %s: %d entries of the unconditional group agree with the worst state" $cm $pin $n
    }
    # Coverage: a `when` naming a side state in which the pin does not switch Y, a group given twice, a group
    # dropped: each fails on that pin's timing coverage only; the `when` written in another literal order passes.
    proc bn_gc_nonarc_when {cm pin} {
        set c [bn_cell $cm]
        set v [lindex [lmap s [bn_sides $c $pin] { expr {$s in [bn_arc_states $c $pin] ? [continue] : $s} }] 0]
        if {$v eq ""} { ox_fail "$cm $pin switches Y in every side state" }
        dict get [bn_state $c $pin $v] when
    }
    set bn_gc_cover {
        "a `when` naming a side state in which the pin does not switch Y" {
            set w [bn_gc_nonarc_when $cm $pin]
            string replace $t {*}$s1 [bn_gc_set_when [string range $t {*}$s1] $w]
        }
        "one `when` group given twice" {
            string cat [string range $t 0 [lindex $s1 1]] "\n" [string range $t {*}$s1] [string range $t [lindex $s1 1]+1 end]
        }
        "one `when` group dropped" {
            string replace $t {*}$s1 ""
        }
    }
    foreach {title edit} $bn_gc_cover {
        ox_test "bench gate Liberty (side states): $title fails on the pin's timing coverage only" {
            set t [ox_read [dict get $bn_gc_cmp lib]]
            # the first input with `when` groups that also has a side state in which Y does not switch
            set cm ""
            foreach cell [bn_logic_cells] {
                foreach p [dict get [bn_cell $cell] inputs] {
                    if {$cm eq "" && [llength [bn_gc_when_groups $t $cell $p]] && [llength [bn_sides [bn_cell $cell] $p]] > [llength [bn_arc_states [bn_cell $cell] $p]]} { set cm $cell; set pin $p }
                }
            }
            if {$cm eq ""} { ox_fail "no input with `when` timing groups and a side state in which it does not switch Y" }
            set s1 [lindex [bn_gc_when_groups $t $cm $pin] 0]
            set m [eval $edit]
            ox_expect {$m ne $t} "the edit changed nothing"
            string cat "$cm $pin: " [bn_gc_must_fail_on lib $m [list "$cm $pin->Y "] timing]
        }
    }
    ox_test "bench gate Liberty (side states): a `when` written in another literal order passes" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        # the first `when` timing group of two or more literals
        set g ""
        foreach cell [bn_logic_cells] {
            foreach p [dict get [bn_cell $cell] inputs] {
                foreach sp [bn_gc_when_groups $t $cell $p] {
                    if {$g eq "" && [string first & [bn_gc_attr $t $sp when]] >= 0} { lassign [list $cell $p $sp [string range $t {*}$sp]] cm pin s1 g }
                }
            }
        }
        if {$g eq ""} { ox_fail "no `when` timing group of two or more literals" }
        set w [bn_gc_attr $g {0 end} when]
        set w2 [join [lreverse [split $w &]] &]
        set new [bn_gc_new lib [string replace $t {*}$s1 [bn_gc_set_when $g $w2]]]
        if {[llength $new]} { ox_fail "[llength $new] new mismatches: [join [lmap r [lrange $new 0 2] {bn_rec_text $r}] {; }]" }
        format "%s %s: when \"%s\" read as \"%s\"" $cm $pin $w2 $w
    }
    ox_test "bench gate Liberty (side states): a pin's rise_capacitance set to its smaller side state's fails on it" {
        # the input whose side states' rise capacitances differ most
        set best {}
        foreach cell [bn_logic_cells] {
            foreach pin [dict get [bn_cell $cell] inputs] {
                set rc [lmap x [bn_state_caps $bn_R $cell tt $pin] {lindex $x 0}]
                if {[llength $rc] < 2} continue
                set ratio [expr {[tcl::mathfunc::max {*}$rc] / [tcl::mathfunc::min {*}$rc]}]
                if {$best eq "" || $ratio > [lindex $best 2]} { set best [list $cell $pin $ratio [tcl::mathfunc::min {*}$rc]] }
            }
        }
        ox_expect {$best ne ""} "no input with two side states"
        lassign $best cm pin ratio small
        set t [ox_read [dict get $bn_gc_cmp lib]]
        set m [bn_gc_edit $t [bn_gc_find $t $cm pin "\\s*\"$pin\"\\s*"] [list g "bn_gc_set_attr \$g rise_capacitance [format %.6f $small]"]]
        ox_expect {$m ne $t} "the edit changed nothing"
        format "%s %s (side states %.3f x apart): %s" $cm $pin $ratio [bn_gc_must_fail_on lib $m [list "$cm pin $pin rise_capacitance"] rise_capacitance]
    }
    ox_test "bench gate Liberty (side states): a pin's max_transition and a Y max_capacitance 1.001 x the library's fail on them" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        set out {}
        foreach {pin a key} {first max_transition max_transition_ns Y max_capacitance max_capacitance_pf} {
            set cm [lindex [bn_logic_cells] 0]
            if {$pin eq "first"} { set pin [lindex [dict get [bn_cell $cm] inputs] 0] }
            set m [bn_gc_edit $t [bn_gc_find $t $cm pin "\\s*\"$pin\"\\s*"] [list g "bn_gc_set_attr \$g $a [format %.6f [expr {1.001 * $::ox_limit($key)}]]"]]
            lappend out [bn_gc_must_fail_on lib $m [list "$cm pin $pin $a"] $a]
        }
        join $out " | "
    }
    ox_test "bench gate Liberty (side states): a cell's limits loosened to the library's, where Y's transition exceeds max_transition, fail the limits gate on that cell" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        set lt $::ox_limit(max_transition_ns); set lc $::ox_limit(max_capacitance_pf)
        set lib [bn_lib_read [dict get $bn_gc_cmp lib]]
        set libp [list [bn_key $lt] [bn_key $lc]]
        set cm ""
        foreach cell [bn_logic_cells] {
            set cg [lindex [bn_lib_groups $lib cell $cell] 0]
            set c [bn_cell $cell]
            set tighter [expr {[bn_within_library [bn_pin_attr $cg Y max_capacitance] max_capacitance_pf] && [bn_pin_attr $cg Y max_capacitance] < $lc}]
            foreach p [dict get $c inputs] {
                set x [bn_pin_attr $cg $p max_transition]
                if {[bn_within_library $x max_transition_ns] && $x < $lt} { set tighter 1 }
            }
            if {!$tighter} continue
            # its worst transition at the library's limits
            set worst 0
            foreach pin [dict get $c inputs] {
                foreach v [bn_arc_states $c $pin] {
                    set r [dict get $bn_R timing $cell tt $pin $v $libp]
                    set worst [expr {max($worst, [dict get $r rise_transition], [dict get $r fall_transition])}]
                }
            }
            if {$worst > $lt} { set cm $cell; break }
        }
        if {$cm eq ""} { ox_fail "no cell of [file tail [dict get $bn_gc_cmp lib]] has limits tighter than the library's and a transition past max_transition at the library's (nothing to loosen)" }
        set m $t
        foreach pin [concat [dict get [bn_cell $cm] inputs] Y] {
            set a [expr {$pin eq "Y" ? "max_capacitance" : "max_transition"}]
            set m [bn_gc_edit $m [bn_gc_find $m $cm pin "\\s*\"$pin\"\\s*"] [list g "bn_gc_set_attr \$g $a [format %.6f [expr {$pin eq "Y" ? $lc : $lt}]]"]]
        }
        format "%s (worst %.4g ns at the library's limits): %s" $cm $worst [bn_gc_must_fail_on lib $m [list "$cm "] limits]
    }

    # Bennett energy of the level-0 cell (data inputs driven) and of the two-level cell (phases in order).
    # Report edits: the row of CELL whose quantity column is QTY (and vector VEC when given: "" = the first
    # row), column COL set to the text X.
    proc bn_gc_md_set {text cell qty col vec x} {
        set lines [split $text \n]
        set hdr ""
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [string trim [lindex $lines $i]]
            if {[string index $l 0] ne "|"} { set hdr ""; continue }
            set cells [lmap y [split [string trim $l |] |] { string trim $y }]
            if {$hdr eq ""} { set hdr $cells; continue }
            if {[lrange $hdr 0 2] ne {cell vector quantity}} continue
            if {[lindex $cells 0] ne $cell || [lindex $cells 2] ne $qty || ($vec ne "" && [lindex $cells 1] ne $vec)} continue
            set k [lsearch -exact $hdr $col]
            if {$k < 0} { error "no column '$col'" }
            return [join [lreplace $lines $i $i "| [join [lreplace $cells $k $k $x] { | }] |"] \n]
        }
        ox_fail "no Bennett row $cell | [expr {$vec eq "" ? "*" : $vec}] | $qty in [file tail [dict get $::bn_gc_cmp rep]]"
    }
    proc bn_gc_md_get {text cell qty col} {
        set hdr ""
        foreach l [split $text \n] {
            set l [string trim $l]
            if {[string index $l 0] ne "|"} { set hdr ""; continue }
            set cells [lmap y [split [string trim $l |] |] { string trim $y }]
            if {$hdr eq ""} { set hdr $cells; continue }
            if {[lrange $hdr 0 2] eq {cell vector quantity} && [lindex $cells 0] eq $cell && [lindex $cells 2] eq $qty && [lindex $cells 1] ne "mean"} {
                return [list [lindex $cells 1] [lindex $cells [lsearch -exact $hdr $col]]]
            }
        }
        ox_fail "no Bennett row $cell | * | $qty in [file tail [dict get $::bn_gc_cmp rep]]"
    }
    foreach {what col} {level0 {1 ns} phases {1 ns} level0 {100 ns} phases {100 ns}} {
        ox_test "bench gate report ([dict get {level0 {level-0 cell} phases {two-level cell}} $what]): Bennett dissipated energy at $col x 2 fails, just inside passes, just past fails" {
            set cm [bn_gc_cell_with $what]
            set t [ox_read [dict get $bn_gc_cmp rep]]
            lassign [bn_gc_md_get $t $cm "dissipated fJ" $col] vec v
            ox_expect {[string is double -strict $v]} "Bennett $cm $vec dissipated fJ at $col: '$v'"
            set r1 [bn_gc_must_fail rep [bn_gc_md_set $t $cm "dissipated fJ" $col $vec [format %.4g [expr {2 * $v}]]] {{Bennett dissipated fJ}}]
            set T [lindex [split $col] 0]
            set rec [bn_gc_rec rep "Bennett $cm $vec dissipated fJ at [bn_key $T] ns"]
            set r2 [bn_gc_margin rep $rec [list bn_gc_md_set $t $cm "dissipated fJ" $col $vec]]
            string cat $r1 " | " $r2
        }
    }

    # A swap of a timing group's rise and fall tables is seen by the comparison only where rise and fall
    # differ by more than the gate at a compared point. Measured on the committed views: 4 compared points
    # a table, rise and fall beyond the gate at all of them but one (ss, cinv_1 A->Y when !C at 0.01 ns /
    # 0.5 fF: cell_rise and cell_fall 0.28 % apart); so every table pair is seen swapped at 3 points or
    # more. The check: each pair of every corner at one compared point at least (bn_swap_points); its
    # gate: the inverter's cell_fall set to its cell_rise at every compared point fails on that group,
    # with one point left 1.1 x the delay gate's limit apart passes, 0.9 x fails.
    set bn_swap_plan [bn_plan]
    # The pairs of Liberty LIB (parsed) never seen swapped.
    proc bn_swap_unseen {lib plan} {
        lmap x [bn_swap_points $lib $plan] { expr {[lindex $x 3] == 0 ? "[lindex $x 0] [lindex $x 1]" : [continue]} }
    }
    ox_test "bench: a swap of rise and fall tables is seen in every timing group (every corner)" {
        set det {}; set bad {}
        foreach corner $::ox_corner_order {
            set r [bn_swap_points [bn_lib_read [bn_lib_file $corner]] $bn_swap_plan]
            lappend bad {*}[lmap x $r { expr {[lindex $x 3] == 0 ? "$corner [lindex $x 0] [lindex $x 1]" : [continue]} }]
            set n [tcl::mathop::+ {*}[lmap x $r {lindex $x 2}]]
            set k [tcl::mathop::+ {*}[lmap x $r {lindex $x 3}]]
            set least [lindex [lsort -real -index {4 2} $r] 0]
            lappend det [format "%s: %d of %d points (least apart: %s %s at %s ns / %s pF, %.2f %%)" $corner $k $n \
                [lindex $least 0] [lindex $least 1] [lindex $least 4 0] [lindex $least 4 1] [expr {[lindex $least 4 2] * 100}]]
        }
        if {[llength $bad]} { ox_fail "never seen swapped: [join $bad {; }]" }
        join $det {; }
    }
    ox_test "bench gate swap seen: the inverter's cell_fall at its cell_rise at every compared point fails, one point 1.1 x the delay limit apart passes, 0.9 x fails" {
        set t [ox_read [dict get $bn_gc_cmp lib]]
        set lib [bn_lib_read [dict get $bn_gc_cmp lib]]
        set cell oxrail__inv_1
        set g [lindex [bn_lib_groups [lindex [bn_lib_groups [lindex [bn_lib_groups $lib cell $cell] 0] pin Y] 0] timing] 0]
        lassign [bn_lib_table $lib [lindex [bn_lib_groups $g cell_rise] 0]] i1 i2 rise
        set pts {}
        for {set i 0} {$i < [llength $i1]} {incr i} {
            for {set j 0} {$j < [llength $i2]} {incr j} {
                if {[list [bn_key [lindex $i1 $i]] [bn_key [lindex $i2 $j]]] in [dict get $bn_swap_plan points]} { lappend pts [list $i $j] }
            }
        }
        ox_expect {[llength $pts] >= 2} "only [llength $pts] compared points on the inverter's grid"
        set det {}
        foreach {k want} {none fail 1.1 pass 0.9 fail} {
            set m $t
            foreach p $pts {
                lassign $p i j
                set x [lindex $rise $i $j]
                if {$k ne "none" && $p eq [lindex $pts end]} { set x [format %.8g [expr {$x + $k * [bn_limit delay $x]}]] }
                set m [bn_gc_edit $m [bn_gc_find $m $cell timing] [list g "bn_gc_setpoint \$g cell_fall [lindex $i1 $i] [lindex $i2 $j] $x"]]
            }
            set f [file join $bn_gc_dir swap_seen_$k.lib]
            ox_write $f $m
            set u [bn_swap_unseen [bn_lib_read $f] $bn_swap_plan]
            if {$want eq "fail"} {
                ox_expect {$u eq [list "$cell A->Y cell_rise/cell_fall"]} "$k: not caught alone: [join $u {; }]"
            } else {
                ox_expect {![llength $u]} "$k: failed: [join $u {; }]"
            }
            lappend det "$k: [expr {[llength $u] ? "never seen: [join $u {; }]" : "seen"}]"
        }
        join $det {; }
    }

    # The report's "What leaks" break-down (GIDL/GISL, channel, junction, dominates) against the bench's own
    # transistor currents (bn_leak_parts): a copy with every GIDL/GISL figure doubled, and one with the GIDL
    # and channel columns swapped, fail on those entries alone; the inverter's full-rail A=1 GIDL figure
    # (its largest) 0.9 x its limit off passes, 1.1 x fails.
    # Report text T with every row of the "What leaks" table passed through lambda F (its list of cells).
    proc bn_gc_leak_rows {t f} {
        set out {}; set in 0
        foreach l [split $t \n] {
            if {[string match "| cell | supplies | vector | leakage pW | GIDL/GISL pW |*" $l]} { set in 1 } \
            elseif {$in && [string match "|---*" $l]} {} \
            elseif {$in && [string match "|*" $l]} {
                set l "| [join [apply $f [lmap x [split [string trim $l |] |] {string trim $x}]] { | }] |"
            } else { set in 0 }
            lappend out $l
        }
        return [join $out \n]
    }
    ox_test "bench gate report (what leaks): every GIDL/GISL figure x 2, and the GIDL and channel columns swapped, fail on those entries alone" {
        set t [ox_read [dict get $bn_gc_cmp rep]]
        set d [bn_gc_leak_rows $t {c {lset c 4 [format %.4g [expr {2 * [lindex $c 4]}]]; return $c}}]
        ox_expect {$d ne $t} "no \"What leaks\" table in [file tail [dict get $bn_gc_cmp rep]]"
        set r1 [bn_gc_must_fail_on rep $d {{leakage GIDL }} leak_part]
        set w [bn_gc_leak_rows $t {c {lassign [lrange $c 4 5] g ch; lset c 4 $ch; lset c 5 $g; return $c}}]
        set r2 [bn_gc_must_fail_on rep $w {{leakage GIDL } {leakage channel }} leak_part]
        string cat $r1 " | " $r2
    }
    ox_test "bench gate report (what leaks): the inverter's full-rail A=1 GIDL/GISL figure just inside passes, just past fails" {
        set t [ox_read [dict get $bn_gc_cmp rep]]
        set rec [bn_gc_rec rep "leakage GIDL oxrail__inv_1 full rails A=1"]
        bn_gc_margin rep $rec [list apply {{t fig} {
            bn_gc_leak_rows $t [list c [string map [list @F $fig] {
                if {[lindex $c 0] eq "oxrail__inv_1" && [lindex $c 1] eq "full rails" && [lindex $c 2] eq "A=1"} { lset c 4 @F }
                return $c
            }]]
        }} $t]
    }

    # A timing deck whose DC solution fell back to a transient op starts its edges from another history:
    # bn_result_timing refuses its log, naming it; the log as run is read.
    ox_test "bench gate operating point: a timing log with ngspice's 'Transient op started' note is refused naming it, without it read" {
        foreach x [bn_plan_decks [bn_plan]] { if {[dict get $x kind] eq "timing"} { set d $x; break } }
        set log [file join $bn_dir runs [dict get $d name] run.log]
        ox_expect {![catch {bn_result_timing $d [bn_values $log] $log}]} "$log as run was refused"
        set bad [file join $bn_dir fell_back.log]
        ox_write $bad [regsub {\n} [ox_read $log] "\nNote: Transient op started\n"]
        ox_expect {[catch {bn_result_timing $d [bn_values $bad] $bad} e]} "the log with the note was read"
        ox_expect {[string match "$bad: *transient op*" $e]} "the refusal does not name the log and the cause: $e"
        set e
    }
}
