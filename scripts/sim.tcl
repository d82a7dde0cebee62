# oxrail: shared tclsh procs for ngspice simulation of extracted cells.
# Sourced by tests/stage_*.tcl, char/*.tcl and by every lab's check.tcl:
#   source [file join $root scripts sim.tcl]
#
#   ox_corner CORNER                 -> dict name models temp vdd rc (tech/signoff.tcl)
#   ox_subckt_pins FILE CELL ?NEED?  -> the .subckt pin list (error naming FILE when it or a NEEDed pin
#                                       is absent; NEED defaults to PC NC VDD VSS)
#   ox_cell_inputs PINS              -> input pins (all but Y PC NC VDD VSS), sorted
#   ox_spice_run DIR NAME TEXT       -> run one deck DIR/NAME.sp in ngspice (1 thread), returns log text
#   ox_spice_parallel N JOBS         -> run decks {dir name text} N at a time, returns logs in order
#   ox_spice_values LOG              -> dict of "OXV name value" lines and .meas results
#   ox_verilog_eval VFILE CELL INPUTS DIR -> output Y (0/1/x/z) of every input vector (vector i:
#                                       first input is the most significant bit)
#   ox_sim_check CELL RC CORNER DIR ?VFILE? -> {1 detail} or {0 reason}: full-rail truth table and
#                                       Bennett-clocked swing of the extracted netlist RC
#   ox_sim_judge VDD Y_EXPECTED V_FULL V_BENNETT -> failure texts of one vector's levels (empty: pass);
#                                       the judgement inside ox_sim_check
if {![info exists ::ox_root]} {
    source [file join [file dirname [info script]] oxrail.tcl]
}

# Simulation corners (tech/signoff.tcl): dict name models temp vdd rc.
proc ox_corner {corner} {
    if {![info exists ::ox_corners($corner)]} {
        error "unknown corner '$corner' ([join $::ox_corner_order { or }])"
    }
    return $::ox_corners($corner)
}

# Deck header lines for a corner (fast combined model library).
proc ox_spice_header {corner args} {
    set c [ox_corner $corner]
    set lib [file join [ox_kit] libs.tech combined sky130.lib.spice]
    set t "* oxrail $corner [dict get $c name]\n"
    append t ".lib $lib [dict get $c models]\n"
    append t ".temp [dict get $c temp]\n"
    append t ".options nomod [join $args { }]\n"
    return $t
}

# Pins of subcircuit CELL in netlist FILE, in order (continuation lines joined).
proc ox_subckt_pins {file cell {need {PC NC VDD VSS}}} {
    if {![file readable $file]} { error "$file: no such netlist (cell $cell)" }
    set text [string map {"\r" ""} [ox_read $file]]
    set text [regsub -all {\n\+} $text " "]
    set pins ""; set found 0; set ends 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {!$found && [regexp -nocase "^\\.subckt\\s+(\\S+)(.*)\$" $l - name rest]} {
            if {$name eq $cell} {
                set found 1
                foreach w $rest { if {[string first = $w] < 0} { lappend pins $w } }
            }
        } elseif {$found && [regexp -nocase {^\.ends} $l]} {
            set ends 1; break
        }
    }
    if {!$found} { error "$file: no subcircuit $cell (.subckt $cell ... missing)" }
    if {!$ends} { error "$file: subcircuit $cell has no .ends (malformed netlist)" }
    foreach p $need {
        if {$p ni $pins} { error "$file: subcircuit $cell has no pin $p (pins: $pins)" }
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "$file: subcircuit $cell repeats a pin (pins: $pins)"
    }
    return $pins
}

# Transistors of subcircuit CELL in FILE: list of {name model} (X lines naming a sky130_fd_pr device).
proc ox_subckt_devices {file cell} {
    ox_subckt_pins $file $cell {}
    set text [regsub -all {\n\+} [string map {"\r" ""} [ox_read $file]] " "]
    set in 0; set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $line]} break
        if {$in && [regexp -nocase {^(x\S+)\s} $line - name]} {
            foreach tok [lrange $line 1 end] {
                if {[string match sky130_fd_pr__* $tok]} { lappend devs [list $name $tok]; break }
            }
        }
    }
    return $devs
}

