#!/usr/bin/env tclsh
# oxrail: write reports/characterisation.md (or the file given) from fresh ngspice runs:
#  1. per cell and corner, the extracted cell beside its kit twin (sky130_fd_sc_hd__<same name>, the twin
#     named in kit_twins below, or sky130_fd_sc_hd__inv_1 when the kit has none) on the same benches as
#     char/characterize.tcl (a complement pin's arc drives its partner opposite, as in the Liberty; the
#     kit's mux2_1 has S alone, our S_N is driven as !S):
#     delay / transition at 0.05 ns slew and 5 fF load, input capacitance, energy per input cycle,
#     leakage (all at full rails);
#  2. Bennett mission bench (tt): dissipated energy per clock cycle vs ramp time (the spec's ramps,
#     every valid input vector), the residual Y, and per vector the minimum-energy ramp found by a search
#     on log T from the coarse minimum (bracketing, then golden-section steps);
#  3. leakage with both clocks parked at VDD/2, beside kit inv_1, nand2_1 and every cell's kit twin
#     (nor2_1 ...) at full rails, and what
#     dominates it (gate-induced drain leakage or channel current, from the devices' own currents).
# Usage: tclsh char/report.tcl [-j N] [-cells "CELL ..."] [OUT.md]
#   -cells: only these oxrail cells (and their twins, kit inv_1 and nand2_1), e.g. to try new cells
#   without the whole report; write it to another file than reports/characterisation.md then.
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]

set jobs [ox_nproc]
set out [file join $ox_root reports characterisation.md]
set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-j"} { set jobs [lindex $argv [incr i]]
    } elseif {$a eq "-cells"} { set only [lindex $argv [incr i]]
    } else { set out $a }
}
foreach c $only {
    if {![dict exists [ox_cells] $c]} { puts stderr "report: -cells: no cell $c in the library"; exit 1 }
}
ox_kit
set t0 [clock milliseconds]
set work [file join $ox_root build char report]
set corners $ox_corner_order
set ramps [lmap r $ox_bennett(ramps_ns) {expr {$r * 1e-9}}]
# The minimum-energy search (see below): half a decade a step until bracketed, golden-section steps
# until the sampled ramps either side lie within a factor span of each other, at most maxrounds rounds.
set grow [expr {sqrt(10.0)}]
set span 1.1
set maxrounds 16
set hold 10e-9
set eload 5e-15
set slew $ox_char(ref_slew); set load $ox_char(ref_load)
set kitnl [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Kit twins whose name or pins differ from the cell's: cell -> {kit cell, the function in its pin names}.
set kit_twins {
    oxrail__cinv_1 {sky130_fd_sc_hd__xor2_1 A^B}
}
# Cells with inputs, and each one's kit twin.
set specs [dict create]     ;# name -> spec (oxrail and kit)
set rows {}                 ;# {oxrail_cell kit_twin}
dict for {cell src} [ox_cells] {
    if {[llength $only] && $cell ni $only} continue
    set s [ox_spec_oxrail $cell]
    if {![llength [dict get $s inputs]]} continue
    dict set specs $cell $s
    if {[dict exists $kit_twins $cell]} {
        lassign [dict get $kit_twins $cell] twin tf
        dict set specs $twin [ox_spec_kit $twin $tf]
    } elseif {[catch {
        set twin sky130_fd_sc_hd__[string range $cell [string length oxrail__] end]
        dict set specs $twin [ox_spec_kit $twin [dict get $s func]]}]} {
        set twin sky130_fd_sc_hd__inv_1
        dict set specs $twin [ox_spec_kit $twin !A]
    }
    lappend rows [list $cell $twin]
}
foreach {k f} {sky130_fd_sc_hd__inv_1 !A sky130_fd_sc_hd__nand2_1 !(A&B)} {
    if {![dict exists $specs $k]} { dict set specs $k [ox_spec_kit $k $f] }
}

# Decks.
set deckjobs {}; set what {}
proc add {job w} { lappend ::deckjobs $job; lappend ::what $w }
set fullrail [lsort -unique [concat {*}$rows]]
foreach corner $corners {
    foreach name $fullrail {
        set s [dict get $specs $name]
        foreach pin [dict get $s inputs] {
            if {![llength [ox_arc_states $s $pin]]} continue
            add [ox_bench_timing $s $corner $pin [list $slew] [list $load] [file join $work $corner timing_${name}_$pin]] \
                [list timing $name $corner $pin]
        }
        set probe [string match oxrail__* $name]
        add [ox_bench_leak $s $corner [file join $work $corner leak_$name] "" 0 1 leak $probe] [list leak $name $corner]
    }
}
foreach k {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
    if {$k ni $fullrail} {
        add [ox_bench_leak [dict get $specs $k] tt [file join $work tt leak_$k]] [list leak $k tt]
    }
}
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    set half [expr {[dict get [ox_corner tt] vdd] * $ox_bennett(rest_v_fraction)}]
    add [ox_bench_leak $s tt [file join $work tt parked_$cell] $half $half 1 parked 1] [list parked $cell tt]
}

