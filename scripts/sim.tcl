# oxrail: shared tclsh procs for ngspice simulation of extracted cells.
# Sourced by tests/stage_*.tcl, char/*.tcl and by every lab's check.tcl:
#   source [file join $root scripts sim.tcl]
#
#   ox_corner CORNER                 -> dict name models temp vdd rc (tech/signoff.tcl)
#   ox_subckt_pins FILE CELL ?NEED?  -> the .subckt pin list (error naming FILE when it or a NEEDed pin
#                                       is absent; NEED defaults to PHASES VDD VSS, where PHASES stands for
#                                       a complete set of power clock pairs, see ox_cell_phases)
#   ox_cell_phases PINS              -> the cell's power clock pairs in level order: {{PC NC}} or
#                                       {{PC1 NC1} {PC2 NC2} ...} (error on a partial or mixed set)
#   ox_cell_inputs PINS              -> input pins (all but Y, VDD, VSS and the power clocks), sorted
#   ox_function_read FILE            -> dict func complements depth file of a function.txt (see below)
#   ox_cell_logic CELL INPUTS PHASES ?FILE? -> dict func complements depth vectors: function.txt checked
#                                       against its pins; vectors = the valid input vectors
#   ox_valid_vectors INPUTS COMPLEMENTS -> indices of the input vectors with every complement pair unequal
#   ox_spice_run DIR NAME TEXT       -> run one deck DIR/NAME.sp in ngspice (1 thread), returns log text
#   ox_spice_parallel N JOBS         -> run decks {dir name text} N at a time, returns logs in order
#                                       (both: ngspice's counts in each log, ox_spice_acct; one ledger line a
#                                       run, ox_ledger_add; a deck run before in this test run is reused,
#                                       ox_spice_reuse, when OX_SPICE_CACHE is set)
#   ox_spice_init                    -> the .spiceinit every deck runs with (the kit's spinit, one
#                                       thread, a line it prints); ox_spice_check_log fails a log without it
#   ox_spice_values LOG              -> dict of "OXV name value" lines and .meas results
#   ox_verilog_eval VFILE CELL INPUTS DIR -> output Y (0/1/x/z) of every input vector (vector i:
#                                       first input is the most significant bit)
#   ox_sim_check CELL RC CORNER DIR ?VFILE? -> {1 detail} or {0 reason}: full-rail truth table and
#                                       Bennett-clocked swing of the extracted netlist RC (valid vectors)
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

# Deck header lines for a corner: the model include of the corner's section of the kit's library
# (scripts/spice_models.tcl: the 1.8 V FETs only; the runners swap in the full library for a deck that
# instantiates another device, ox_spice_models_fit).
proc ox_spice_header {corner args} {
    set c [ox_corner $corner]
    set t "* oxrail $corner [dict get $c name]\n"
    append t ".include [ox_spice_models_include [dict get $c models]]\n"
    append t ".temp [dict get $c temp]\n"
    append t ".options nomod [join $args { }]\n"
    return $t
}

# Pins of subcircuit CELL in netlist FILE, in order (continuation lines joined). NEED: pins that must be
# there; the word PHASES in it stands for a complete set of power clock pairs (ox_cell_phases).
proc ox_subckt_pins {file cell {need {PHASES VDD VSS}}} {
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
        if {$p eq "PHASES"} {
            if {[catch {ox_cell_phases $pins} e]} { error "$file: subcircuit $cell $e (pins: $pins)" }
        } elseif {$p ni $pins} { error "$file: subcircuit $cell has no pin $p (pins: $pins)" }
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "$file: subcircuit $cell repeats a pin (pins: $pins)"
    }
    return $pins
}

# Power clock pins: PC NC (one level) or PC1 NC1, PC2 NC2, ... (level k's pair, k from 1 up).
proc ox_is_phase_pin {p} { return [regexp {^(PC|NC)([1-9][0-9]*)?$} $p] }

