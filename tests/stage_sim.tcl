# Stage sim: extracted R+C netlists (build/cells/<cell>.rc.spice) of every cell with inputs, at tt and ss,
# over each cell's valid input vectors (function.txt: a complement pair is never equal):
# (a) full rails (every PCk = VDD, NCk = 0): Y of every input vector against the Verilog model (views/oxrail.v,
#     or build/views/oxrail.v when regenerated) run in iverilog; (b) Bennett clocking (10 ns ramps from
#     VDD/2 out to the rails, level after level, 10 ns hold, back in reverse order; a level-0 cell's data
#     inputs ramp from VDD/2 with the clocks, its selects held): Y within 5 % of the model's rail; the
#     residual Y after the clocks are back at VDD/2 is reported in the PASS detail (measured, not judged).
# Controls: the same check must fail on a wrong model, on a slowed pull-up and on a netlist without the cell.
# The decks of a two-level cell and of a level-0 cell are read back: clocks in level order and back in
# reverse; data inputs on Bennett sources, selects held. ox_cell_phases and ox_cell_inputs on each kind of
# pin list, and their refusals.
# (c) the Bennett energy sweep of reports/characterisation.md falls at every step up to falls_through_ns.
# (d) a deck run without its whole .spiceinit fails (ox_spice_check_log).
# (e) each corner's models and temperature decide a verdict of the check (../shared/cases/c-9-slow-corner-models).
source [file join $ox_root scripts sim.tcl]

set sim_dir [ox_scratch sim]
set sim_v [ox_default_verilog]
set sim_cells {}
dict for {cell src} [ox_cells] {
    set rc [file join $ox_root build cells $cell.rc.spice]
    if {[catch {ox_subckt_pins $rc $cell} pins]} {
        ox_test "sim $cell" [list ox_fail $pins]
        continue
    }
    if {![llength [ox_cell_inputs $pins]]} continue
    lappend sim_cells $cell
    foreach corner $ox_corner_order {
        ox_test "sim $cell $corner" {
            lassign [ox_sim_check $cell $rc $corner [file join $sim_dir $cell] $sim_v] ok msg
            if {!$ok} { ox_fail $msg }
            set msg
        }
    }
}

# Controls on the first cell with inputs (tt).
if {[llength $sim_cells]} {
    set cell [lindex $sim_cells 0]
    set rc [file join $ox_root build cells $cell.rc.spice]
    ox_test "sim control: wrong model fails ($cell)" {
        set d [file join $sim_dir control_model]
        file mkdir $d
        set v [ox_read $sim_v]
        # the cell's assign with its output inverted
        set n [regsub "(module $cell\\M.*?assign Y = )(\[^;\]*);" $v {\1~(\2);} v]
        ox_expect {$n == 1} "$sim_v: no 'assign Y = ...' in module $cell to invert"
        ox_write [file join $d wrong.v] $v
        lassign [ox_sim_check $cell $rc tt $d [file join $d wrong.v]] ok msg
        ox_expect {!$ok} "inverted model passed: $msg"
        string range $msg 0 120
    }
    ox_test "sim control: slowed pull-up fails Bennett only ($cell)" {
        set d [file join $sim_dir control_slow]
        file mkdir $d
        # every resistor touching PC becomes 10 Mohm: DC levels still right, 10 ns ramps too fast
        set n [regsub -all -line {^(R\S*\s+(?:PC\S*\s+\S+|\S+\s+PC\S*))\s+\S+\s*$} [ox_read $rc] {\1 1e7} t]
        ox_expect {$n >= 1} "$rc: no resistor on PC to slow"
        ox_write [file join $d slow.spice] $t
        lassign [ox_sim_check $cell [file join $d slow.spice] tt $d $sim_v] ok msg
        ox_expect {!$ok} "pull-up behind 10 Mohm passed: $msg"
        ox_expect {[string match "*Bennett*" $msg] && ![string match "*full rails:*" $msg]} \
            "expected a Bennett-only failure, got: $msg"
        string range $msg 0 120
    }
    ox_test "sim control: netlist without the cell is refused ($cell)" {
        set d [file join $sim_dir control_missing]
        file mkdir $d
        ox_write [file join $d empty.spice] "* no cell here\n.subckt other A Y\n.ends\n"
        set rc2 [catch {ox_sim_check $cell [file join $d empty.spice] tt $d $sim_v} msg]
        ox_expect {$rc2 == 1 && [string match "*empty.spice*$cell*" $msg]} "expected an error naming the file, got: $msg"
        set msg
    }
}