set R [dict create]
# Run the decks queued with add; file their results in R.
proc run_and_parse {} {
    global deckjobs what jobs specs R slew load
    if {[catch {set logs [ox_spice_parallel $jobs $deckjobs]} e]} { puts stderr "report: $e"; exit 1 }
    foreach w $what job $deckjobs log $logs {
        lassign $w kind name corner x
        set s [dict get $specs $name]
        set where [file join [lindex $job 0] [lindex $job 1].sp]
        switch $kind {
            timing { dict set R timing $name $corner $x [ox_parse_timing $s $corner $x [list $slew] [list $load] $log $where] }
            leak {
                dict set R leak $name $corner [ox_parse_leak $s $log $where]
                if {[string match oxrail__* $name]} {
                    foreach q {g c j} { dict set R leak$q $name $corner [ox_parse_leak $s $log $where $q] }
                }
            }
            parked {
                dict set R parked $name $corner [ox_parse_leak $s $log $where]
                foreach q {g c j} { dict set R parked$q $name $corner [ox_parse_leak $s $log $where $q] }
            }
            energy - fine {
                # x: {vector ramp(s)} pairs of the deck, in deck order (ramp index within a vector)
                set v [ox_spice_values $log]
                set ri -1; set last ""
                foreach {i T} $x {
                    if {$i ne $last} { set ri 0; set last $i } else { incr ri }
                    set k ${i}_$ri
                    dict set R $kind $name $i $T [list [ox_need $v e$k $where] [ox_need $v eb$k $where] \
                        [ox_need $v ya$k $where] [ox_need $v yb$k $where]]
                }
            }
        }
    }
    set deckjobs {}; set what {}
}
# Energy decks: one per coarse ramp (every vector).
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    set ri 0
    foreach T $ramps {
        set x {}
        foreach i [dict get $s vectors] { lappend x $i $T }
        add [ox_bench_energy $s tt [list $T] $hold $eload [file join $work tt energy_${cell}_$ri] energy_$ri] \
            [list energy $cell tt $x]
        incr ri
    }
}
run_and_parse

# Dissipated energy (J) of a result {e eb ya yb}.
proc etot {r} { return [expr {[lindex $r 0] + [lindex $r 1]}] }

