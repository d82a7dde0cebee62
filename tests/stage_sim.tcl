# Stage sim: extracted R+C netlists (build/cells/<cell>.rc.spice) of every cell with inputs, at tt and ss:
# (a) full rails (PC = VDD, NC = 0): Y of every input vector against the Verilog model (views/oxrail.v,
#     or build/views/oxrail.v when regenerated) run in iverilog; (b) Bennett clocking (10 ns ramps from
#     VDD/2 out to the rails, 10 ns hold): Y within 5 % of the model's rail; the residual Y after the
#     clocks are back at VDD/2 is reported in the PASS detail (measured, not judged).
# Controls: the same check must fail on a wrong model, on a slowed pull-up and on a netlist without the cell.
# (c) the Bennett energy sweep of reports/characterisation.md falls at every step up to falls_through_ns.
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