# (e) The corner decides: the function check at a corner simulates that corner's models and temperature
# (ox_spice_header), and each is shown to decide a verdict, with a corner made for the test beside it
# (sim_at_corner) that differs from ss in that one setting. ../shared/cases/c-9-slow-corner-models (the
# inverter's R+C netlist, its pull-up 5.5 um long) passes at tt and fails at ss, and the tt models at ss's
# 100 C and 1.6 V pass it: the models decide. The built inverter with its pull-up 5.36 um long (made here)
# passes at ss and fails with the ss models at 25 C: the temperature decides (measured: 1.525 V and
# 1.516 V against 1.52 V).
# The function check of netlist RC (cell oxrail__inv_1) at a corner NAME that is ss with SET (dict) put over it.
proc sim_at_corner {rc name set} {
    set ::ox_corners($name) [dict merge [ox_corner ss] $set [list name $name]]
    try {
        return [ox_sim_check oxrail__inv_1 $rc $name [file join $::sim_dir corner] $::sim_v]
    } finally {
        unset ::ox_corners($name)
    }
}
set sim_c9 [file normalize [file join $ox_root .. shared cases c-9-slow-corner-models oxrail__inv_1.weak_pullup.rc.spice]]
foreach {corner want} {tt pass ss fail} {
    ox_test "sim corner: ../shared/cases/c-9-slow-corner-models [expr {$want eq "pass" ? "passes" : "fails"}] the function check at $corner" {
        ox_expect {[file readable $sim_c9]} "$sim_c9: no such case file"
        lassign [ox_sim_check oxrail__inv_1 $sim_c9 $corner [file join $sim_dir corner] $sim_v] ok msg
        if {$want eq "pass"} {
            ox_expect {$ok} "fails: $msg"
        } else {
            ox_expect {!$ok && [string match "ss A=0 Bennett: Y=* V at end of hold, model Y=1 (limit >= 1.520 V)*" $msg]} "passes, or not on A=0's swing: $msg"
        }
        string range $msg 0 160
    }
}
ox_test "sim corner: the models decide c-9's verdict at ss: with the tt models at 100 C and 1.6 V it passes" {
    ox_expect {[file readable $sim_c9]} "$sim_c9: no such case file"
    lassign [sim_at_corner $sim_c9 ss_tt_models {models tt}] ok msg
    ox_expect {$ok} "fails with the tt models too, so the models do not decide it: $msg"
    string range $msg 0 160
}
set sim_l536 [file join $sim_dir corner oxrail__inv_1.pullup_l5.36.rc.spice]
file mkdir [file dirname $sim_l536]
set sim_l536_n [regsub {(\n[Xx]\S* [^\n]*sky130_fd_pr__pfet_01v8_hvt [^\n]* l=)0\.15(\s|$)} [ox_read [file join $ox_root build cells oxrail__inv_1.rc.spice]] {\15.36\2} t]
ox_write $sim_l536 $t
ox_test "sim corner: the temperature decides: the inverter with its pull-up 5.36 um long passes at ss (100 C), fails with the ss models at 25 C" {
    ox_expect {$sim_l536_n == 1} "build/cells/oxrail__inv_1.rc.spice: no pull-up with l=0.15 to lengthen"
    lassign [ox_sim_check oxrail__inv_1 $sim_l536 ss [file join $sim_dir corner] $sim_v] ok msg
    ox_expect {$ok} "fails at ss: $msg"
    lassign [sim_at_corner $sim_l536 ss_25C {temp 25}] ok25 msg25
    ox_expect {!$ok25 && [string match "ss_25C A=0 Bennett:*" $msg25]} "passes at 25 C too, so the temperature does not decide it: $msg25"
    string cat [string range $msg 0 120] " | at 25 C: " [string range $msg25 0 120]
}

