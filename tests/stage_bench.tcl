# Stage bench: independent benches. Every simulated figure of the committed Liberty views
# (views/oxrail__<corner name>.lib, every corner of tech/signoff.tcl) and of reports/characterisation.md
# is compared with a simulation of this stage's own: decks, runner, .meas/.op measurements, output
# parser, Liberty reader and markdown reader are in tests/bench/bench.tcl, which shares no code with
# char/ or scripts/sim.tcl. Inputs: build/cells/<cell>.rc.spice, the kit's models and hd cells' SPICE,
# the cells' function.txt, tech/signoff.tcl, and the files under test.
#
# Definitions reproduced (the library's claims):
#  - timing, clocks at full rails (PC = VDD, NC = 0, VDD = VDD, VSS = 0): linear input ramp lasting
#    slew/0.6 (20-80 % = slew); the pin rises at 1 ns and falls 10 ns later; the other inputs at the first
#    vector (first input = MSB) in which the pin controls Y; load = index_2 pF on Y. cell_rise/cell_fall
#    50 % -> 50 % for the Y edge that rises/falls; transitions 20-80 % of that edge; timing_sense from the
#    function. Points: for each table its corner (smallest slew and load) and its middle grid point, plus
#    the reference point 0.05 ns / 0.005 pF and the limits point (compared wherever they lie on the grid).
#  - rise/fall_capacitance: charge the input source delivers over the rising ramp (0-100 %) / VDD, and
#    the charge drawn back over the falling ramp / VDD, at 0.05 ns / 0.005 pF; capacitance = their mean.
#  - rise_power: energy from PC over the 10 ns window of the input edge that makes Y rise, less
#    C_load*VDD^2; fall_power: energy from PC over the window of the edge that makes Y fall.
#  - leakage: `.op`, gmin 1e-18, power delivered by every source (PC, NC, both biases, the inputs) per
#    vector, matched to each leakage_power by its `when`; cell_leakage_power = the mean.
#  - limits gate: at slew = max_transition and load = max_capacitance (tech/signoff.tcl, also required of
#    the Liberty attributes), Y's rise and fall transitions <= max_transition.
#  - report: the full-rail rows of every corner (cell and kit twin: tpLH tpHL tr tf at 0.05 ns / 5 fF,
#    Cin, energy/cycle = PC or VPWR energy over both windows, mean leakage); the Bennett sweep (tt, 5 fF,
#    clocks rest at VDD/2, ramp over T, hold 10 ns, ramp back, rest 10 ns, two cycles from 1 ns, energy of
#    PC + NC + n-well bias + inputs over the second cycle, residual V(Y) at its end) at every column, which
#    must be ramps_ns of tech/signoff.tcl; the minimum-energy ramps (energy at T equal, at 0.8 T and
#    1.25 T not below the reported minimum); parked (PC = NC = VDD/2) and full-rail leakage per vector.
#
# Time step: timing decks use max step = shortest input ramp / 20 (0.83 ps at slew 0.01 ns); Bennett
# decks group ramps within a factor 10 and use max step = shortest ramp / 400, at most hold / 40 = 0.25 ns,
# with reltol 1e-6, abstol 1e-15, vntol 1e-8, chgtol 1e-19 (the dissipated energy at slow ramps is ~1e-4
# of the reactive energy that flows back and forth). Decks hold one cell each (timing per corner, Bennett per
# ramp group), so that they stay small and run side by side. The test "bench step convergence" re-runs the
# fastest corner's timing decks and each cell's fastest and slowest Bennett decks with the step halved: each value must
# move by at most half its gate's limit. Measured (inv_1, ff, slew 0.01 ns / 0.5 fF, the worst point):
# delays <= 0.005 %, transitions <= 0.24 %, internal power <= 0.11 %, input capacitance <= 0.11 %;
# Bennett dissipated energy <= 0.4 % (A=0 at a 14 us ramp: 0.4231 / 0.4176 / 0.4169 aJ at max step
# 0.5 / 0.25 / 0.125 ns), residual V(Y) unchanged.
#
# Tolerances (gate: |figure - simulated| <= rel*|simulated| + abs + half a unit of the figure's last
# printed digit). Each is at least about 2x the measured agreement with the committed files (the lead's
# views and report after the input-ramp capacitance change) and 4x this bench's own step error, and is
# tight enough to catch a factor of 2, rise/fall swaps (rise and fall differ by >= 40 % at every compared
# point) and a capacitance set to min(rise, fall) (2.7 % below the mean for oxrail inv_1):
#   gate         tolerance          measured agreement
#   delay        0.5 % + 0.05 ps    <= 0.094 %
#   transition   1 % + 0.05 ps      <= 0.42 %   (the fastest point; step error 0.24 %)
#   cap          0.5 %              <= 0.071 %
#   power        1 % + 5 aJ         <= 0.29 %
#   leak         0.2 %              <= 0.0075 %
#   rep_delay    0.5 %              <= 0.37 %   (report prints 0.1 ps: the rounding is added)
#   rep_cap      0.5 %              <= 0.095 %
#   rep_energy   0.5 %              <= 0.035 %
#   rep_leak     0.2 %              <= 0.042 %
#   ben_energy   1 % + 0.02 aJ      <= 0.39 % over the whole sweep (1 ns to 1 us), since the report's
#                                   energy bench steps at most 1/50 of the hold (at ramp / 1000 alone it
#                                   skipped over the 10 ns hold and rest at us ramps: 3.2 % off at 1 us)
#   ben_resid    0.5 mV             <= 0.1 mV
#   min_energy   1 % + 0.02 aJ      <= 1.2 % (0.005 aJ, A=0 at 13 us: within the absolute part)
#                min_side: neighbours at 0.8 T and 1.25 T not below the minimum by more
#   parked       1 %                <= 0.58 %   (fW currents: ngspice's gmin terms are ~0.5 % of them)
#   limits       Y transition <= max_transition (no tolerance)
# Results are saved to build/tests/bench/results.tcl: the damaged stage compares mutated copies with them.
source [file join $ox_root tests bench bench.tcl]

