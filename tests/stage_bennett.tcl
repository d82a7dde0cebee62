# Stage bennett: the Bennett-clocked block, extracted (block/bennett.tcl), in build/tests/bennett from
# build/views and build/cells (stages build and lef make them).
#   The block is synthesised, placed, routed and merged here (block/block_lib.tcl: ox_blk_synth,
#   ox_blk_pnr, ox_blk_merge); Magic extracts the merged GDS flat with parasitic capacitance
#   (ox_bn_extract), and ox_bn_run simulates it Bennett-clocked in ngspice: every input vector at tt
#   (every ramp of the spec's sweep) and ss (the 10 ns check ramp), the outputs at the end of the hold
#   judged against the behavioural model block/<top>_model.v in iverilog at the spec's swing (1 at
#   least 95 % of VDD, 0 at most 5 %); and the same RTL (the oxrail cells it instantiates with their
#   behaviour) mapped onto sky130_fd_sc_hd, checked in iverilog and at full rails in ngspice.
#   The block's mean energy per operation falls at every ramp step up to falls_through_ns
#   (tech/signoff.tcl; scripts/checks.tcl ox_energy_falls, whose gate cases are in stage sim).
#   The vectors run here all 32 in one deck a ramp (after two warm-up operations), the report's run
#   (block/run_block.tcl) in two decks of 16: an independent re-run of every energy of reports/block.md
#   (Bennett and kit, every ramp), which must agree within bt_tol (below).
# Gate cases, on the outputs simulated here (no further simulation):
#   past: the tt outputs judged against the behavioural model with s1 inverted (tests fail naming
#   vector, output, level, voltage); the worst-margin sample moved 1 mV past its limit; synthetic samples at
#   0.9499 VDD for a 1 and 0.0501 VDD for a 0; a report energy 1.1 x the tolerance off (Bennett, kit);
#   inside: the model itself; the worst sample moved 1 mV inside; samples on the limit (0.95, 0.05 VDD)
#   and 0.9501 / 0.0499 VDD; a report energy 0.9 x the tolerance off.
source [file join $ox_root block bennett.tcl]

# Tolerance of the re-run energies against the report (relative, plus half the printed last digit),
# from the measured runs (tclsh block/bennett.tcl -converge, and this stage against run_block's report),
# on oxrail_addsub2 (10 levels): halving the time step moved the Bennett means by at most 0.03 % (30, 300
# and 1000 ns) and the kit's by 0.65 % (1000 ns, leakage over the 24 us operations); this stage's decks
# of 32 against the report's of 16 moved the means by at most 0.02 %. A 1 % tolerance sits above all
# three (the kit's decks are the same in both runs). On the earlier 2-bit adder (7 levels) the same
# runs gave 0.12 %, 0.76 % and 0.11 %, and decks of 8 with ONE warm-up were 1.2 % off (see ox_bn_sequences).
set bt_tol 0.01

set bt_dir [ox_scratch bennett]
set bt_ok 0
ox_test "bennett: block synthesised, placed, routed and merged" {
    set bt_syn [ox_blk_synth $bt_dir]
    set bt_pnr [ox_blk_pnr $bt_dir]
    set bt_gds [ox_blk_merge $bt_dir]
    set bt_ok 1
    string cat "[dict get $bt_syn depth] levels, die [dict get $bt_pnr die] um"
}