# The minimum-energy search, per cell and vector, on log T, from the coarse sweep: while the lowest energy
# sampled is at the longest (or shortest) ramp sampled, the next ramp is grow times longer (shorter); once
# it is bracketed, a < b < c sampled with b the lowest, one golden-section step: a ramp in the wider of
# (a, b) and (b, c), 0.382 of that span (in log T) from b; until c / a <= span. Each round runs one deck
# per vector still searching (one vector, one ramp: a deck's result does not depend on the others of its
# round); ramps are rounded to 4 significant digits in ns, the digits the report prints, so that the
# printed ramp is the one simulated.
proc sampled {cell i} {
    set pts {}
    foreach kind {energy fine} {
        if {[dict exists $::R $kind $cell $i]} {
            dict for {T e} [dict get $::R $kind $cell $i] { lappend pts [list $T [etot $e]] }
        }
    }
    return [lsort -real -index 0 $pts]
}
# The next ramp (s) to sample for the points PTS ({T E}, T rising), or "" when the search is done.
proc search_next {pts} {
    set best [lindex [lsort -real -index 1 $pts] 0 0]
    set k [lsearch -exact -index 0 -real $pts $best]
    if {$k == [llength $pts] - 1 || $k == 0} {
        # half a decade on, from a ramp of the grid 1, 3.162, 10 ... ns (the coarse sweep's last ramp is one)
        set h [expr {2 * log10($best * 1e9)}]
        set T [expr {abs($h - round($h)) < 0.01 ? pow(10, (round($h) + ($k ? 1 : -1)) / 2.0) * 1e-9 : $best * $::grow ** ($k ? 1 : -1)}]
    } else {
        set a [lindex $pts $k-1 0]; set c [lindex $pts $k+1 0]
        if {$c / $a <= $::span} { return "" }
        set g [expr {(3.0 - sqrt(5.0)) / 2.0}]
        set T [expr {$c / $best >= $best / $a ? $best * pow($c / $best, $g) : $best / pow($best / $a, $g)}]
    }
    set T [expr {[format %.4g [expr {$T * 1e9}]] * 1e-9}]
    if {[lsearch -exact -index 0 -real $pts $T] >= 0} { return "" }
    return $T
}
for {set round 0} {$round < $maxrounds} {incr round} {
    foreach r $rows {
        set cell [lindex $r 0]
        set s [dict get $specs $cell]
        foreach i [dict get $s vectors] {
            set T [search_next [sampled $cell $i]]
            if {$T eq ""} continue
            add [ox_bench_energy $s tt [list $T] $hold $eload [file join $work tt search_${cell}_${i}_[format %.4g [expr {$T * 1e9}]]] fine [list $i]] \
                [list fine $cell tt [list $i $T]]
        }
    }
    if {![llength $deckjobs]} break
    run_and_parse
}

