# Stage bennett: the Bennett-clocked block of reports/block.md, in build/tests/bennett from build/views and
# build/cells (stages build and lef make them). The block is synthesised, placed, routed and merged here
# (block/block_lib.tcl: ox_blk_synth, ox_blk_pnr, ox_blk_merge). Then:
#  - the independent bench (tests/bench/block.tcl, which shares no code with block/bennett.tcl: its own
#    Magic extraction, expected outputs, kit mapping, decks, energy integrals, report reader and comparison)
#    simulates the merged GDS as reports/block.md says it was simulated, at every corner and ramp of its
#    tables: every operation's outputs match the behavioural model at the spec's swing and the kit twin's at
#    full rails; the block's mean energy per operation falls at every ramp step up to falls_through_ns
#    (tech/signoff.tcl; scripts/checks.tcl ox_energy_falls, whose gate cases are in stage sim); and every
#    figure of the report's two Bennett sections (operations judged, verdict, worst margin and residuals a
#    corner and ramp; operation length, Bennett mean, its PC+NC part, min, max, the kit's and the ratio a
#    ramp) agrees with it within bb_tol (tests/bench/block.tcl).
#  - the project's own flow (block/bennett.tcl, ox_bn_run: its extraction and decks, the report's two of 16
#    operations) at tt at the check ramp: every output matches the RTL, and its Bennett and kit energies
#    equal the report's within bt_tol, so that the committed report is what the committed code gives at that
#    ramp (the same code as the report: a check of consistency, not of the figures; the bench checks those).
# Gate cases, on what was simulated here (no further simulation):
#   bench, each figure kind of the energy table at one ramp: 1.1 x its limit above and below fails on that
#   figure alone, 0.9 x passes, x2 fails; the figures recomputed with the NC_k sources left out, the PC_k
#   left out, the inputs left out: fail; min and max swapped: fails; the judged table's worst margin and
#   residuals 1.1 x the limit off fail, 0.9 x pass; one more operation judged, a verdict "FAIL" where the
#   bench finds every output right: fail; the bench's judgement of the worst sample moved 1 mV past its
#   limit: fails, 1 mV inside: passes; the outputs against a model with s1 inverted: every operation fails;
#   inputs removed or garbled: the report without its energy table, with a word for a figure, without the
#   statement of its decks; a missing GDS; each refused naming the file.
#   project flow: the tt outputs judged against the behavioural model with s1 inverted (tests fail naming
#   vector, output, level, voltage); the worst-margin sample moved 1 mV past its limit; synthetic samples at
#   0.9499 VDD for a 1 and 0.0501 VDD for a 0; a report energy 1.1 x bt_tol off (Bennett, kit); inside: the
#   model itself; the worst sample moved 1 mV inside; samples on the limit (0.95, 0.05 VDD) and
#   0.9501 / 0.0499 VDD; a report energy 0.9 x bt_tol off.
source [file join $ox_root block bennett.tcl]
source [file join $ox_root tests bench block.tcl]

# Tolerance of the project flow's energies at the check ramp against the report (relative, plus half the
# printed last digit): the same decks as the report's, so the same figures on the same machine (a deck of 32
# operations against the report's two of 16 moved the means by at most 0.02 %, measured); 1 % leaves room
# for another machine's last digits.
set bt_tol 0.01