# One run a deck in a test run (ox_spice_reuse, OX_SPICE_CACHE): a deck whose netlist equals one run
# before, at another path and with other comments, reuses that log; a netlist one value apart, or a run
# without OX_SPICE_CACHE (a grading run alone), runs. Each run is a ledger line, with ngspice's counts.
ox_test "sim: a deck run before in the test run is reused (its netlist elsewhere, other comments); one value changed, or no cache, runs" {
    set d [file join $sim_dir reuse]
    set net "* a divider\n.subckt div a b\nR1 a b 1k\nR2 b 0 1k\n.ends\n"
    set deck "* reuse\n.include NET\nV1 a 0 1\nX1 a b div\n.control\nop\necho OXV vb \$&v(b)\n.endc\n.end\n"
    set cases [list 1 $net 2 "* the same divider, drawn elsewhere\n$net" 3 [string map {"R2 b 0 1k" "R2 b 0 2k"} $net] 4 $net]
    set got {}
    foreach {k n} $cases {
        file mkdir [file join $d $k]
        ox_write [file join $d $k div.spice] $n
        set cache [expr {$k < 4 ? [file join $d cache] : ""}]
        ox_with_env [dict create OX_SPICE_CACHE $cache OX_SPICE_LEDGER [file join $d ledger.txt]] {
            set log [ox_spice_run [file join $d $k] deck [string map [list NET [file join $d $k div.spice]] $deck]]
        }
        lappend got [dict get [ox_spice_values $log] vb]
    }
    set how [lmap l [ox_ledger_read [file join $d ledger.txt]] {lindex $l 3}]
    ox_expect {$how eq {ran reused ran ran}} "runs $how, want ran reused ran ran"
    ox_expect {[lindex $got 0] == 0.5 && [lindex $got 1] eq [lindex $got 0] && abs([lindex $got 2] - 2 / 3.0) < 1e-6 && [lindex $got 3] eq [lindex $got 0]} \
        "V(b) $got, want 0.5 0.5 0.667 0.5"
    format "runs %s, V(b) %s" [join $how {, }] [join $got {, }]
}

# PWL breakpoints {time value ...} of source NAME in deck text DECK.
proc sim_pwl {deck name} {
    if {![regexp -line "^$name \\S+ 0 PWL\\((\[^)\]*)\\)" $deck - pts]} { ox_fail "no PWL source $name in the deck" }
    return $pts
}
# Time at which the PWL points PTS first reach value V after leaving their first value.
proc sim_pwl_reach {pts v} {
    set v0 [lindex $pts 1]
    foreach {t x} $pts { if {$x != $v0 && abs($x - $v) < 1e-9} { return $t } }
    ox_fail "PWL {$pts} never reaches $v"
}
# The cells of each new kind in the library (from their netlists and function.txt).
set sim_twolevel {}; set sim_level0 {}
foreach c $sim_cells {
    set pins [ox_subckt_pins [file join $ox_root build cells $c.rc.spice] $c]
    set ph [ox_cell_phases $pins]
    set lg [ox_cell_logic $c [ox_cell_inputs $pins] $ph]
    if {[llength $ph] > 1} { lappend sim_twolevel $c }
    if {[dict get $lg depth] == 0} { lappend sim_level0 $c }
}
ox_test "sim: a two-level cell's clocks ramp out in level order, back in reverse (deck of [join $sim_twolevel { }])" {
    ox_expect {[llength $sim_twolevel]} "no cell with two power clock pairs in the library"
    set out {}
    foreach c $sim_twolevel {
        set deck [ox_read [file join $sim_dir $c sim_${c}_tt.sp]]
        set vdd [dict get [ox_corner tt] vdd]
        set p1 [sim_pwl $deck Vpcb]; set p2 [sim_pwl $deck Vpcb2]
        set n1 [sim_pwl $deck Vncb]; set n2 [sim_pwl $deck Vncb2]
        # out: level 1 at its rails no later than level 2 starts; back: level 2 at rest before level 1 leaves the rail
        set t1out [sim_pwl_reach $p1 $vdd]; set t2start [lindex $p2 2]
        ox_expect {$t1out <= $t2start + 1e-15} "$c: PC2 starts at $t2start s, before PC1 reaches VDD at $t1out s"
        ox_expect {[sim_pwl_reach $n1 0] <= [lindex $n2 2] + 1e-15} "$c: NC2 starts before NC1 reaches 0"
        # the back ramps: the point after the hold in each (4th point pair) and the rest (5th)
        set t2back [lindex $p2 8]; set t1leave [lindex $p1 6]
        ox_expect {$t2back <= $t1leave + 1e-15} "$c: PC1 leaves VDD at $t1leave s, before PC2 is back at VDD/2 ($t2back s)"
        lappend out [format "%s: PC1 at VDD at %g ns, PC2 leaves VDD/2 at %g ns; PC2 back at VDD/2 at %g ns, PC1 leaves VDD at %g ns" \
            $c [expr {$t1out * 1e9}] [expr {$t2start * 1e9}] [expr {$t2back * 1e9}] [expr {$t1leave * 1e9}]]
    }
    join $out "; "
}
ox_test "sim: a level-0 cell's data inputs ride Bennett sources from VDD/2, its selects are held (deck of [join $sim_level0 { }])" {
    ox_expect {[llength $sim_level0]} "no level-0 cell (depth 0) in the library"
    set out {}
    foreach c $sim_level0 {
        set deck [ox_read [file join $sim_dir $c sim_${c}_tt.sp]]
        set pins [ox_subckt_pins [file join $ox_root build cells $c.rc.spice] $c]
        set inputs [ox_cell_inputs $pins]
        set lg [ox_cell_logic $c $inputs [ox_cell_phases $pins]]
        set held [concat {*}[dict get $lg complements]]
        set half [expr {[dict get [ox_corner tt] vdd] / 2.0}]
        foreach src {Vdb1 Vdb0} { ox_expect {[lindex [sim_pwl $deck $src] 1] == $half} "$c: $src does not start at VDD/2" }
        set nb 0
        foreach line [regexp -all -inline -line "^Xb\\d+ .*$c\$" $deck] {
            foreach p $pins node [lrange $line 1 end-1] {
                if {$p ni $inputs} continue
                if {$p in $held} {
                    ox_expect {$node in {hi 0}} "$c: select $p on node $node in '$line', not held"
                } else {
                    ox_expect {$node in {db1 db0}} "$c: data input $p on node $node in '$line', not a Bennett source"
                }
            }
            incr nb
        }
        ox_expect {$nb == [llength [dict get $lg vectors]]} "$c: $nb Bennett copies, [llength [dict get $lg vectors]] valid vectors"
        lappend out "$c: $nb Bennett copies (the valid vectors), selects $held held"
    }
    join $out "; "
}