# The power clock pairs of a cell with pins PINS, in level order: {{PC NC}} or {{PC1 NC1} {PC2 NC2} ...}.
# Errors (text to follow "subcircuit CELL ") on no clock pins, a pair missing one half, plain and numbered
# clocks mixed, or a level skipped.
proc ox_cell_phases {pins} {
    set plain {}; set num [dict create]; set all {}
    foreach p $pins {
        if {![regexp {^(PC|NC)([1-9][0-9]*)?$} $p - kind k]} continue
        lappend all $p
        if {$k eq ""} { lappend plain $p } else { dict set num $k $kind 1 }
    }
    if {![llength $all]} {
        return -code error "has no power clock pins (PC NC, or PC1 NC1 PC2 NC2 ...)"
    }
    if {[llength $plain] && [dict size $num]} {
        return -code error "mixes PC/NC with numbered power clocks ($all)"
    }
    if {[llength $plain]} {
        foreach p {PC NC} q {NC PC} { if {$p ni $plain} { return -code error "has no pin $p (its pair $q is there)" } }
        return {{PC NC}}
    }
    set out {}
    set levels [lsort -integer [dict keys $num]]
    for {set k 1} {$k <= [lindex $levels end]} {incr k} {
        if {![dict exists $num $k]} {
            return -code error "has no pin PC$k or NC$k (power clocks of levels [join $levels ,]: a level is skipped)"
        }
        foreach p {PC NC} q {NC PC} {
            if {![dict exists $num $k $p]} { return -code error "has no pin $p$k (its pair $q$k is there)" }
        }
        lappend out [list PC$k NC$k]
    }
    return $out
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
    foreach p $pins { if {$p ni {Y VDD VSS} && ![ox_is_phase_pin $p]} { lappend in $p } }
    return [lsort $in]
}

# A cell's function.txt (labs/NN_x/ or cells/x/). Lines starting with # are comments; blank lines are
# skipped. The first other line is the Liberty function of Y. Further lines:
#   complement P Q   pin P is always driven as the complement of pin Q (a dual-rail select): vectors with
#                    P == Q are not valid inputs; the function may name Q only
#   depth N          the cell's logic depth in levels (default: its number of power clock pairs; 0: a
#                    level-0 cell whose devices touch no power clock)
# Returns a dict: func, complements (list of {P Q}), depth ("" when not given), file.
proc ox_function_read {file} {
    if {![file readable $file]} { error "$file: no such function file" }
    set func ""; set comps {}; set depth ""
    set n 0
    foreach line [split [string map {"\r" ""} [ox_read $file]] \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        set kw [lindex $w 0]
        if {$func eq ""} {
            if {$kw in {complement depth}} {
                error "$file line $n: '$l' comes before the function (the first line must be the Liberty function of Y)"
            }
            set func $l
            continue
        }
        switch -- $kw {
            complement {
                if {[llength $w] != 3 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $w 1]]
                        || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $w 2]]} {
                    error "$file line $n: '$l' is not 'complement P Q' (two pin names)"
                }
                lassign [lrange $w 1 2] p q
                if {$p eq $q} { error "$file line $n: '$l': a pin cannot be its own complement" }
                foreach c $comps {
                    foreach x [list $p $q] {
                        if {$x in $c} { error "$file line $n: '$l': pin $x is already in 'complement [join $c { }]'" }
                    }
                }
                lappend comps [list $p $q]
            }
            depth {
                if {[llength $w] != 2 || ![regexp {^[0-9]+$} [lindex $w 1]]} {
                    error "$file line $n: '$l' is not 'depth N' (N a whole number of levels, 0 or more)"
                }
                if {$depth ne ""} { error "$file line $n: a second 'depth' line" }
                set depth [scan [lindex $w 1] %d]
            }
            default {
                error "$file line $n: '$l' is neither 'complement P Q' nor 'depth N' (only the first line is the function)"
            }
        }
    }
    if {$func eq ""} { error "$file: empty function" }
    foreach c $comps {
        lassign $c p q
        if {$p in [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $func]} {
            error "$file: the function '$func' names $p, which is driven as the complement of $q: name $q only"
        }
    }
    return [dict create func $func complements $comps depth $depth file $file]
}

# function.txt of library cell CELL (its source folder from ox_cells).
proc ox_cell_function_file {cell} {
    set cells [ox_cells]
    if {[dict exists $cells $cell]} {
        set f [file join [dict get $cells $cell] function.txt]
        if {[file exists $f]} { return $f }
    }
    error "no logic function for $cell: its folder needs a function.txt (Liberty syntax, e.g. !A)"
}