# The case of a separate simulation (../shared/cases/c-5-block-energy: its own flat extraction with C,
# decks and energy integral): its vector energies, their means, min and max at 10 and 1 ns and its kit lie
# within 2.3 % of the bench's (measured on the block as placed with the committed views: 2.30 %; 2.09 %
# with the views of the 7 x 7 grid before them), the spread of two extractions; 3 %
# sits above it and far below a factor of 2 or a source left out.
set bt_case_tol 0.03
# The figures of FILE, a separate simulation's README: dict bennett (ramp_ns -> {pervec {fJ ...} mean min
# max}: each "T = N ns ... vectors 0..M:" list with its "Mean X fJ/op (min A, max B)"), kit (ramp_ns -> fJ:
# "a N ns operation per vector ... X fJ/op", the ramp that operation's / (2 NL + 4), NL the block's levels).
proc bt_case_figures {file nl} {
    if {![file readable $file]} { error "$file: no such case" }
    set t [ox_read $file]
    set d [dict create bennett {} kit {}]
    foreach {- T nums mean mn mx} [regexp -all -inline {T = (\d+) ns[^\n]*(?:\n[^\n]*)??vectors 0\.\.\d+:\s*\n([-0-9.eE+\s]+?)\n\s*Mean ([0-9.]+) fJ/op \(min ([0-9.]+), max ([0-9.]+)\)} $t] {
        dict set d bennett $T [dict create pervec [regexp -all -inline {\S+} $nums] mean $mean min $mn max $mx]
    }
    foreach {- op k} [regexp -all -inline {a (\d+) ns operation per vector[^:]*:\s*([0-9.]+) fJ/op} $t] {
        dict set d kit [format %g [expr {double($op) / (2 * $nl + 4)}]] $k
    }
    if {![dict size [dict get $d bennett]]} { error "$file: no vector energies (\"T = N ns ... vectors 0..M: ... Mean X fJ/op (min A, max B)\")" }
    return $d
}

set bt_dir [ox_scratch bennett]
set bt_ok 0
ox_test "bennett: block synthesised, placed, routed and merged" {
    set bt_syn [ox_blk_synth $bt_dir]
    set bt_pnr [ox_blk_pnr $bt_dir]
    set bt_gds [ox_blk_merge $bt_dir]
    set bt_ok 1
    string cat "[dict get $bt_syn depth] levels, die [dict get $bt_pnr die] um"
}