proc ox_cell_inputs {pins} {
    set in {}
    foreach p $pins { if {$p ni {Y PC NC VDD VSS}} { lappend in $p } }
    return [lsort $in]
}

# Bits of vector I over N inputs, most significant first.
proc ox_vector_bits {i n} {
    set b {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend b [expr {($i >> $k) & 1}] }
    return $b
}
proc ox_vector_name {inputs bits} {
    set s {}
    foreach p $inputs b $bits { lappend s $p=$b }
    return [join $s ,]
}

# Subcircuit call: instance X, cell, pin order, dict pin -> node.
proc ox_spice_inst {x cell pins map} {
    set n {}
    foreach p $pins {
        if {![dict exists $map $p]} { error "ox_spice_inst: pin $p of $cell has no node" }
        lappend n [dict get $map $p]
    }
    return "$x [join $n { }] $cell\n"
}

# Write .spiceinit (kit spinit + one thread) and the deck; run ngspice; return the log text.
proc ox_spice_prepare {dir name text} {
    file mkdir $dir
    set init [ox_read [file join [ox_kit] libs.tech combined spinit]]
    ox_write [file join $dir .spiceinit] "$init\nset num_threads=1\n"
    ox_write [file join $dir $name.sp] $text
    return [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b "$2.sp" > "$2.log" 2>&1 < /dev/null} sh $dir $name]
}
proc ox_spice_check_log {dir name rc} {
    set log [file join $dir $name.log]
    set t [expr {[file exists $log] ? [ox_read $log] : ""}]
    if {$rc || [regexp -line {^(Error|ERROR|.*[Ee]rror:|.*simulation\(s\) aborted|.*Timestep too small)} $t]} {
        regexp -line {^.*(?:[Ee]rror|aborted|Timestep too small).*$} $t first
        set first [expr {[info exists first] ? $first : "exit status $rc"}]
        error "ngspice failed on [file join $dir $name.sp] ($first; see $log)"
    }
    return $t
}
proc ox_spice_run {dir name text} {
    set cmd [ox_spice_prepare $dir $name $text]
    set rc [catch {exec {*}$cmd} err]
    return [ox_spice_check_log $dir $name $rc]
}

# Run JOBS (list of {dir name text}) at most N at a time; return the logs in job order.
proc ox_spice_parallel {n jobs} {
    if {$n < 1} { set n 1 }
    set ::ox_pdone [dict create]
    set running 0; set next 0; set total [llength $jobs]
    set chans [dict create]
    while {[dict size $::ox_pdone] < $total} {
        while {$running < $n && $next < $total} {
            lassign [lindex $jobs $next] dir name text
            set cmd [ox_spice_prepare $dir $name $text]
            set ch [open |[concat $cmd [list 2>@1]] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ox_spice_pdone $ch $next]
            incr running; incr next
        }
        vwait ::ox_pevent
        incr running -1
    }
    set logs {}
    set errs {}
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $jobs $i] dir name
        if {[catch {lappend logs [ox_spice_check_log $dir $name [dict get $::ox_pdone $i]]} e]} {
            lappend errs $e; lappend logs ""
        }
    }
    if {[llength $errs]} { error [join $errs "\n"] }
    return $logs
}
proc ox_spice_pdone {ch i} {
    read $ch
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    dict set ::ox_pdone $i $rc
    set ::ox_pevent $i
}

# Values printed by a deck: lines "OXV name value" (echo) and ".meas" results "name = value".
proc ox_spice_values {log} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^OXV\s+(\S+)\s+(\S+)} $log] { dict set d $k $v }
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $log] {
        dict set d [string tolower $k] $v
    }
    return $d
}
proc ox_need {vals key where} {
    if {![dict exists $vals $key]} { error "$where: measurement $key missing (failed in ngspice?)" }
    return [dict get $vals $key]
}