# Cell area (um2) from its LEF SIZE: oxrail cells from the regenerated views, kit cells from the kit.
source [file join $ox_root scripts checks.tcl]
proc area {name} {
    if {[string match oxrail__* $name]} {
        set lef [file join $::ox_root build views oxrail.lef]
    } else {
        set lef [file join [ox_kit] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    }
    lassign [dict get [ox_lef_macro $lef $name] size] w h
    return [expr {$w * $h}]
}

proc mean {l} { return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }
# Vector I of spec S by name; vecat: the name of the K-th valid vector.
proc vecat {s k} { return [vecname $s [lindex [dict get $s vectors] $k]] }
proc vecname {s i} {
    set in [dict get $s inputs]
    return [ox_vector_name $in [ox_vector_bits $i [llength $in]]]
}

set M "# oxrail characterisation\n\n"
append M "Written by `tclsh char/report.tcl` from its own ngspice runs (sky130 models: the section's parameters and 1.8 V FET\n"
append M "models of the kit's `libs.tech/combined/sky130.lib.spice`, gathered by scripts/spice_models.tcl). oxrail cells: extracted R+C netlists `build/cells/<cell>.rc.spice`;\n"
append M "kit cells: `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, on the same benches (`char/charlib.tcl`).\n\n"
append M "## Full rails (PC = VDD, NC = 0; kit VPWR = VDD, VGND = 0)\n\n"
append M "Input ramp linear, slew $slew ns (20-80 %), load [expr {$load * 1e3}] fF. Delays 50 % -> 50 %, transitions 20-80 %.\n"
append M "One row per arc state: an input that switches the output in several states of the other inputs has a row for\n"
append M "each, named by its Liberty `when`, those inputs held at its levels.\n"
append M "Cin: charge the input source gives during its 0-100 % ramp / VDD (mean of rise and fall). Energy: from the supply\n"
append M "(every PC / VPWR) over one input cycle (rise and fall) with the load (a level-0 cell: from PC alone, its load is charged through its data inputs). Leakage: mean over input vectors of the power\n"
append M "delivered by every source (supply, ground, bias, inputs), `.op` with gmin $ox_bennett(gmin), oxrail cells on their\n"
append M "extraction without parasitics (`build/cells/<cell>.lvs.spice`, the same devices and junction areas).\n\n"
foreach corner $corners {
    set c [ox_corner $corner]
    append M "### [dict get $c name] ([dict get $c models], [dict get $c temp] C, [dict get $c vdd] V)\n\n"
    append M "| cell | area um2 | arc | tpLH ps | tpHL ps | tr ps | tf ps | Cin fF | energy/cycle fJ | leakage pW |\n"
    append M "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $fullrail {
        set s [dict get $specs $name]
        set lk [expr {[mean [dict get $R leak $name $corner]] * 1e12}]
        foreach pin [dict get $s inputs] {
            if {![dict exists $R timing $name $corner $pin]} continue
            # one row per arc state (its `when` where the pin has several)
            foreach t [dict get $R timing $name $corner $pin arcs] {
                set g {}
                foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend g [expr {[lindex [dict get $t $k] 0 0] * 1e3}] }
                set cin [expr {([lindex [dict get $t rise_cap] 0 0] + [lindex [dict get $t fall_cap] 0 0]) / 2.0 * 1e3}]
                # rise_power + load*V^2 + fall_power = supply energy over the input cycle (pJ)
                # a level-0 cell's load is charged through its data inputs, not from PC: nothing to add back
                set lv0 [expr {[dict exists $s depth] && [dict get $s depth] == 0}]
                set e [expr {([lindex [dict get $t rise_power] 0 0] + [lindex [dict get $t fall_power] 0 0] \
                    + ($lv0 ? 0.0 : $load * [dict get $c vdd] ** 2)) * 1e3}]
                set partner [ox_spec_partner $s $pin]
                set arc "[expr {$partner ne "" ? "$pin (and !$pin on $partner)" : $pin}]->[dict get $s out]"
                if {[dict get $t when] ne ""} { append arc " when [dict get $t when]" }
                append M [format "| %s | %.3f | %s | %.1f | %.1f | %.1f | %.1f | %.3f | %.2f | %.3f |\n" \
                    $name [area $name] $arc {*}$g $cin $e $lk]
            }
        }
    }
    append M "\n"
}