# Indices of the input vectors (bits of ox_vector_bits over INPUTS) in which every complement pair
# {P Q} of COMPLEMENTS has P != Q.
proc ox_valid_vectors {inputs complements} {
    set n [llength $inputs]
    set ks {}
    foreach c $complements {
        lappend ks [lsearch -exact $inputs [lindex $c 0]] [lsearch -exact $inputs [lindex $c 1]]
    }
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set b [ox_vector_bits $i $n]
        set ok 1
        foreach {kp kq} $ks { if {[lindex $b $kp] == [lindex $b $kq]} { set ok 0; break } }
        if {$ok} { lappend out $i }
    }
    return $out
}

# The logic of CELL with input pins INPUTS and power clock pairs PHASES, from its function.txt (or FILE):
# dict func complements depth (a number) vectors (the valid input vectors) file. Errors naming the
# file when a complement pin is not an input or the depth does not fit the clocks (a cell's depth is its
# number of power clock pairs, or 0 for a level-0 cell).
proc ox_cell_logic {cell inputs phases {file ""}} {
    set f [expr {$file eq "" ? [ox_cell_function_file $cell] : $file}]
    set d [ox_function_read $f]
    foreach c [dict get $d complements] {
        foreach p $c {
            if {$p ni $inputs} { error "$f: 'complement [join $c { }]': $p is not an input of $cell (inputs: $inputs)" }
        }
    }
    set np [llength $phases]
    set depth [dict get $d depth]
    if {$depth eq ""} {
        set depth $np
    } elseif {$depth != 0 && $depth != $np} {
        error "$f: depth $depth, but $cell has $np power clock pair(s) ([join [lmap p $phases {join $p /}] { }]): the depth is their number, or 0 for a level-0 cell"
    }
    dict set d depth $depth
    dict set d vectors [ox_valid_vectors $inputs [dict get $d complements]]
    return $d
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

# The .spiceinit of every deck: the kit's spinit (HSPICE compatibility for the sky130 models), one
# thread, and a line that ngspice prints when it reads the file (ox_spice_init_mark).
set ::ox_spice_init_mark "oxrail: .spiceinit read"
proc ox_spice_init {} {
    set init [ox_read [file join [ox_kit] libs.tech combined spinit]]
    return "$init\nset num_threads=1\necho $::ox_spice_init_mark\n"
}

# Write TEXT to FILE so that no reader ever sees it part-written: into a file of its own, renamed over
# FILE (nothing is written when FILE already holds TEXT). Decks of one folder share its .spiceinit, and
# rewriting it in place while another deck's ngspice started there once gave that ngspice an empty file:
# it ran without the kit's settings, and its energies moved by up to 0.15 % (reports/block.md at 10 ns).
proc ox_write_whole {file text} {
    if {[file exists $file] && ![catch {ox_read $file} old] && $old eq $text} return
    set tmp $file.[pid].tmp
    ox_write $tmp $text
    file rename -force $tmp $file
}

# Write .spiceinit (ox_spice_init) and the deck (ox_spice_models_fit: the model include or the kit's
# library; ox_spice_acct: ngspice prints its counts); return the command that runs ngspice on it.
proc ox_spice_prepare {dir name text} {
    file mkdir $dir
    ox_write_whole [file join $dir .spiceinit] [ox_spice_init]
    ox_write [file join $dir $name.sp] [ox_spice_acct [ox_spice_models_fit $text $dir]]
    return [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b "$2.sp" > "$2.log" 2>&1 < /dev/null} sh $dir $name]
}
# The log of deck DIR/NAME (exit status RC); an error naming the deck when ngspice failed or ran
# without its .spiceinit (no ox_spice_init_mark line).
proc ox_spice_check_log {dir name rc} {
    set log [file join $dir $name.log]
    set t [expr {[file exists $log] ? [ox_read $log] : ""}]
    if {$rc || [regexp -line {^(Error|ERROR|.*[Ee]rror:|.*simulation\(s\) aborted|.*Timestep too small)} $t]} {
        regexp -line {^.*(?:[Ee]rror|aborted|Timestep too small).*$} $t first
        set first [expr {[info exists first] ? $first : "exit status $rc"}]
        error "ngspice failed on [ox_rel [file join $dir $name.sp]] ($first; see [ox_rel $log])"
    }
    if {![regexp -line "^[string map {. \\.} $::ox_spice_init_mark]\$" $t]} {
        error "ngspice ran [ox_rel [file join $dir $name.sp]] without its .spiceinit (no '$::ox_spice_init_mark' in [ox_rel $log]): the kit's settings were not read"
    }
    return $t
}
# The log of a finished (or reused) run, checked; kept for reuse (ENTRY: its ox_spice_cache_entry) and
# written to the ledger.
proc ox_spice_done {dir name rc entry reused} {
    set t [ox_spice_check_log $dir $name $rc]
    if {!$reused} { ox_spice_keep $dir $name $entry }
    ox_ledger_add [file join $dir $name.sp] $t [expr {$reused ? "reused" : "ran"}]
    return $t
}
proc ox_spice_run {dir name text} {
    set cmd [ox_spice_prepare $dir $name $text]
    set entry [ox_spice_cache_entry $dir $name]
    set reused [ox_spice_reuse $dir $name $entry]
    set rc [expr {$reused ? 0 : [catch {exec {*}$cmd}]}]
    return [ox_spice_done $dir $name $rc $entry $reused]
}