# ---- the independent bench ----
set bt_md_file [file join $ox_root reports block.md]
set bt_in [dict create rtl [ox_blk_rtl] model [ox_blk_model] cells [ox_blk_models]]
set bb_R ""
if {$bt_ok} {
    ox_test "bennett bench: every corner and ramp of reports/block.md simulated (tests/bench/block.tcl)" {
        set bt_plan [bb_plan [ox_read $bt_md_file] $bt_md_file]
        dict set bt_in gds $bt_gds
        set bb_R [bb_simulate $bt_plan $bt_in [file join $bt_dir bench] [ox_nproc]]
        set b [dict get $bb_R blk]
        format "%s: %d ports, %d devices, %d levels; %s" [ox_rel [dict get $b file]] [llength [dict get $b pins]] \
            [dict get $b devices] [dict get $bb_R nl] [join [lmap {c r} [dict get $bt_plan judge] {string cat "$c " [join [dict keys $r] /] " ns"}] {, }]
    }
}
if {$bb_R ne ""} {
    set bt_F [bb_figures $bb_R]
    ox_test "bennett bench: every operation's outputs match the behavioural model at the spec's swing" {
        set bad {}; set det {}
        dict for {c byT} [dict get $bt_F judge] {
            dict for {T j} $byT {
                foreach f [dict get $j fails] { lappend bad "$c $T ns $f" }
                lappend det [format "%s %s ns: %d, worst %.2f mV" $c $T [dict get $j ops] [dict get $j margin]]
            }
        }
        if {[llength $bad]} { ox_fail "[llength $bad] outputs off: [join [lrange $bad 0 4] {; }]" }
        join $det {; }
    }
    ox_test "bennett bench: the kit twin's outputs match the behavioural model at full rails" {
        set bad {}
        dict for {T e} [dict get $bt_F energy] { foreach f [dict get $e kit_fails] { lappend bad "$T ns $f" } }
        if {[llength $bad]} { ox_fail "[llength $bad] outputs off: [join [lrange $bad 0 4] {; }]" }
        format "%s on the kit: every vector at every ramp" [bb_counts_text [dict get $bb_R kit_counts]]
    }
    ox_test "bennett bench: the block's mean energy per operation falls at every ramp step up to $ox_bennett(falls_through_ns) ns" {
        set rs [lsort -real [dict keys [dict get $bt_F energy]]]
        set es [lmap r $rs {dict get $bt_F energy $r ben}]
        set bad [ox_energy_falls $rs $es $ox_bennett(falls_through_ns)]
        if {[llength $bad]} { ox_fail [join $bad {; }] }
        join [lmap r $rs e $es {format "%g ns %.4g fJ" $r $e}] {, }
    }
    ox_test "bennett bench: every figure of reports/block.md's Bennett sections agrees with the bench" {
        set bad [bb_compare $bt_plan $bt_F [dict get $bb_R kit_counts]]
        if {[llength $bad]} { ox_fail "[join $bad {; }] ($bt_md_file)" }
        set worst 0; set at ""
        dict for {T r} [dict get $bt_plan energy] {
            foreach k {ben pcnc min max kit ratio} {
                set d [expr {abs([dict get $r $k] / [dict get $bt_F energy $T $k] - 1)}]
                if {$d > $worst} { set worst $d; set at "$k at $T ns" }
            }
        }
        format "%d corner-ramps judged, %d ramps of energies; largest energy difference %.3f %% (%s)" \
            [llength [concat {*}[lmap {c r} [dict get $bt_plan judge] {dict keys $r}]]] [dict size [dict get $bt_plan energy]] [expr {$worst * 100}] $at
    }

    # The case's figures C (bt_case_figures) against the bench's F: {bad n worst}, the lines past
    # bt_case_tol, the vector energies compared and the largest relative difference of any figure.
    proc bt_case_compare {c F} {
        set bad {}; set n 0; set worst 0
        set judge {{what x y} {
            upvar bad bad worst worst
            set d [expr {$x / $y - 1}]
            set worst [expr {max($worst, abs($d))}]
            if {abs($d) > $::bt_case_tol} { lappend bad [format "%s: case %s fJ, bench %.5g (%+.2f %%)" $what $x $y [expr {$d * 100}]] }
        }}
        dict for {T v} [dict get $c bennett] {
            if {![dict exists $F energy $T]} { lappend bad "$T ns: not simulated by the bench"; continue }
            set e [dict get $F energy $T]
            set i 0
            foreach x [dict get $v pervec] {
                apply $judge "$T ns vector $i" $x [dict get $e pervec $i]
                incr i; incr n
            }
            foreach k {mean min max} b {ben min max} { apply $judge "$T ns $k" [dict get $v $k] [dict get $e $b] }
        }
        dict for {T k} [dict get $c kit] { apply $judge "$T ns kit" $k [dict get $F energy $T kit] }
        list $bad $n $worst
    }
    set bt_case_file [file normalize [file join $ox_root .. shared cases c-5-block-energy README.md]]
    ox_test "bennett bench: the separate simulation of ../shared/cases/c-5-block-energy agrees within [expr {$bt_case_tol * 100}] %" {
        set c [bt_case_figures $bt_case_file [dict get $bb_R nl]]
        lassign [bt_case_compare $c $bt_F] bad n worst
        if {[llength $bad]} { ox_fail "[join [lrange $bad 0 5] {; }] ($bt_case_file)" }
        format "%d vector energies at %s ns, their means, min and max, the kit at %s ns: largest difference %.2f %%" $n \
            [join [dict keys [dict get $c bennett]] " and "] [join [dict keys [dict get $c kit]] ,] [expr {$worst * 100}]
    }
    # The case's figures C with each set to the bench's own (F; its pervec a dict by vector index): the base
    # of the gate cases below.
    proc bt_case_at_bench {c F} {
        dict for {T v} [dict get $c bennett] {
            set e [dict get $F energy $T]
            set i -1
            dict set c bennett $T [dict create pervec [lmap x [dict get $v pervec] {dict get $e pervec [incr i]}] \
                mean [dict get $e ben] min [dict get $e min] max [dict get $e max]]
        }
        dict for {T k} [dict get $c kit] { dict set c kit $T [dict get $F energy $T kit] }
        return $c
    }
    ox_test "bennett bench gate: the c-5 comparison: one vector energy or the kit's 1.001 x the tolerance off the bench fails alone, 0.999 x passes, either side" {
        set c0 [bt_case_at_bench [bt_case_figures $bt_case_file [dict get $bb_R nl]] $bt_F]
        set bad [lindex [bt_case_compare $c0 $bt_F] 0]
        ox_expect {![llength $bad]} "the case at the bench's own figures fails: [join $bad {; }]"
        set T [lindex [dict keys [dict get $c0 bennett]] 0]
        set Tk [lindex [dict keys [dict get $c0 kit]] 0]
        set det {}
        foreach what {vector kit} {
            foreach m {1.001 0.999 -1.001 -0.999} {
                set f [expr {1 + $m * $bt_case_tol}]
                set c $c0
                if {$what eq "vector"} {
                    dict set c bennett $T pervec [lreplace [dict get $c0 bennett $T pervec] 0 0 [expr {$f * [dict get $bt_F energy $T pervec 0]}]]
                } else {
                    dict set c kit $Tk [expr {$f * [dict get $bt_F energy $Tk kit]}]
                }
                set bad [lindex [bt_case_compare $c $bt_F] 0]
                if {abs($m) > 1} {
                    ox_expect {[llength $bad] == 1} "$what at $m x the tolerance: [llength $bad] fail ([join $bad {; }])"
                    lappend det [lindex $bad 0]
                } else {
                    ox_expect {![llength $bad]} "$what at $m x the tolerance: [join $bad {; }]"
                }
            }
        }
        string cat [join $det {; }] " fail; 0.999 x passes"
    }

    # ---- gate cases of the bench's comparison: copies of the report as the bench would have printed it ----
    set bt_md [bb_markdown_of $bt_plan $bt_F [ox_read $bt_md_file]]
    set bt_T [bb_gate_ramp $bt_plan]
    ox_test "bennett bench gate: the report rewritten from the bench's own figures passes" {
        set bad [bb_compare [bb_plan $bt_md copy] $bt_F [dict get $bb_R kit_counts]]
        ox_expect {![llength $bad]} "failed: [join $bad {; }]"
        string cat "every figure at the bench's value passes"
    }
    foreach {k name} {ben "Bennett fJ/op" pcnc "of it PC+NC fJ" min "min fJ" max "max fJ" kit "kit fJ/op" ratio "Bennett/kit" op_ns "operation ns"} {
        ox_test "bennett bench gate: $name at $bt_T ns moved 1.1 x its limit either way fails alone, 0.9 x passes, x2 fails" {
            set x [dict get $bt_F energy $bt_T $k]
            set det {}
            foreach m {1.1 -1.1 0.9 -0.9 x2} {
                set y [expr {$m eq "x2" ? 2 * $x : $x + $m * [bb_limit0 $x $bb_kind($k)]}]
                set bad [bb_compare [bb_plan [bb_md_energy_set $bt_md $bt_T $k [format %.8g $y]] copy] $bt_F [dict get $bb_R kit_counts]]
                if {$m in {0.9 -0.9}} {
                    ox_expect {![llength $bad]} "$m x the limit: failed: [join $bad {; }]"
                } else {
                    ox_expect {[llength $bad] == 1 && [string match "ramp $bt_T ns $name:*" [lindex $bad 0]]} "$m: not caught alone: [join $bad {; }]"
                    lappend det [lindex $bad 0]
                }
            }
            join $det {; }
        }
    }
    set bt_srcs [dict keys [dict get $bt_F energy $bt_T persrc]]
    foreach {what skip} [list "the NC_k sources" [lsearch -all -inline -regexp $bt_srcs {^nc_}] \
                              "the PC_k sources" [lsearch -all -inline -regexp $bt_srcs {^pc_}] \
                              "the input sources" [lsearch -all -inline -regexp $bt_srcs {^i_}]] {
        ox_test "bennett bench gate: the report's energies with $what left out fail" {
            set md [bb_markdown_of $bt_plan [bb_figures $bb_R $skip] $bt_md]
            set bad [bb_compare [bb_plan $md copy] $bt_F [dict get $bb_R kit_counts]]
            ox_expect {[llength $bad]} "not caught"
            string cat "[llength $bad] figures fail, e.g. [lindex $bad 0]"
        }
    }
    ox_test "bennett bench gate: min and max swapped at $bt_T ns fail" {
        set e [dict get $bt_F energy $bt_T]
        set md [bb_md_energy_set [bb_md_energy_set $bt_md $bt_T min [format %.4g [dict get $e max]]] $bt_T max [format %.4g [dict get $e min]]]
        set bad [bb_compare [bb_plan $md copy] $bt_F [dict get $bb_R kit_counts]]
        ox_expect {[llength $bad] == 2} "not caught on min and max: [join $bad {; }]"
        join $bad {; }
    }
    set bt_jc [lindex [dict keys [dict get $bt_plan judge]] 0]
    set bt_jT [lindex [dict keys [dict get $bt_plan judge $bt_jc]] 0]
    ox_test "bennett bench gate: the judged table ($bt_jc $bt_jT ns): worst margin and residuals 1.1 x the limit off fail alone, 0.9 x pass" {
        set bt_s [dict get $bt_F judge $bt_jc $bt_jT]
        set det {}
        foreach {k kind} {margin margin rmin resid rmax resid} {
            set x [dict get $bt_s $k]
            foreach m {1.1 -1.1 0.9 -0.9} {
                set y [expr {$x + $m * [bb_limit0 $x $kind]}]
                set bad [bb_compare [bb_plan [bb_md_judge_set $bt_md $bt_jc $bt_jT $k [format %.8g $y]] copy] $bt_F [dict get $bb_R kit_counts]]
                if {abs($m) < 1} {
                    ox_expect {![llength $bad]} "$k $m x: failed: [join $bad {; }]"
                } else {
                    ox_expect {[llength $bad] == 1 && [string match "$bt_jc ramp $bt_jT ns *" [lindex $bad 0]]} "$k $m x: not caught alone: [join $bad {; }]"
                    lappend det [lindex $bad 0]
                }
            }
        }
        join [lrange $det 0 2] {; }
    }
    ox_test "bennett bench gate: one operation more judged, and a verdict FAIL where the bench finds every output right, fail" {
        set bad1 [bb_compare [bb_plan [bb_md_judge_set $bt_md $bt_jc $bt_jT ops [expr {[dict get $bt_F judge $bt_jc $bt_jT ops] + 1}]] copy] $bt_F [dict get $bb_R kit_counts]]
        ox_expect {[llength $bad1] == 1 && [string match "*operations judged*" [lindex $bad1 0]]} "operations: not caught alone: [join $bad1 {; }]"
        set bad2 [bb_compare [bb_plan [bb_md_judge_set $bt_md $bt_jc $bt_jT result "FAIL: 1 outputs"] copy] $bt_F [dict get $bb_R kit_counts]]
        ox_expect {[llength $bad2] == 1 && [string match "*result*" [lindex $bad2 0]]} "verdict: not caught alone: [join $bad2 {; }]"
        string cat "[lindex $bad1 0]; [lindex $bad2 0]"
    }
    # the bench's own judgement: its worst sample moved 1 mV past and inside its limit; a model with s1 inverted
    ox_test "bennett bench gate: its worst sample 1 mV past its limit fails, 1 mV inside passes" {
        lassign [dict get $bt_F judge $bt_jc $bt_jT worst] vec out
        set mg [dict get $bt_F judge $bt_jc $bt_jT margin]
        set det {}
        foreach {shift must} [list [expr {-($mg + 1.0)}] fail [expr {-($mg - 1.0)}] pass] {
            set F [bb_figures [bb_shift_sample $bb_R $bt_jc $bt_jT $vec $out [expr {$shift * 1e-3}]]]
            set f [dict get $F judge $bt_jc $bt_jT fails]
            if {$must eq "fail"} {
                ox_expect {[llength $f] == 1 && [string match "vector $vec $out = *" [lindex $f 0]]} "1 mV past: not caught alone: [join $f {; }]"
                lappend det [lindex $f 0]
            } else {
                ox_expect {![llength $f]} "1 mV inside: failed: [join $f {; }]"
            }
        }
        string cat "[lindex $det 0] fails; 1 mV inside passes"
    }
    ox_test "bennett bench gate: a kit twin's output 1 at 89.9 % of VDD fails alone, at 90.1 % passes" {
        set vdd [dict get [ox_corner tt] vdd]
        set i 0
        while {[dict get [lindex [dict get $bb_R expect] $i] co] != 1} { incr i }
        set det {}
        foreach {frac must} {0.899 fail 0.901 pass} {
            set R $bb_R
            set v [dict get $R kit $bt_T v]
            lset v $i [dict replace [lindex $v $i] co [expr {$frac * $vdd}]]
            dict set R kit $bt_T v $v
            set f [dict get [bb_figures $R] energy $bt_T kit_fails]
            if {$must eq "fail"} {
                ox_expect {[llength $f] == 1 && [string match "kit vector $i co = *" [lindex $f 0]]} "89.9 %: not caught alone: [join $f {; }]"
                lappend det [lindex $f 0]
            } else {
                ox_expect {![llength $f]} "90.1 %: failed: [join $f {; }]"
            }
        }
        string cat "[lindex $det 0] fails; 90.1 % passes"
    }
    ox_test "bennett bench gate: the outputs against the behavioural model with s1 inverted fail at every operation" {
        set R $bb_R
        dict set R expect [lmap e [dict get $bb_R expect] {dict set e s1 [expr {![dict get $e s1]}]}]
        set n 0; set all 0
        dict for {c byT} [dict get [bb_figures $R] judge] { dict for {T j} $byT { incr n [llength [dict get $j fails]]; incr all [dict get $j ops] } }
        ox_expect {$n == $all} "$n of $all operations failed"
        string cat "$n of $all operations fail"
    }
    ox_test "bennett bench gate: a report without its energy table, with a word for a figure, or without the statement of its decks is refused naming it" {
        set md [ox_read $bt_md_file]
        set det {}
        foreach {what copy} [list "no energy table" [regsub {\| ramp ns \| operation ns \| Bennett fJ/op[^\n]*\n} $md ""] \
                                  "a word for a figure" [bb_md_energy_set $md $bt_T ben many] \
                                  "no statement of its decks" [regsub {back to back\s+a deck} $md "in each deck"]] {
            ox_expect {[catch {bb_plan $copy reports/block.md} e]} "$what: read without an error"
            ox_expect {[string match "reports/block.md: *" $e]} "$what: the error names no file: $e"
            lappend det $e
        }
        join $det {; }
    }
    ox_test "bennett bench gate: a missing GDS is refused naming it" {
        set f [file join $bt_dir no_such.gds]
        ox_expect {[catch {bb_extract $f [dict get [bb_design [ox_blk_rtl]] top] [file join $bt_dir gate_extract]} e]} "extracted without an error"
        ox_expect {[string match "$f: *" $e]} "the error names no file: $e"
        string cat $e
    }
}