set c [ox_corner tt]
set vdd [dict get $c vdd]
set half [expr {$vdd * $ox_bennett(rest_v_fraction)}]
set through [expr {$ox_bennett(falls_through_ns) * 1e-9}]
append M "## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)\n\n"
append M "Inputs held at full levels, [expr {$eload * 1e15}] fF on Y. One cycle: PC and NC rest at $half V, ramp out to $vdd V / 0 V\n"
append M "over the ramp time, hold [expr {$hold * 1e9}] ns, ramp back, rest [expr {$hold * 1e9}] ns. Two cycles simulated, gmin $ox_bennett(gmin);\n"
append M "the energy is that delivered over the second cycle (rest to rest, so stored energy cancels and what remains is\n"
append M "dissipated) by all sources: PC and NC, plus the VDD bias and the input sources, which feed the cell too (both shown).\n"
append M "Max time step: the ramp / 1000; where that exceeds [format %g [expr {$hold / 50 * 1e9}]] ns, PWL points on the clocks graded from every corner\n"
append M "([format %g [expr {$hold / 50 * 1e9}]] ns from it, then gaps doubling up to the max step) resolve the corners, the hold and the rest.\n"
append M "Residual: V(Y) at the end of the second cycle's rest (clocks back at $half V); it is measured, not judged.\n"
append M "Gate: the dissipated energy falls at every step up to $ox_bennett(falls_through_ns) ns (tech/signoff.tcl); past it, leakage over the\n"
append M "longer cycle may win, and the minimum-energy ramp below says where.\n"
set kinds {}
foreach r $rows {
    set s [dict get $specs [lindex $r 0]]
    if {[llength [dict get $s phases]] > 1} {
        lappend kinds "[lindex $r 0] has [llength [dict get $s phases]] clock pairs ([join [lmap p [dict get $s phases] {join $p /}] {, }]): each ramps out over the ramp time after the one before it, all hold, and they ramp back in reverse order, so its cycle holds twice as many ramps; \"of it PC + NC\" is every pair"
    }
    if {[dict get $s depth] == 0} {
        lappend kinds "[lindex $r 0] is a level-0 cell (no device on its clocks): its selects ([join [concat {*}[dict get $s complements]] { }]) are held at full levels, its data inputs are driven as a Bennett-clocked upstream output (from $half V out to their level and back with the clocks), each from its own source; \"of it PC + NC\" counts those data-input sources too"
    }
}
if {[llength $kinds]} { append M "\n" [join [lmap k $kinds {string cat "- " $k}] "\n"] "\n" }
append M "Vectors: the valid ones (a complement pair of function.txt is never equal).\n\n"
set rh {}; foreach T $ramps { lappend rh "[format %g [expr {$T * 1e9}]] ns" }
append M "| cell | vector | quantity | [join $rh { | }] |\n|---|---|---|[string repeat ---| [llength $ramps]]\n"
set verdicts {}
set minima {}
set rns [lmap T $ramps {expr {$T * 1e9}}]
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    set tot_by_ramp [lrepeat [llength $ramps] {}]
    foreach i [dict get $s vectors] {
        set tot {}; set pcnc {}; set res {}
        set ri 0
        foreach T $ramps {
            set e [dict get $R energy $cell $i $T]
            lappend tot [expr {[etot $e] * 1e15}]
            lappend pcnc [expr {[lindex $e 0] * 1e15}]
            lappend res [lindex $e 3]
            lset tot_by_ramp $ri [concat [lindex $tot_by_ramp $ri] [expr {[etot $e] * 1e15}]]
            incr ri
        }
        set vn [vecname $s $i]
        append M "| $cell | $vn | dissipated fJ | [join [lmap x $tot {format %.4g $x}] { | }] |\n"
        append M "| $cell | $vn | of it PC + NC fJ | [join [lmap x $pcnc {format %.4g $x}] { | }] |\n"
        append M "| $cell | $vn | residual V(Y) V | [join [lmap x $res {format %.3f $x}] { | }] |\n"
        set bad [ox_energy_falls $rns $tot $ox_bennett(falls_through_ns)]
        lappend verdicts "$cell $vn: [expr {[llength $bad] ? [join $bad {; }] : "falls at every step up to $ox_bennett(falls_through_ns) ns"}]"
        # minimum over the coarse and the finer sweep; bracketed when sampled on both sides
        set pts [sampled $cell $i]
        lassign [lindex [lsort -real -index 1 $pts] 0] tmin emin
        set k [lsearch -exact -index 0 -real $pts $tmin]
        set lo none; set hi none
        if {$k > 0} { set lo [format %.4g [expr {[lindex $pts $k-1 0] * 1e9}]] }
        if {$k < [llength $pts] - 1} { set hi [format %.4g [expr {[lindex $pts $k+1 0] * 1e9}]] }
        lappend minima [list $cell $vn $tmin $emin $lo $hi]
    }
    set means [lmap l $tot_by_ramp {mean $l}]
    append M "| $cell | mean | dissipated fJ | [join [lmap x $means {format %.4g $x}] { | }] |\n"
    set bad [ox_energy_falls $rns $means $ox_bennett(falls_through_ns)]
    lappend verdicts "$cell mean over vectors: [expr {[llength $bad] ? [join $bad {; }] : "falls at every step up to $ox_bennett(falls_through_ns) ns"}]"
}
append M "\n"
foreach v $verdicts { append M "- $v\n" }
append M "\n### Minimum-energy ramp per vector\n\n"
append M "A search on log T from the coarse sweep, one ramp a round (at most $maxrounds rounds): while the lowest energy is at\n"
append M "the longest (or shortest) ramp sampled, the next ramp is [format %.4g $grow] times longer (shorter); once it is bracketed,\n"
append M "golden-section steps until the sampled ramps either side lie within a factor $span of each other. Ramps of 4\n"
append M "significant digits. The ramp of the lowest energy found, with its sampled neighbours (\"none\": not bracketed on\n"
append M "that side).\n\n"
append M "| cell | vector | minimum-energy ramp ns | energy fJ | neighbours sampled ns |\n|---|---|---|---|---|\n"
foreach m $minima {
    lassign $m cell vn tmin emin lo hi
    append M [format "| %s | %s | %.4g | %.4g | %s, %s |\n" $cell $vn [expr {$tmin * 1e9}] [expr {$emin * 1e15}] $lo $hi]
}

