#!/usr/bin/env tclsh
# oxrail: write reports/characterisation.md (or the file given) from fresh ngspice runs:
#  1. per cell and corner, the extracted cell beside its kit twin (sky130_fd_sc_hd__<same name>, or
#     sky130_fd_sc_hd__inv_1 when the kit has none) on the same benches as char/characterize.tcl:
#     delay / transition at 0.05 ns slew and 5 fF load, input capacitance, energy per input cycle,
#     leakage (all at full rails);
#  2. Bennett mission bench (tt): dissipated energy per clock cycle vs ramp time, and the residual Y;
#  3. leakage with both clocks parked at VDD/2, beside kit inv_1 and nand2_1 at full rails.
# Usage: tclsh char/report.tcl [-j N] [OUT.md]
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]

set jobs 2
set out [file join $ox_root reports characterisation.md]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-j"} { set jobs [lindex $argv [incr i]] } else { set out $a }
}
ox_kit
set t0 [clock milliseconds]
set work [file join $ox_root build char report]
set corners $ox_corner_order
set ramps {1e-9 1e-8 1e-7 1e-6}
set hold 10e-9
set eload 5e-15
set eopts {reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18}
set slew $ox_char(ref_slew); set load $ox_char(ref_load)
set kitnl [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Cells with inputs, and each one's kit twin.
set specs [dict create]     ;# name -> spec (oxrail and kit)
set rows {}                 ;# {oxrail_cell kit_twin}
dict for {cell src} [ox_cells] {
    set s [ox_spec_oxrail $cell]
    if {![llength [dict get $s inputs]]} continue
    dict set specs $cell $s
    set twin sky130_fd_sc_hd__[string range $cell [string length oxrail__] end]
    if {[catch {dict set specs $twin [ox_spec_kit $twin [dict get $s func]]}]} {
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
            if {[ox_arc $s $pin] eq ""} continue
            add [ox_bench_timing $s $corner $pin [list $slew] [list $load] [file join $work $corner timing_${name}_$pin]] \
                [list timing $name $corner $pin]
        }
        add [ox_bench_leak $s $corner [file join $work $corner leak_$name]] [list leak $name $corner]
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
    set ri 0
    foreach T $ramps {
        add [ox_bench_energy $s tt [list $T] $hold $eload [file join $work tt energy_${cell}_$ri] energy_$ri $eopts 1000] \
            [list energy $cell tt $ri]
        incr ri
    }
    set half [expr {[dict get [ox_corner tt] vdd] / 2.0}]
    add [ox_bench_leak $s tt [file join $work tt parked_$cell] $half $half 1 parked] [list parked $cell tt]
}
if {[catch {set logs [ox_spice_parallel $jobs $deckjobs]} e]} { puts stderr "report: $e"; exit 1 }

set R [dict create]
foreach w $what job $deckjobs log $logs {
    lassign $w kind name corner x
    set s [dict get $specs $name]
    set where [file join [lindex $job 0] [lindex $job 1].sp]
    switch $kind {
        timing { dict set R timing $name $corner $x [ox_parse_timing $s $corner $x [list $slew] [list $load] $log $where] }
        leak   { dict set R leak $name $corner [ox_parse_leak $s $log $where] }
        parked { dict set R parked $name [ox_parse_leak $s $log $where] }
        energy {
            set v [ox_spice_values $log]
            set n [llength [dict get $s inputs]]
            for {set i 0} {$i < (1 << $n)} {incr i} {
                dict set R energy $name $i $x [list [ox_need $v e${i}_0 $where] [ox_need $v eb${i}_0 $where] \
                    [ox_need $v ya${i}_0 $where] [ox_need $v yb${i}_0 $where]]
            }
        }
    }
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
proc vecname {s i} {
    set in [dict get $s inputs]
    return [ox_vector_name $in [ox_vector_bits $i [llength $in]]]
}

set M "# oxrail characterisation\n\n"
append M "Written by `tclsh char/report.tcl` from its own ngspice runs (sky130 models from\n"
append M "`libs.tech/combined/sky130.lib.spice`). oxrail cells: extracted R+C netlists `build/cells/<cell>.rc.spice`;\n"
append M "kit cells: `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, on the same benches (`char/charlib.tcl`).\n\n"
append M "## Full rails (PC = VDD, NC = 0; kit VPWR = VDD, VGND = 0)\n\n"
append M "Input ramp linear, slew $slew ns (20-80 %), load [expr {$load * 1e3}] fF. Delays 50 % -> 50 %, transitions 20-80 %.\n"
append M "Cin: charge the input source gives over an edge / VDD (mean of rise and fall). Energy: from the supply\n"
append M "(PC / VPWR) over one input cycle (rise and fall) with the load. Leakage: mean over input vectors of the power\n"
append M "delivered by every source (supply, ground, bias, inputs), `.op` with gmin 1e-18.\n\n"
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
            set t [dict get $R timing $name $corner $pin]
            set g {}
            foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend g [expr {[lindex [dict get $t $k] 0 0] * 1e3}] }
            set cin [expr {([lindex [dict get $t rise_cap] 0 0] + [lindex [dict get $t fall_cap] 0 0]) / 2.0 * 1e3}]
            # rise_power + load*V^2 + fall_power = supply energy over the input cycle (pJ)
            set e [expr {([lindex [dict get $t rise_power] 0 0] + [lindex [dict get $t fall_power] 0 0] \
                + $load * [dict get $c vdd] ** 2) * 1e3}]
            append M [format "| %s | %.3f | %s->Y | %.1f | %.1f | %.1f | %.1f | %.3f | %.2f | %.3f |\n" \
                $name [area $name] $pin {*}$g $cin $e $lk]
        }
    }
    append M "\n"
}