set bn_dir [ox_scratch bench]
set bn_R ""
ox_test "bench simulations" {
    set bn_jobs [ox_nproc]
    set ::bn_R [bn_simulate [file join $bn_dir runs] $bn_jobs]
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

if {$bn_R ne ""} {
    ox_test "bench step convergence (step halved)" {
        set worst [dict create]
        set bad {}
        set unmet {}
        foreach c [dict get $bn_R conv] {
            lassign $c what q gate a b
            set lim [expr {0.5 * [bn_limit $gate $a]}]
            set d [expr {abs($b - $a)}]
            if {$d > $lim} {
                set m [format "%s %s: %.6g -> %.6g (half limit %.3g)" $what $q $a $b $lim]
                if {[bn_unmet $m]} { lappend unmet $m } else { lappend bad $m }
            }
            set rel [expr {$a != 0 ? $d / abs($a) : 0}]
            if {![dict exists $worst $q] || $rel > [lindex [dict get $worst $q] 0]} { dict set worst $q [list $rel $what] }
        }
        if {[llength $bad]} { ox_fail "[llength $bad] values move: [join [lrange $bad 0 3] {; }]" }
        set txt [join [lmap {q w} $worst { format "%s %.2g %%" $q [expr {100 * [lindex $w 0]}] }] ", "]
        if {[llength $unmet]} { append txt "; UNMET.md: [llength $unmet] move: [join [lrange $unmet 0 1] {; }]" }
        set txt
    }

    # Liberty: one test per corner and entry group.
    set bn_groups {
        timing      {cell_rise cell_fall rise_transition fall_transition timing_sense timing}
        capacitance {rise_capacitance fall_capacitance capacitance pin}
        power       {rise_power fall_power internal_power}
        leakage     {leakage_power cell_leakage_power}
        limits      {max_transition max_capacitance cell library}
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
        ox_test "bench $corner limits gate: Y transitions at max_transition / max_capacitance" {
            set recs [bn_check_limits $bn_R $corner]
            set bad [bn_fails $recs]
            if {[llength $bad]} { ox_fail [join [lmap r $bad {format "%s = %.4g ns > %s ns" [lindex $r 2] [lindex $r 4] [lindex $r 5]}] "; "] }
            join [lmap r $recs {format "%s = %.4g ns (limit %s)" [lindex $r 2] [lindex $r 4] [lindex $r 5]}] "; "
        }
    }

    # Report: one test per table kind (and corner).
    set bn_rrecs [bn_cmp_report [bn_report_file] $bn_R]
    set bn_rgroups [list]
    foreach corner $ox_corner_order { lappend bn_rgroups "full rails $corner" [list full_rail $corner] }
    lappend bn_rgroups "Bennett sweep" {bennett {Bennett dissipated fJ} {Bennett of it PC + NC fJ} {Bennett residual}} \
        "Bennett ramps" bennett_ramps "minimum-energy ramps" {minimum {minimum energy} {minimum ramp}} \
        "parked and full-rail leakage" {parked {parked leakage} {full-rail leakage}}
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
}