# Run JOBS (list of {dir name text}) at most N at a time (ox_exec_all); return the logs in job order.
proc ox_spice_parallel {n jobs} {
    set cmds {}; set entries {}; set reused {}
    foreach j $jobs {
        lassign $j dir name text
        set cmd [ox_spice_prepare $dir $name $text]
        lappend entries [set ent [ox_spice_cache_entry $dir $name]]
        lappend reused [set r [ox_spice_reuse $dir $name $ent]]
        if {!$r} { lappend cmds [list $cmd] }
    }
    set res [ox_exec_all $cmds [expr {max($n, 1)}]]
    set logs {}
    set errs {}
    set k 0
    foreach j $jobs ent $entries r $reused {
        lassign $j dir name
        set rc [expr {$r ? 0 : [lindex $res $k 0]}]
        if {!$r} { incr k }
        if {[catch {lappend logs [ox_spice_done $dir $name $rc $ent $r]} e]} {
            lappend errs $e; lappend logs ""
        }
    }
    if {[llength $errs]} { error [join $errs "\n"] }
    return $logs
}

# One run a deck in a test run: when OX_SPICE_CACHE names a folder (tests/run.tcl, emptied at its start)
# a deck whose key was run before reuses that run's log. The key: the deck's text and its .spiceinit, each
# file an .include, .inc or .lib line names replaced by the digest of its content less its comment lines
# (the files it names in turn digested too), so that decks differing only in the paths or comments of
# equal netlists share a key. Only a log that passed ox_spice_check_log is kept.
# The entry of deck DIR/NAME.sp: {file key}, "" without OX_SPICE_CACHE (computed once a run).
proc ox_spice_cache_entry {dir name} {
    if {![info exists ::env(OX_SPICE_CACHE)] || $::env(OX_SPICE_CACHE) eq ""} { return "" }
    set key "[ox_spice_key_text [ox_read [file join $dir $name.sp]] $dir]\n.spiceinit\n[ox_read [file join $dir .spiceinit]]"
    set digest [lindex [exec sha256sum << $key] 0]
    return [list [file join $::env(OX_SPICE_CACHE) $digest] $key]
}
# Reuse the log of ENTRY (ox_spice_cache_entry) for deck DIR/NAME: 1 when it was there, else 0.
proc ox_spice_reuse {dir name entry} {
    lassign $entry f key
    if {$f eq "" || ![file exists $f.log] || [ox_read $f.key] ne $key} { return 0 }
    file copy -force $f.log [file join $dir $name.log]
    return 1
}
proc ox_spice_keep {dir name entry} {
    lassign $entry f key
    if {$f eq ""} return
    file mkdir [file dirname $f]
    set tmp $f.[pid]
    ox_write $tmp.key $key
    file copy -force [file join $dir $name.log] $tmp.log
    file rename -force $tmp.key $f.key
    file rename -force $tmp.log $f.log
}
# TEXT with the path of every .include/.inc/.lib line that names a file (relative paths from DIR)
# replaced by that file's digest; the kit's files (read-only) are digested once a process, the model
# include (build/models/, made again only as a new file renamed over it) once a version of it.
proc ox_spice_key_text {text dir} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)("[^"]*"|\S+)(.*)$} $line - head path tail]} {
            set f [file normalize [file join $dir [string trim $path \"]]]
            if {[file isfile $f]} { set line "$head[ox_spice_digest $f]$tail" }
        }
        lappend out $line
    }
    return [join $out \n]
}
proc ox_spice_digest {f} {
    set memo [ox_spice_digest_memo $f]
    if {[info exists ::ox_spice_digests($memo)]} { return $::ox_spice_digests($memo) }
    set ::ox_spice_digests($memo) $f   ;# a file naming itself (or one that names it) keeps its path there
    set t [regsub -all -line {^\*.*\n} [ox_read $f] ""]
    set d [lindex [exec sha256sum << [ox_spice_key_text $t [file dirname $f]]] 0]
    if {[llength $memo] > 1 || [string first [file normalize [ox_kit]]/ $f] == 0} {
        set ::ox_spice_digests($memo) $d
    } else {
        unset ::ox_spice_digests($memo)
    }
    return $d
}
# The key a digest of F is kept under: F, and for the model include its inode, size and time too.
proc ox_spice_digest_memo {f} {
    if {[file dirname $f] ne [file dirname [ox_spice_models_file tt]] || [catch {file stat $f st}]} { return [list $f] }
    return [list $f $st(ino) $st(size) $st(mtime)]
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

# Check the extracted netlist RC of CELL at CORNER in folder DIR, over the cell's valid input vectors
# (function.txt: a vector with a complement pair equal is never simulated).
# (a) full rails: every PCk = VDD, every NCk = 0, Y against the Verilog model.
# (b) Bennett clocking: inputs at full levels; the power clock pairs (ox_cell_phases) ramp from VDD/2 out to
#     the rails one level after the other (ramp each), hold, ramp back to VDD/2 in reverse order, rest (hold).
#     A level-0 cell (depth 0): the selects (complement pairs) held at full levels the whole run; the other
#     (data) inputs driven as a Bennett-clocked upstream output: from VDD/2 out to their level with the clocks,
#     back to VDD/2 with them. Y at the end of the hold must be within 5 % of the rail the model gives; the
#     residual Y at the end of the rest is measured and reported (not judged).
# Returns {1 detail} on pass or {0 reason} on failure; errors on a malformed netlist/model/function.txt.
proc ox_sim_check {cell rc corner dir {vfile ""}} {
    global ox_sim
    if {$vfile eq ""} { set vfile [ox_default_verilog] }
    set rc [file normalize $rc]
    set pins [ox_subckt_pins $rc $cell {Y PHASES VDD VSS}]
    set phases [ox_cell_phases $pins]
    set inputs [ox_cell_inputs $pins]
    if {![llength $inputs]} { error "$rc: cell $cell has no inputs: nothing to simulate" }
    set logic [ox_cell_logic $cell $inputs $phases]
    set vectors [dict get $logic vectors]
    set level0 [expr {[dict get $logic depth] == 0}]
    set held [concat {*}[dict get $logic complements]]   ;# selects: held at full levels in a level-0 cell
    set c [ox_corner $corner]
    set vdd [dict get $c vdd]
    set half [expr {$vdd / 2.0}]
    set n [llength $inputs]
    set np [llength $phases]
    set expect [ox_verilog_eval $vfile $cell $inputs $dir]
    foreach i $vectors {
        set e [lindex $expect $i]
        if {$e ni {0 1}} {
            error "$vfile: model $cell gives Y=$e for [ox_vector_name $inputs [ox_vector_bits $i $n]]"
        }
    }
    set tr $ox_sim(ramp); set th $ox_sim(hold)
    set t0 1e-9
    set t1 [expr {$t0 + $np * $tr}]      ;# every clock at its rails
    set t2 [expr {$t1 + $th}]            ;# end of hold: Y judged here
    set t3 [expr {$t2 + $np * $tr}]      ;# every clock back at VDD/2
    set t4 [expr {$t3 + $th}]            ;# end of rest: residual measured here
    set deck [ox_spice_header $corner]
    append deck ".include $rc\n"
    append deck "Vvdd vdd 0 $vdd\nVhi hi 0 $vdd\n"
    # phase m (0 = level 1) ramps out over [t0 + m tr, t0 + (m+1) tr] and back over
    # [t2 + (np-1-m) tr, t2 + (np-m) tr]; nodes pcb ncb, then pcb2 ncb2 ...
    set bm [dict create]     ;# full-rail and Bennett clock nodes per pin
    set fm [dict create]
    set m 0
    foreach ph $phases {
        set sfx [expr {$m ? $m + 1 : ""}]
        set a [expr {$t0 + $m * $tr}]; set b [expr {$t0 + ($m + 1) * $tr}]
        set d [expr {$t2 + ($np - 1 - $m) * $tr}]; set e [expr {$t2 + ($np - $m) * $tr}]
        append deck "Vpcb$sfx pcb$sfx 0 PWL(0 $half $a $half $b $vdd $d $vdd $e $half $t4 $half)\n"
        append deck "Vncb$sfx ncb$sfx 0 PWL(0 $half $a $half $b 0 $d 0 $e $half $t4 $half)\n"
        dict set bm [lindex $ph 0] pcb$sfx; dict set bm [lindex $ph 1] ncb$sfx
        dict set fm [lindex $ph 0] vdd; dict set fm [lindex $ph 1] 0
        incr m
    }
    if {$level0} {
        # data inputs of a level-0 cell: Bennett-clocked sources, level 1's timing
        set b [expr {$t0 + $tr}]; set d [expr {$t2 + ($np - 1) * $tr}]; set e [expr {$t2 + $np * $tr}]
        append deck "Vdb1 db1 0 PWL(0 $half $t0 $half $b $vdd $d $vdd $e $half $t4 $half)\n"
        append deck "Vdb0 db0 0 PWL(0 $half $t0 $half $b 0 $d 0 $e $half $t4 $half)\n"
    }
    foreach i $vectors {
        set bits [ox_vector_bits $i $n]
        foreach mode {f b} {
            set m [dict merge [dict create Y y${mode}$i VDD vdd VSS 0] [expr {$mode eq "f" ? $fm : $bm}]]
            foreach p $inputs b $bits {
                if {$mode eq "b" && $level0 && $p ni $held} {
                    dict set m $p db$b
                } else {
                    dict set m $p [expr {$b ? "hi" : "0"}]
                }
            }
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
    set where [ox_rel [file join $dir sim_${cell}_$corner.sp]]
    set res {}
    set fails {}
    foreach i $vectors {
        set vn [ox_vector_name $inputs [ox_vector_bits $i $n]]
        set y [lindex $expect $i]
        set vf [ox_need $vals full$i $where]
        set vb [ox_need $vals benn$i $where]
        set vr [ox_need $vals rest$i $where]
        foreach f [ox_sim_judge $vdd $y $vf $vb] { lappend fails "$corner $vn $f" }
        lappend res [format "%s:Y=%s full %.3f swing %.3f residual %.3f" $vn $y $vf $vb $vr]
    }
    set head [format "%s %g V %g C, %g fF load, ramps %g ns hold %g ns" \
        $corner $vdd [dict get $c temp] [expr {$ox_sim(load) * 1e15}] [expr {$tr * 1e9}] [expr {$th * 1e9}]]
    if {$np > 1} {
        append head ", clocks [join [lmap p $phases {join $p /}] { then }] out, back in reverse"
    }
    if {$level0} {
        append head ", level 0: [expr {[llength $held] ? "[join $held { }] held at full levels, " : ""}]data inputs ramp from VDD/2 with the clocks"
    }
    if {[llength $vectors] < (1 << $n)} {
        append head ", [llength $vectors] valid vectors ([join [lmap c [dict get $logic complements] {join $c !=}] {, }])"
    }
    append head [format "; V(Y) per vector (residual = Y after clocks back at %.2f V for %g ns)" $half [expr {$th * 1e9}]]
    if {[llength $fails]} { return [list 0 "[join $fails {; }] ($head: [join $res {; }]; deck $where)"] }
    return [list 1 "$head: [join $res {; }]"]
}