append M "\n## Leakage with both clocks parked at VDD/2 (tt)\n\n"
append M "oxrail cells: PC = NC = $half V, VDD = $vdd V, VSS = 0, inputs at full levels; kit cells at full rails.\n"
append M "Power delivered by every source (clocks or supplies, bias, inputs), `.op` with gmin $ox_bennett(gmin), per input vector.\n\n"
append M "| cell | supplies | vector | leakage pW |\n|---|---|---|---|\n"
# Table rows of cell NAME's leakage KIND (parked or leak) at tt, per vector.
proc leakrows {name sup kind} {
    set s [dict get $::specs $name]
    set i 0; set t ""
    foreach p [dict get $::R $kind $name tt] { append t [format "| %s | %s | %s | %.4g |\n" $name $sup [vecat $s $i] [expr {$p * 1e12}]]; incr i }
    return $t
}
foreach r $rows {
    append M [leakrows [lindex $r 0] "PC = NC = $half V" parked] [leakrows [lindex $r 0] "full rails" leak]
}
# the kit's inv_1 and nand2_1, and every cell's kit twin (nor2_1 ...)
foreach k [lsort -unique [concat sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 [lmap r $rows {lindex $r 1}]]] {
    append M [leakrows $k "full rails" leak]
}
append M "\n### What leaks (oxrail cells, tt)\n\n"
append M "From the transistors' own currents at the same operating points: the power of gate-induced drain and source\n"
append M "leakage (BSIM4 igidl and igisl times the drain or source to body voltage), of the channel current (id times vds)\n"
append M "and of the source/drain junctions to the body (ibd and ibs times their voltage), summed over the cell's transistors.\n"
append M "The largest names what dominates. The extracted netlist has no n-well to substrate diode: that junction's leakage is\n"
append M "a cost of the bias supplies, not counted here.\n\n"
append M "| cell | supplies | vector | leakage pW | GIDL/GISL pW | channel pW | junction pW | dominates |\n|---|---|---|---|---|---|---|---|\n"
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    foreach sup [list "PC = NC = $half V" "full rails"] k {parked leak} {
        set i 0
        foreach pp [dict get $R $k $cell tt] gg [dict get $R ${k}g $cell tt] cc [dict get $R ${k}c $cell tt] jj [dict get $R ${k}j $cell tt] {
            set dom [lindex [lsort -real -index 1 -decreasing [list [list GIDL $gg] [list channel $cc] [list junction $jj]]] 0 0]
            append M [format "| %s | %s | %s | %.4g | %.4g | %.4g | %.4g | %s |\n" $cell $sup [vecat $s $i] \
                [expr {$pp * 1e12}] [expr {$gg * 1e12}] [expr {$cc * 1e12}] [expr {$jj * 1e12}] $dom]
            incr i
        }
    }
}
file mkdir [file dirname $out]
ox_write $out $M
puts [format "wrote %s (-j %d, %.1f s)" $out $jobs [expr {([clock milliseconds] - $t0) / 1000.0}]]