# Verilog model: output Y of CELL for every input vector, by iverilog on VFILE.
proc ox_verilog_eval {vfile cell inputs dir} {
    if {![file readable $vfile]} { error "$vfile: no such Verilog model" }
    if {![regexp -line "^\\s*module\\s+$cell\\M" [ox_read $vfile]]} {
        error "$vfile: no module $cell"
    }
    file mkdir $dir
    set n [llength $inputs]
    set conn {}
    set k [expr {$n - 1}]
    foreach p $inputs { lappend conn ".$p\(v\[$k\])"; incr k -1 }
    lappend conn ".Y(y)"
    set w [expr {$n > 0 ? $n : 1}]
    set tb "`timescale 1ns/1ps\nmodule ox_tb;\n  reg \[[expr {$w - 1}]:0\] v;\n  wire y;\n  integer i;\n"
    append tb "  $cell dut ([join $conn {, }]);\n"
    append tb "  initial begin\n    for (i = 0; i < [expr {1 << $n}]; i = i + 1) begin\n"
    append tb "      v = i; #10; \$display(\"OXVEC %0d %b\", i, y);\n    end\n    \$finish;\n  end\nendmodule\n"
    ox_write [file join $dir ox_tb_$cell.v] $tb
    set log [file join $dir ox_tb_$cell.log]
    if {[catch {exec iverilog -o [file join $dir ox_tb_$cell.vvp] [file join $dir ox_tb_$cell.v] $vfile >& $log} e]} {
        error "$vfile: iverilog failed on module $cell (see $log)"
    }
    if {[catch {exec vvp -n [file join $dir ox_tb_$cell.vvp] 2>@1} out]} {
        error "$vfile: vvp failed on module $cell: $out"
    }
    set res {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        if {![regexp -line "^OXVEC $i (\\S+)" $out - y]} { error "$vfile: model $cell printed no output for vector $i" }
        lappend res $y
    }
    return $res
}

# Default Verilog model: the regenerated one when present, else the committed one.
proc ox_default_verilog {} {
    set b [file join $::ox_root build views oxrail.v]
    return [expr {[file exists $b] ? $b : [file join $::ox_root views oxrail.v]}]
}

# Bench constants (stated in reports): load on Y, Bennett ramp and hold times.
set ::ox_sim(load)  5e-15
set ::ox_sim(ramp)  10e-9
set ::ox_sim(hold)  10e-9
set ::ox_sim(full_hi) 0.90   ;# full rails: Y=1 above 90 % of VDD, Y=0 below 10 %
set ::ox_sim(benn_hi) $::ox_bennett(swing_min_fraction)   ;# Bennett: Y=1 at least 95 % of VDD, Y=0 at most 5 %

# The judgement of one input vector: VDD the corner voltage, Y_EXPECTED the model's output (0/1),
# V_FULL Y at full rails and V_BENNETT Y at the end of the Bennett hold (V). Full rails: Y=1 above
# full_hi of VDD, Y=0 below 1 - full_hi (strict). Bennett: Y=1 at least benn_hi of VDD, Y=0 at
# most 1 - benn_hi (inclusive). Returns the failure texts (empty when both hold).
proc ox_sim_judge {vdd y vf vb} {
    global ox_sim
    if {$y} {
        set okf [expr {$vf > $ox_sim(full_hi) * $vdd}]
        set okb [expr {$vb >= $ox_sim(benn_hi) * $vdd}]
    } else {
        set okf [expr {$vf < (1 - $ox_sim(full_hi)) * $vdd}]
        set okb [expr {$vb <= (1 - $ox_sim(benn_hi)) * $vdd}]
    }
    set fails {}
    if {!$okf} {
        lappend fails [format "full rails: Y=%.3f V, model Y=%s (limit %s %.3f V)" $vf $y \
            [expr {$y ? ">" : "<"}] [expr {$y ? $ox_sim(full_hi) * $vdd : (1 - $ox_sim(full_hi)) * $vdd}]]
    }
    if {!$okb} {
        lappend fails [format "Bennett: Y=%.3f V at end of hold, model Y=%s (limit %s %.3f V)" $vb $y \
            [expr {$y ? ">=" : "<="}] [expr {$y ? $ox_sim(benn_hi) * $vdd : (1 - $ox_sim(benn_hi)) * $vdd}]]
    }
    return $fails
}