# ---- the project's own flow at the check ramp ----
if {$bt_ok} {
    set bn_R ""
    ox_test "bennett: the project's flow (block/bennett.tcl) on the merged GDS at tt, [ox_bn_ns [ox_bn_check_ramp]] ns" {
        set bn_R [ox_bn_run [dict create mapped [ox_blk_mapped $bt_dir] \
            levels [ox_blk_read_levels [ox_blk_levels_file $bt_dir]] gds $bt_gds \
            die [dict get $bt_pnr die] out [file join $bt_dir run] runs [dict create tt [list [ox_bn_check_ramp]]]]]
        set b [dict get $bn_R blk]
        ox_expect {[dict get $b kind] eq "extracted"} "simulated a [dict get $b kind] netlist"
        format "%s: %d ports, %d levels, %d decks, %.0f s (%d at a time)" [ox_bn_rel [dict get $b file]] \
            [llength [dict get $b pins]] [dict get $b nlev] [llength [dict get $bn_R deck_secs]] [dict get $bn_R wall] [dict get $bn_R jobs]
    }
}
if {$bt_ok && $bn_R ne ""} {
    set bt_blk [dict get $bn_R blk]
    ox_test "bennett: the project's flow: every vector's outputs match the RTL at the spec's swing, and the kit twin's" {
        set fails {}; set det {}
        dict for {T byf} [dict get $bn_R judge tt] {
            set j [dict get $byf 1]
            lappend fails {*}[dict get $j fails]
            lappend det [format "%s ns: %d operations, worst %.1f mV" [ox_bn_ns $T] [dict get $j nops] [expr {[lindex [dict get $j worst] 0] * 1e3}]]
        }
        dict for {T byf} [dict get $bn_R kit] { lappend fails {*}[dict get $byf 1 fails] }
        ox_expect {[string match "all * match the RTL" [dict get $bn_R kit_verilog]]} "kit in iverilog: [dict get $bn_R kit_verilog]"
        if {[llength $fails]} { ox_fail "[llength $fails] outputs off: [join [lrange $fails 0 4] {; }]" }
        string cat [join $det {; }] "; the kit twin in iverilog and ngspice"
    }
    ox_test "bennett: the project's flow gives the report's energies at [ox_bn_ns [ox_bn_check_ramp]] ns within [expr {$bt_tol * 100}] %" {
        set md [ox_read $bt_md_file]
        if {[catch {ox_bn_md_energies $md} e]} { ox_fail "$bt_md_file: $e" }
        set bad [ox_bn_energy_compare $bn_R $md $bt_tol]
        if {[llength $bad]} { ox_fail "[join $bad {; }] ($bt_md_file)" }
        set T [ox_bn_check_ramp]
        lassign [dict get [ox_bn_md_energies $md] [ox_bn_ns $T]] rb rk
        format "Bennett %.4g fJ (report %s), kit %.4g fJ (report %s)" [expr {[lindex [ox_bn_mean_energy $bn_R tt $T] 0] * 1e15}] $rb \
            [expr {[lindex [ox_bn_kit_energy $bn_R $T] 0] * 1e15}] $rk
    }

    # ---- gate cases of the project's judgement and consistency check ----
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
    # report energies moved 1.1 x and 0.9 x the tolerance (on the project flow's value) off
    set bn_T [lindex [dict keys [dict get $bn_R energy tt]] 0]
    foreach {col name} {3 Bennett 6 kit} {
        foreach {k must} {1.1 fail 0.9 pass -1.1 fail -0.9 pass} {
            ox_test "bennett gate energy: the report's $name energy at [ox_bn_ns $bn_T] ns off by $k x the tolerance must $must" {
                set x [expr {[lindex [expr {$name eq "Bennett" ? [ox_bn_mean_energy $bn_R tt $bn_T] : [ox_bn_kit_energy $bn_R $bn_T]}] 0] * 1e15}]
                set y [expr {$x * (1 + $k * $bt_tol)}]
                # a report of the project flow's run, with the one value moved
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