append M "## Bennett clocking: dissipated energy per cycle vs ramp time (tt, extracted)\n\n"
append M "Inputs held at full levels, [expr {$eload * 1e15}] fF on Y. One cycle: PC and NC rest at 0.9 V, ramp out to 1.8 V / 0 V\n"
append M "over the ramp time, hold [expr {$hold * 1e9}] ns, ramp back, rest [expr {$hold * 1e9}] ns. Two cycles simulated; the energy\n"
append M "is that delivered over the second cycle (rest to rest, so stored energy cancels and what remains is dissipated)\n"
append M "by all sources: PC and NC, plus the VDD bias and input sources (reverse junction leakage from the n-well\n"
append M "flows into PC, so PC + NC alone can come out negative at slow ramps; both are shown).\n"
append M "Residual: V(Y) at the end of the second cycle's rest (clocks back at 0.9 V); it is measured, not judged.\n\n"
set rh {}; foreach T $ramps { lappend rh "[format %g [expr {$T * 1e9}]] ns" }
append M "| cell | vector | quantity | [join $rh { | }] |\n|---|---|---|[string repeat ---| [llength $ramps]]\n"
set verdicts {}
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    set n [llength [dict get $s inputs]]
    set tot_by_ramp [lrepeat [llength $ramps] {}]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set tot {}; set pcnc {}; set res {}
        for {set ri 0} {$ri < [llength $ramps]} {incr ri} {
            lassign [dict get $R energy $cell $i $ri] e eb ya yb
            lappend tot [expr {($e + $eb) * 1e15}]
            lappend pcnc [expr {$e * 1e15}]
            lappend res $yb
            lset tot_by_ramp $ri [concat [lindex $tot_by_ramp $ri] [expr {($e + $eb) * 1e15}]]
        }
        set vn [vecname $s $i]
        append M "| $cell | $vn | dissipated fJ | [join [lmap x $tot {format %.4g $x}] { | }] |\n"
        append M "| $cell | $vn | of it PC + NC fJ | [join [lmap x $pcnc {format %.4g $x}] { | }] |\n"
        append M "| $cell | $vn | residual V(Y) V | [join [lmap x $res {format %.3f $x}] { | }] |\n"
        set falls 1
        for {set ri 1} {$ri < [llength $tot]} {incr ri} { if {[lindex $tot $ri] >= [lindex $tot $ri-1]} { set falls 0 } }
        lappend verdicts "$cell $vn: dissipated energy [expr {$falls ? "falls at every step" : "does NOT fall at every step"}]"
    }
    set means [lmap l $tot_by_ramp {mean $l}]
    append M "| $cell | mean | dissipated fJ | [join [lmap x $means {format %.4g $x}] { | }] |\n"
    set falls 1
    for {set ri 1} {$ri < [llength $means]} {incr ri} { if {[lindex $means $ri] >= [lindex $means $ri-1]} { set falls 0 } }
    lappend verdicts "$cell mean over vectors: [expr {$falls ? "falls at every step" : "does NOT fall at every step"}]"
}
append M "\n"
foreach v $verdicts { append M "- $v\n" }
append M "\n## Leakage with both clocks parked at VDD/2 (tt)\n\n"
append M "oxrail cells: PC = NC = 0.9 V, VDD = 1.8 V, VSS = 0, inputs at full levels; kit cells at full rails.\n"
append M "Power delivered by every source (clocks or supplies, bias, inputs), `.op` with gmin 1e-18, per input vector.\n\n"
append M "| cell | supplies | vector | leakage pW |\n|---|---|---|---|\n"
foreach r $rows {
    set cell [lindex $r 0]
    set s [dict get $specs $cell]
    set i 0
    foreach p [dict get $R parked $cell] { append M [format "| %s | PC = NC = 0.9 V | %s | %.4g |\n" $cell [vecname $s $i] [expr {$p * 1e12}]]; incr i }
    set i 0
    foreach p [dict get $R leak $cell tt] { append M [format "| %s | full rails | %s | %.4g |\n" $cell [vecname $s $i] [expr {$p * 1e12}]]; incr i }
}
foreach k {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
    set s [dict get $specs $k]
    set i 0
    foreach p [dict get $R leak $k tt] { append M [format "| %s | full rails | %s | %.4g |\n" $k [vecname $s $i] [expr {$p * 1e12}]]; incr i }
}
file mkdir [file dirname $out]
ox_write $out $M
puts [format "wrote %s (%d ngspice runs, -j %d, %.1f s)" $out [llength $deckjobs] $jobs [expr {([clock milliseconds] - $t0) / 1000.0}]]