# Check the extracted netlist RC of CELL at CORNER in folder DIR.
# (a) full rails: PC = VDD, NC = 0, every input vector, Y against the Verilog model.
# (b) Bennett clocking: inputs at full levels; PC/NC ramp from VDD/2 out to the rails (ramp),
#     hold, ramp back to VDD/2, rest (hold). Y at the end of the hold must be within 5 % of the rail
#     the model gives; the residual Y at the end of the rest is measured and reported (not judged).
# Returns {1 detail} on pass or {0 reason} on failure; errors on a malformed netlist/model.
proc ox_sim_check {cell rc corner dir {vfile ""}} {
    global ox_sim
    if {$vfile eq ""} { set vfile [ox_default_verilog] }
    set rc [file normalize $rc]
    set pins [ox_subckt_pins $rc $cell {Y PC NC VDD VSS}]
    set inputs [ox_cell_inputs $pins]
    if {![llength $inputs]} { error "$rc: cell $cell has no inputs: nothing to simulate" }
    set c [ox_corner $corner]
    set vdd [dict get $c vdd]
    set half [expr {$vdd / 2.0}]
    set n [llength $inputs]
    set nv [expr {1 << $n}]
    set expect [ox_verilog_eval $vfile $cell $inputs $dir]
    set i -1
    foreach e $expect {
        incr i
        if {$e ni {0 1}} {
            error "$vfile: model $cell gives Y=$e for [ox_vector_name $inputs [ox_vector_bits $i $n]]"
        }
    }
    set tr $ox_sim(ramp); set th $ox_sim(hold)
    set t0 1e-9
    set t1 [expr {$t0 + $tr}]            ;# clocks at the rails
    set t2 [expr {$t1 + $th}]            ;# end of hold: Y judged here
    set t3 [expr {$t2 + $tr}]            ;# clocks back at VDD/2
    set t4 [expr {$t3 + $th}]            ;# end of rest: residual measured here
    set deck [ox_spice_header $corner]
    append deck ".include $rc\n"
    append deck "Vvdd vdd 0 $vdd\nVhi hi 0 $vdd\n"
    append deck "Vpcb pcb 0 PWL(0 $half $t0 $half $t1 $vdd $t2 $vdd $t3 $half $t4 $half)\n"
    append deck "Vncb ncb 0 PWL(0 $half $t0 $half $t1 0 $t2 0 $t3 $half $t4 $half)\n"
    for {set i 0} {$i < $nv} {incr i} {
        set bits [ox_vector_bits $i $n]
        foreach mode {f b} {
            set m [dict create Y y${mode}$i VDD vdd VSS 0]
            if {$mode eq "f"} { dict set m PC vdd; dict set m NC 0 } else { dict set m PC pcb; dict set m NC ncb }
            foreach p $inputs b $bits { dict set m $p [expr {$b ? "hi" : "0"}] }
            append deck [ox_spice_inst X${mode}$i $cell $pins $m]
            append deck "C${mode}$i y${mode}$i 0 $ox_sim(load)\n"
        }
        append deck ".meas tran full$i FIND v(yf$i) AT=$t2\n"
        append deck ".meas tran benn$i FIND v(yb$i) AT=$t2\n"
        append deck ".meas tran rest$i FIND v(yb$i) AT=$t4\n"
    }
    append deck ".tran 10p $t4 0 50p\n.end\n"
    if {[catch {ox_spice_run $dir sim_${cell}_$corner $deck} log]} {
        error "$rc: simulation of $cell failed (malformed netlist?): $log"
    }
    set vals [ox_spice_values $log]
    set where "[file join $dir sim_${cell}_$corner.sp]"
    set res {}
    set fails {}
    for {set i 0} {$i < $nv} {incr i} {
        set vn [ox_vector_name $inputs [ox_vector_bits $i $n]]
        set y [lindex $expect $i]
        set vf [ox_need $vals full$i $where]
        set vb [ox_need $vals benn$i $where]
        set vr [ox_need $vals rest$i $where]
        foreach f [ox_sim_judge $vdd $y $vf $vb] { lappend fails "$corner $vn $f" }
        lappend res [format "%s:Y=%s full %.3f swing %.3f residual %.3f" $vn $y $vf $vb $vr]
    }
    set head [format "%s %g V %g C, %g fF load, ramps %g ns hold %g ns; V(Y) per vector (residual = Y after clocks back at %.2f V for %g ns)" \
        $corner $vdd [dict get $c temp] [expr {$ox_sim(load) * 1e15}] [expr {$tr * 1e9}] [expr {$th * 1e9}] $half [expr {$th * 1e9}]]
    if {[llength $fails]} { return [list 0 "[join $fails {; }] ($head: [join $res {; }]; deck $where)"] }
    return [list 1 "$head: [join $res {; }]"]
}