if {$bt_ok} {
    set bn_R ""
    ox_test "bennett: Magic extraction (C) of the merged GDS simulated, ports kept" {
        set bn_R [ox_bn_run [dict create mapped [ox_blk_mapped $bt_dir] \
            levels [ox_blk_read_levels [ox_blk_levels_file $bt_dir]] gds $bt_gds \
            die [dict get $bt_pnr die] out [file join $bt_dir run] chunk 32]]
        set b [dict get $bn_R blk]
        ox_expect {[dict get $b kind] eq "extracted"} "simulated a [dict get $b kind] netlist"
        format "%s: %d ports, %d levels, %d decks, %.0f s (%d at a time)" [ox_bn_rel [dict get $b file]] \
            [llength [dict get $b pins]] [dict get $b nlev] [llength [dict get $bn_R deck_secs]] [dict get $bn_R wall] [dict get $bn_R jobs]
    }
}
if {$bt_ok && $bn_R ne ""} {
    set bt_blk [dict get $bn_R blk]
    foreach corner {tt ss} {
        ox_test "bennett $corner: every vector's outputs match the RTL at the spec's swing" {
            set fails {}; set det {}
            dict for {T byf} [dict get $bn_R judge $corner] {
                set j [dict get $byf 1]
                lappend fails {*}[dict get $j fails]
                lappend det [format "%s ns: %d operations, worst %.1f mV" [ox_bn_ns $T] [dict get $j nops] [expr {[lindex [dict get $j worst] 0] * 1e3}]]
            }
            if {[llength $fails]} { ox_fail "[llength $fails] outputs off: [join [lrange $fails 0 4] {; }]" }
            join $det {; }
        }
    }
    ox_test "bennett: the block's mean energy per operation falls at every ramp step up to $ox_bennett(falls_through_ns) ns" {
        set rns {}; set es {}
        dict for {T byf} [dict get $bn_R energy tt] {
            lappend rns [expr {$T * 1e9}]; lappend es [lindex [ox_bn_mean_energy $bn_R tt $T] 0]
        }
        set bad [ox_energy_falls $rns $es $ox_bennett(falls_through_ns)]
        if {[llength $bad]} { ox_fail [join $bad {; }] }
        join [lmap r $rns e $es {format "%g ns %.4g fJ" $r [expr {$e * 1e15}]}] {, }
    }
    ox_test "bennett: kit-mapped netlist matches the RTL (iverilog, and ngspice at full rails)" {
        set bad {}
        dict for {T byf} [dict get $bn_R kit] { lappend bad {*}[dict get $byf 1 fails] }
        ox_expect {[string match "all * match the RTL" [dict get $bn_R kit_verilog]]} "iverilog: [dict get $bn_R kit_verilog]"
        ox_expect {![llength $bad]} "ngspice: [join $bad {; }]"
        string cat "[join [lmap {c k} [dict get $bn_R kit_cells] {string cat "$k $c"}] {, }]; iverilog and ngspice every vector"
    }
    ox_test "bennett: energies of reports/block.md re-run within [expr {$bt_tol * 100}] %" {
        set f [file join $ox_root reports block.md]
        set md [ox_read $f]
        if {[catch {ox_bn_md_energies $md} e]} { ox_fail "$f: $e" }
        set bad [ox_bn_energy_compare $bn_R $md $bt_tol]
        if {[llength $bad]} { ox_fail "[join $bad {; }] ($f)" }
        set worst 0
        dict for {r v} [ox_bn_md_energies $md] {
            set T [expr {$r / 1e9}]
            foreach x [list [lindex [ox_bn_mean_energy $bn_R tt $T] 0] [lindex [ox_bn_kit_energy $bn_R $T] 0]] y $v {
                set worst [expr {max($worst, abs($y / ($x * 1e15) - 1))}]
            }
        }
        format "%d ramps, Bennett and kit, largest difference %.2f %%" [dict size [ox_bn_md_energies $md]] [expr {$worst * 100}]
    }

    # ---- gate cases ----
    set bt_tt [dict get [ox_corner tt] vdd]
    set bt_ops {}
    foreach run [dict get $bn_R bn tt [ox_bn_check_ramp] 1] { lappend bt_ops {*}[lindex $run 0] }
    ox_test "bennett gate past: tt outputs against a behavioural model with s1 inverted fail" {
        set d [file join $bt_dir gate_rtl]
        file mkdir $d
        set v [ox_read [ox_blk_model]]
        set n [regsub {assign \{co, s1, s0\} = ([^;]*);} $v "wire \[2:0\] sum = \\1;\n  assign {co, s1, s0} = sum ^ 3'b010;" v]
        ox_expect {$n == 1} "[ox_blk_model]: no 'assign {co, s1, s0} = ...;' to invert"
        set f [file join $d [file tail [ox_blk_model]]]
        ox_write $f $v
        set exp [ox_bn_rtl_eval $f $ox_blk(top)_model [dict get $bt_blk inputs] [dict get $bt_blk outputs] $d]
        lassign [ox_bn_judge_ops $bt_blk $bt_tt 0.95 $exp $bt_ops "tt"] fails
        ox_expect {[llength $fails] == [llength $bt_ops]} "[llength $fails] of [llength $bt_ops] operations failed: [lindex $fails 0]"
        set f0 [lindex $fails 0]
        ox_expect {[regexp {vector \d+ .*: s1 \(level \d+\) = [0-9.]+ V, RTL s1=} $f0]} "message names no vector, output, level, voltage: $f0"
        string cat "[llength $fails] failures, e.g. $f0"
    }
    # the worst-margin sample of the tt check ramp, moved past and inside its limit by 1 mV
    lassign [dict get $bn_R judge tt [ox_bn_check_ramp] 1 worst] bt_mg bt_txt
    regexp {vector (\d+) .*: (\w+) \(level} $bt_txt - bt_vec bt_out
    foreach {what shift must} [list past [expr {-($bt_mg + 1e-3)}] fail inside [expr {-($bt_mg - 1e-3)}] pass] {
        ox_test "bennett gate $what: the worst sample ($bt_out, vector $bt_vec) 1 mV $what its limit" {
            set exp [dict get $bn_R expect]
            set y [dict get [lindex $exp $bt_vec] $bt_out]
            set ops {}
            foreach op $bt_ops {
                if {[dict get $op vec] == $bt_vec} {
                    set v [dict get $op v $bt_out]
                    dict set op v $bt_out [expr {$y ? $v + $shift : $v - $shift}]
                }
                lappend ops $op
            }
            lassign [ox_bn_judge_ops $bt_blk $bt_tt 0.95 $exp $ops "tt"] fails
            if {$must eq "fail"} {
                ox_expect {[llength $fails] && [string match "*vector $bt_vec *$bt_out (level*" [lindex $fails 0]]} "not caught: [lindex $fails 0]"
                lindex $fails 0
            } else {
                ox_expect {![llength $fails]} "failed: [lindex $fails 0]"
                format "margin %.2f mV passes" 1.0
            }
        }
    }
    foreach {y frac must} {1 0.9499 fail 1 0.95 pass 1 0.9501 pass 0 0.0501 fail 0 0.05 pass 0 0.0499 pass} {
        ox_test "bennett gate swing: a $y at [expr {$frac * 100}] % of VDD must $must" {
            set r [lindex [ox_bn_judge $bt_tt $::ox_bennett(swing_min_fraction) [dict create Y $y] [dict create Y [expr {$frac * $bt_tt}]]] 0]
            ox_expect {[lindex $r 1] == ($must eq "pass")} "judged [expr {[lindex $r 1] ? "pass" : "fail"}] (margin [lindex $r 2] V)"
            format "margin %+.2f mV" [expr {[lindex $r 2] * 1e3}]
        }
    }
    # report energies moved 1.1 x and 0.9 x the tolerance (on the re-run value) off
    set bn_T [lindex [dict keys [dict get $bn_R energy tt]] 0]
    foreach {col name} {3 Bennett 6 kit} {
        foreach {k must} {1.1 fail 0.9 pass -1.1 fail -0.9 pass} {
            ox_test "bennett gate energy: the report's $name energy at [ox_bn_ns $bn_T] ns off by $k x the tolerance must $must" {
                set x [expr {[lindex [expr {$name eq "Bennett" ? [ox_bn_mean_energy $bn_R tt $bn_T] : [ox_bn_kit_energy $bn_R $bn_T]}] 0] * 1e15}]
                set y [expr {$x * (1 + $k * $bt_tol)}]
                # a report of the re-run, with the one value moved
                set md [ox_bn_markdown $bn_R]
                set lines {}
                foreach l [split $md \n] {
                    if {[string match "| [ox_bn_ns $bn_T] | *" $l]} {
                        set c [split $l |]
                        lset c $col " [format %.6g $y] "
                        set l [join $c |]
                    }
                    lappend lines $l
                }
                set bad [ox_bn_energy_compare $bn_R [join $lines \n] $bt_tol]
                if {$must eq "fail"} {
                    ox_expect {[llength $bad] == 1 && [string match "ramp [ox_bn_ns $bn_T] ns $name energy*" [lindex $bad 0]]} "not caught alone: $bad"
                    lindex $bad 0
                } else {
                    ox_expect {![llength $bad]} "failed: $bad"
                    format "%.6g fJ against %.6g fJ passes" $y $x
                }
            }
        }
    }
}

# The worst margin the report names (ox_bn_worst), by a fixed rule that numeric noise below the printed
# 0.01 mV does not move: samples equal at 0.01 mV go to the lowest vector, then the output first in port
# order, in whatever order they come; a sample one step (0.01 mV) lower wins from any vector.
ox_test "bennett: the worst margin by a fixed rule (lowest at 0.01 mV, then vector, then output)" {
    set tied {{0.09 30 2 v30co} {0.0899996 3 1 v3s1} {0.0899951 3 0 v3s0} {0.0900051 0 2 v0co}}
    set got {}
    foreach order [list $tied [lreverse $tied]] {
        lappend got [lindex [ox_bn_worst $order] 1]
    }
    ox_expect {$got eq {v3s0 v3s0}} "tied at 0.01 mV: [join $got {, }], not v3s0 both ways"
    set lower [lindex [ox_bn_worst [concat $tied {{0.08999 31 2 v31co}}]] 1]
    ox_expect {$lower eq "v31co"} "one 0.01 mV step lower at vector 31: $lower"
    set inside [lindex [ox_bn_worst [concat $tied {{0.0899951 31 2 v31co}}]] 1]
    ox_expect {$inside eq "v3s0"} "0.0049 mV lower at vector 31 (the same at 0.01 mV): $inside"
    set tie0 [lindex [ox_bn_worst [lreplace $tied 3 3 {0.0900049 0 2 v0co}]] 1]
    ox_expect {$tie0 eq "v0co"} "vector 0 at 90.0049 mV (the same at 0.01 mV as 90.00): $tie0"
    string cat "tied: vector 3 output s0 both ways (vector 0 at 90.0051 mV one step above); 0.01 mV lower: vector 31; 0.0049 mV lower: still vector 3; vector 0 at 90.0049 mV: vector 0"
}