ox_test "sim: ox_cell_phases and ox_cell_inputs on one pair, two pairs; partial, skipped and mixed clocks refused" {
    foreach {pins wantph inw} {
        {A Y PC NC VDD VSS} {{PC NC}} {A}
        {A C Y PC1 NC1 PC2 NC2 VDD VSS} {{PC1 NC1} {PC2 NC2}} {A C}
        {A0 A1 S S_N Y PC NC VDD VSS} {{PC NC}} {A0 A1 S S_N}
        {PC NC VDD VSS} {{PC NC}} {}
    } {
        set got [ox_cell_phases $pins]
        ox_expect {$got eq $wantph} "ox_cell_phases {$pins}: {$got}, want {$wantph}"
        set gi [ox_cell_inputs $pins]
        ox_expect {$gi eq $inw} "ox_cell_inputs {$pins}: {$gi}, want {$inw}"
    }
    set out {}
    foreach {pins why} {
        {A Y PC VDD VSS} {has no pin NC}
        {A Y NC1 PC1 PC2 VDD VSS} {has no pin NC2}
        {A Y PC2 NC2 VDD VSS} {level is skipped}
        {A Y PC NC PC1 NC1 VDD VSS} {mixes PC/NC}
        {A Y VDD VSS} {no power clock pins}
    } {
        if {![catch {ox_cell_phases $pins} e]} { ox_fail "ox_cell_phases {$pins} passed: $e" }
        ox_expect {[string match "*$why*" $e]} "ox_cell_phases {$pins}: '$e', want '$why'"
        lappend out "{$pins}: $e"
    }
    set f [file join $sim_dir partial.spice]
    ox_write $f ".subckt twolevel A Y PC1 NC1 PC2 VDD VSS\n.ends\n"
    if {![catch {ox_subckt_pins $f twolevel} e]} { ox_fail "ox_subckt_pins passed a cell without NC2" }
    ox_expect {[string match "$f: subcircuit twolevel has no pin NC2*" $e]} "want an error naming $f and NC2, got: $e"
    lappend out $e
    join $out "; "
}

# Bennett energy sweep (reports/characterisation.md, made by char/report.tcl; its figures are
# re-simulated by the bench stage): for every cell and vector the dissipated energy falls at
# every step up to the spec's falls_through_ns (tech/signoff.tcl).
proc ox_report_sweeps {md} {
    set t [ox_read $md]
    if {![regexp -line {^\| cell \| vector \| quantity \| (.*) \|$} $t - head]} {
        error "$md: no Bennett sweep table (| cell | vector | quantity | ...)"
    }
    set ramps {}
    foreach h [split $head |] {
        if {![regexp {^\s*([0-9.eE+-]+) ns\s*$} $h - r]} { error "$md: sweep column '$h' is not a ramp in ns" }
        lappend ramps $r
    }
    set sw [dict create]
    foreach {- cell vec vals} [regexp -all -inline -line {^\| (\S+) \| (\S+) \| dissipated fJ \| (.*) \|$} $t] {
        set e [lmap v [split $vals |] {string trim $v}]
        if {[llength $e] != [llength $ramps]} { error "$md: $cell $vec: [llength $e] energies for [llength $ramps] ramps" }
        dict set sw "$cell $vec" $e
    }
    if {![dict size $sw]} { error "$md: no 'dissipated fJ' rows" }
    return [list $ramps $sw]
}
ox_test "sim: Bennett energy falls at every step up to $ox_bennett(falls_through_ns) ns (reports/characterisation.md)" {
    lassign [ox_report_sweeps [file join $ox_root reports characterisation.md]] ramps sw
    set bad {}
    dict for {k e} $sw {
        foreach b [ox_energy_falls $ramps $e $ox_bennett(falls_through_ns)] { lappend bad "$k: $b" }
    }
    foreach c $sim_cells {
        ox_expect {[llength [dict keys $sw "$c *"]] > 0} "no sweep of $c in reports/characterisation.md"
    }
    if {[llength $bad]} { ox_fail [join $bad "; "] }
    format "%d sweeps over %s ns" [dict size $sw] [join $ramps ,]
}
ox_test "sim: energy-falls gate: one step rising 1 % fails, falling 1 % passes, past falls_through ignored" {
    set r {1 3 10 30 100 300 1000}
    set th $ox_bennett(falls_through_ns)
    set down {100 50 25 12 6 3 1}
    foreach k {1 5} {
        set up $down; lset up $k [expr {[lindex $down $k-1] * 1.01}]
        set ok $down; lset ok $k [expr {[lindex $down $k-1] * 0.99}]
        ox_expect {[llength [ox_energy_falls $r $up $th]] == 1} "a 1 % rise at step $k passed: [ox_energy_falls $r $up $th]"
        ox_expect {[llength [ox_energy_falls $r $ok $th]] == 0} "a 1 % fall at step $k failed: [ox_energy_falls $r $ok $th]"
    }
    set flat $down; lset flat 3 [lindex $down 2]
    ox_expect {[llength [ox_energy_falls $r $flat $th]] == 1} "an equal step passed"
    set late $down; lset late 6 [expr {[lindex $down 5] * 1.5}]
    ox_expect {[llength [ox_energy_falls $r $late $th]] == 0} "a rise past $th ns failed"
    return "rise 1 % at 3 ns and 300 ns fails, fall 1 % passes, equal fails, a rise 300 -> 1000 ns is past the gate"
}

# (d) every deck runs with its .spiceinit (the kit's spinit: HSPICE compatibility for the sky130 models;
# one thread): a log without the line ox_spice_init prints fails. Past: the deck run with an empty
# .spiceinit, and with one cut just before that last line; inside: the whole file, written by
# ox_spice_prepare over an older one in place (ox_write_whole).
ox_test "sim: a deck run without its whole .spiceinit fails; with it passes" {
    set d [file join $sim_dir spiceinit]
    set deck "* spiceinit\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    set init [ox_spice_init]
    set cut [string range $init 0 [expr {[string last "echo " $init] - 1}]]
    set res {}
    foreach {what text must} [list "empty" "" fail "cut before its last line" $cut fail "whole" "" pass] {
        set cmd [ox_spice_prepare $d deck $deck]
        if {$what ne "whole"} { ox_write [file join $d .spiceinit] $text }
        set rc [catch {exec {*}$cmd}]
        set bad [catch {ox_spice_check_log $d deck $rc} e]
        ox_expect {$bad == ($must eq "fail")} "the .spiceinit $what: [expr {$bad ? "failed: $e" : "passed"}]"
        if {$bad} { ox_expect {[string match "*without its .spiceinit*" $e]} "the .spiceinit $what: $e" }
        lappend res "$what: [expr {$bad ? "fails" : "passes"}]"
    }
    join $res "; "
}
