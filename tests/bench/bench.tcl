# oxrail tests/bench: independent SPICE benches for the Liberty views and reports/characterisation.md.
#
# Shares no code with char/ or scripts/sim.tcl. From the project it uses only ox_read, ox_write, ox_kit,
# ox_cells, ox_spice_models_include and ox_spice_models_fit (scripts/oxrail.tcl, the latter two from
# scripts/spice_models.tcl: the kit's model include, and the full library for a deck naming a device it
# does not hold), ox_spice_acct and ox_ledger_add (the ngspice ledger: counts, no value), and the values
# of tech/signoff.tcl (ox_corners, ox_corner_order, ox_limit, ox_conv, ox_bennett). Everything else is
# here: cell and function readers, deck writers, a parallel
# ngspice runner, a parser of ngspice output, a Liberty reader, a reader of the report's markdown tables,
# the comparisons and their tolerances.
#
# Sections:
#   1. definitions (the library's claimed bench definitions) and tolerances (bn_tol)
#   2. cells, functions, vectors, arcs
#   3. deck writers: timing (.tran + .meas), leakage (.op + print), Bennett (.tran + control-mode meas)
#   4. runner and output parser
#   5. simulation plan and results (a Tcl dict, saved to build/tests/bench/results.tcl)
#   6. Liberty reader and comparison
#   7. report reader and comparison

# ---------------------------------------------------------------------------------------------------
# 1. Definitions and tolerances
# ---------------------------------------------------------------------------------------------------
# Timing bench (clocks held at full rails): the related input rises at t1 and falls win later;
# each edge owns the window [edge, edge + win]. Input ramps are linear; 0-100 % lasts slew/0.6 (slew is
# the 20-80 % time). Input capacitance at ref_slew / ref_load, integrated over the ramp only.
array set bn {
    t1          1e-9
    win         10e-9
    ref_slew    0.05
    ref_load    0.005
    b_t0        1e-9
    b_hold      10e-9
    b_rest      10e-9
    b_load      5e-15
    b_cycles    2
    min_short   0.8
    min_long    1.25
}
# Time step control. Timing decks: max step = the deck's shortest input ramp (0-100 %) / bn(t_div).
# Bennett decks: max step = the deck's shortest clock ramp / bn(b_div), with tight tolerances bn(b_opts)
# (the dissipated energy is a small difference of large reactive flows). Where that step is longer than
# b_hold / (b_div / 10) (ramps over 100 ns), every clock and driven input takes extra points on its PWL
# (on the line it already follows, so the waveform is the same), graded from each corner: that step, then
# twice it, four times ... up to the max step (bn_pwl_graded). ngspice stops at every PWL point and steps
# on from it at a tenth of the gap to the next, so each corner (ramp start and end, hold, rest) is resolved
# as finely as by a max step of b_hold / (b_div / 10) over the whole deck, while a microsecond ramp is
# crossed in about b_div steps instead of T / 0.25 ns. Measured, one copy a deck, dissipated energy at a
# 0.25 ns max step over the whole deck / graded: inv_1 A=0 at 13.13 us 0.4176 / 0.4168 aJ (210357 / 2161
# time points); nor2_1 A=1,B=0 at 36.99 us 57.365 / 57.315 aJ (592131 / 2183); mux2_1 A0=1,A1=1,S=1 at
# 16.78 us 0.1956 / 0.1983 aJ; nor2_1 A=0,B=0 at 11.46 us 1.0098 / 1.0078 aJ; cinv_1 A=0,C=1 at 1178 ns
# 19.332 / 19.315 aJ. Without the graded points (the max step alone, T / 400) the same copies came out
# 0.4403, 57.274, 0.2656, 0.7660 and 19.483 aJ. A graded deck takes b_graded times the divisor (T / 800,
# points from 0.125 ns): at T / 400 a one-off halved-step re-run of every deck moved two values past half
# their gate, nor2_1 A=1,B=1 "of it PC + NC" at 1000 ns in its 4-vector deck (0.0896 aJ at T / 400,
# 0.0642 at T / 800, 0.0702 at T / 1600; alone in a deck 0.0718, 0.0678, 0.0690) and cinv_1 A=1,C=1's at
# 555.4 ns (5.644, 5.684 aJ). The stage halves both steps (b_div x 2 halves the graded points' first step
# too) on the hardest decks of each kind of cell (bn_conv_cells) and reports how far every value moves
# (tests/stage_bench.tcl).
set bn(t_div) 20
set bn(b_div) 400
set bn(b_graded) 2
set bn(b_opts) {reltol=1e-6 abstol=1e-15 vntol=1e-8 chgtol=1e-19}
# Bennett decks: ramps grouped so that a deck's longest ramp is at most b_group times its shortest: each
# ramp of the sweep (3x apart) a deck of its own with every vector of the cell, and a minimum-energy ramp T
# with its neighbours 0.8 T and 1.25 T (1.5625 x apart) one deck; every copy of a deck runs the deck's
# steps for as long as its longest ramp's cycles, so the ramps of a deck are kept close (the cinv's 12 copies
# of 1 to 10 ns in one deck ran over 20 min, each copy alone 5 s: every copy's corners hold the step of the
# whole deck down).
set bn(b_group) 1.6

# Tolerances, per gate: a figure F under test agrees with the simulated S when
#   |F - S| <= rel * |S| + abs + q(F)
# where q(F) is half a unit of the last digit printed in F (rounding of the file itself).
# The values and their reasons are set from the measured agreement: see tests/stage_bench.tcl.
set bn_tol [dict create \
    delay      {rel 0.005 abs 5e-5   unit ns} \
    transition {rel 0.01  abs 5e-5   unit ns} \
    cap        {rel 0.005 abs 0      unit pF} \
    power      {rel 0.01  abs 5e-6   unit pJ} \
    leak       {rel 0.002 abs 0      unit nW} \
    rep_delay  {rel 0.005 abs 0      unit ps} \
    rep_cap    {rel 0.005 abs 0      unit fF} \
    rep_energy {rel 0.005 abs 0      unit fJ} \
    rep_leak   {rel 0.002 abs 0      unit pW} \
    ben_energy {rel 0.01  abs 2e-5   unit fJ} \
    ben_resid  {rel 0     abs 5e-4   unit V} \
    min_energy {rel 0.01  abs 2e-5   unit fJ} \
    min_side   {rel 0.01  abs 2e-5   unit fJ} \
    parked     {rel 0.01  abs 0      unit pW} \
]

# Half a unit of the last printed digit of the number text S (0 for a number with no text).
proc bn_quantum {s} {
    set s [string trim $s]
    if {![regexp {\d} $s] || ![regexp {^[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?$} $s - ip fp ex]} { return 0 }
    if {$ex eq ""} { set ex 0 }
    return [expr {0.5 * pow(10.0, -[string length $fp] + $ex)}]
}

# The limit of gate KIND for simulated S and printed F (text): rel*|S| + abs + q(F).
proc bn_limit {kind sim {ftext ""}} {
    set t [dict get $::bn_tol $kind]
    return [expr {[dict get $t rel] * abs($sim) + [dict get $t abs] + [bn_quantum $ftext]}]
}

# Compare figure text FTEXT with simulated SIM under gate KIND. Returns {ok dev limit}.
proc bn_within {kind ftext sim} {
    if {![string is double -strict $ftext]} { return [list 0 NaN 0] }
    set lim [bn_limit $kind $sim $ftext]
    set dev [expr {$ftext - $sim}]
    return [list [expr {abs($dev) <= $lim}] $dev $lim]
}

# ---------------------------------------------------------------------------------------------------
# 2. Cells, functions, vectors, arcs
# ---------------------------------------------------------------------------------------------------
set bn_cache [dict create]

proc bn_kit_spice {} { return [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] }
# The model include of the kit's section SECTION (scripts/spice_models.tcl).
proc bn_models {section} { return [ox_spice_models_include $section] }

# Pins of subcircuit CELL in spice FILE, in order.
proc bn_subckt_pins {file cell} {
    global bn_cache
    if {![dict exists $bn_cache text $file]} {
        if {![file readable $file]} { error "$file: no such netlist" }
        dict set bn_cache text $file [regsub -all {\n\+} [ox_read $file] " "]
    }
    set t [dict get $bn_cache text $file]
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(\[^\\n\]*)$" $t - pins]} {
        error "$file: no subcircuit $cell"
    }
    set out {}
    foreach p $pins { if {[string first = $p] < 0} { lappend out $p } }
    return $out
}

# function.txt of oxrail cell CELL (in its source folder): dict file func complements depth. Lines starting
# with # are comments; the first other line is the Liberty function of Y; each further line is
# `complement P Q` (pin P is always driven as the complement of pin Q) or `depth N` (the cell's logic depth).
# func "" and no file when the cell has no function.txt; depth "" when not given.
proc bn_function_file {cell} {
    set out [dict create file "" func "" complements {} depth ""]
    set cells [ox_cells]
    if {![dict exists $cells $cell]} { return $out }
    set f [file join [dict get $cells $cell] function.txt]
    if {![file exists $f]} { return $out }
    dict set out file $f
    set n 0
    foreach line [split [ox_read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[dict get $out func] eq ""} { dict set out func $line; continue }
        if {[regexp {^complement\s+([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)$} $line - p q]} {
            if {$p eq $q} { error "$f line $n: pin $p cannot be its own complement" }
            dict lappend out complements [list $p $q]
        } elseif {[regexp {^depth\s+(\d+)$} $line - d]} {
            if {[dict get $out depth] ne ""} { error "$f line $n: a second depth line" }
            dict set out depth $d
        } else {
            error "$f line $n: '$line' is neither `complement P Q` nor `depth N` (the function is the first line)"
        }
    }
    return $out
}

# Power clock pairs of cell NAME (netlist NL) from its pins, in level order: PC NC -> {{PC NC}};
# PC1 NC1 PC2 NC2 ... -> {{PC1 NC1} {PC2 NC2} ...}. Errors naming the netlist for a lone clock, a gap, or
# both forms at once.
proc bn_phase_pairs {nl name pins} {
    set plain [lmap p {PC NC} { expr {$p in $pins ? $p : [continue]} }]
    set num [lsearch -all -inline -regexp $pins {^[PN]C[0-9]+$}]
    if {[llength $plain] && [llength $num]} { error "$nl: $name has PC/NC and numbered clocks ($num) at once" }
    if {[llength $plain]} {
        if {[llength $plain] != 2} { error "$nl: $name has $plain without its partner" }
        return {{PC NC}}
    }
    if {![llength $num]} { error "$nl: $name has no power clock pins (PC NC, or PC1 NC1 PC2 NC2 ...)" }
    set out {}
    for {set k 1} {$k <= [llength $num] / 2} {incr k} {
        if {"PC$k" ni $pins || "NC$k" ni $pins} { error "$nl: $name: clock pair $k (PC$k NC$k) incomplete (pins: $pins)" }
        lappend out [list PC$k NC$k]
    }
    if {2 * [llength $out] != [llength $num]} { error "$nl: $name: clock pins $num are not the pairs PC1 NC1 .. PCn NCn" }
    return $out
}

# Cell description (dict):
#   name netlist dcnetlist pins inputs out func
#   phases   power clock pairs in level order ({{PC NC}}; {{PC1 NC1} {PC2 NC2}}; kit cells {{VPWR VGND}})
#   nwell pwell   the bias pins
#   comp     input -> its complement partner (both directions), from function.txt `complement P Q`
#   depth    logic depth (function.txt `depth N`, default the number of clock pairs); 0: a level-0 cell
#            (the mux), whose data inputs (the inputs outside complement pairs) carry the Bennett clocking
#   vectors  the valid input vectors (indices, first input the MSB): those whose complement pairs differ
# oxrail cells: extracted R+C netlist; kit cells (sky130_fd_sc_hd__X): the kit netlist, with the function of
# oxrail__X (the twin it is compared with), or none.
proc bn_cell {name} {
    global bn bn_cache
    if {[dict exists $bn_cache cell $name]} { return [dict get $bn_cache cell $name] }
    if {[string match oxrail__* $name]} {
        set nl [file join $::ox_root build cells $name.rc.spice]
        set fdef [bn_function_file $name]
        set pins [bn_subckt_pins $nl $name]
        set phases [bn_phase_pairs $nl $name $pins]
        set bias {nwell VDD pwell VSS}
    } elseif {[string match sky130_fd_sc_hd__* $name]} {
        set nl [bn_kit_spice]
        set fdef [dict create file [bn_kit_lib] func [bn_kit_function $name] complements {} depth ""]
        set pins [bn_subckt_pins $nl $name]
        set phases {{VPWR VGND}}
        set bias {nwell VPB pwell VNB}
    } else {
        error "bench: unknown cell family '$name'"
    }
    set func [dict get $fdef func]
    set ffile [dict get $fdef file]
    foreach p [concat {*}$phases [dict values $bias]] {
        if {$p ni $pins} { error "$nl: $name has no pin $p (pins: $pins)" }
    }
    # the output: Y (kit cells: Y or X)
    set out [expr {"Y" ni $pins && "X" in $pins && [string match sky130_fd_sc_hd__* $name] ? "X" : "Y"}]
    set inputs [lsort [lmap p $pins { expr {$p in [concat {*}$phases [dict values $bias] $out] ? [continue] : $p} }]]
    set comp [dict create]
    foreach pq [dict get $fdef complements] {
        lassign $pq p q
        foreach x $pq {
            if {$x ni $inputs} { error "$ffile: complement $p $q: $x is not an input of $name (inputs: $inputs)" }
            if {[dict exists $comp $x]} { error "$ffile: complement $p $q: $x is already in a complement pair" }
        }
        dict set comp $p $q
        dict set comp $q $p
    }
    set depth [dict get $fdef depth]
    if {$depth eq ""} { set depth [llength $phases] }
    if {!(($depth == 0 && [llength $phases] == 1) || $depth == [llength $phases])} {
        error "$ffile: depth $depth with [llength $phases] clock pair(s): the bench knows depth 0 (one pair) or depth = the pairs"
    }
    # DC (leakage) decks: oxrail cells' extraction without parasitics (build/cells/<cell>.lvs.spice, the
    # same devices and junction areas): the R+C netlist's 0.07-ohm resistors leave the .op branch currents
    # of the sources with a floor of a few fA (double-precision rounding at 1.8 V), which moved a 0.2 pW
    # NAND2 leakage by 3 % with the other copies of its deck.
    set dc [expr {[string match oxrail__* $name] ? [file join $::ox_root build cells $name.lvs.spice] : $nl}]
    set c [dict create name $name netlist $nl dcnetlist $dc pins $pins inputs $inputs out $out func $func \
        phases $phases nwell [dict get $bias nwell] pwell [dict get $bias pwell] comp $comp depth $depth]
    dict set c vectors [bn_valid_vectors $c]
    if {[llength $inputs]} {
        if {$out ni $pins} { error "$nl: $name has inputs but no output $out" }
        if {$func ne ""} {
            if {[catch {bn_func_eval $func $inputs [lrepeat [llength $inputs] 0]} e]} {
                error "[expr {$ffile ne "" ? $ffile : $nl}]: $name: $e"
            }
        }
    }
    dict set bn_cache cell $name $c
    return $c
}

# The kit's Liberty (tt), read for the functions of kit cells only.
proc bn_kit_lib {} { return [file join [ox_kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] }
# Function of kit cell CELL's output, from the kit's own Liberty (the first `function` in its cell group).
proc bn_kit_function {cell} {
    global bn_cache
    set f [bn_kit_lib]
    if {![dict exists $bn_cache kitlib]} {
        if {![file readable $f]} { error "$f: no such kit Liberty (the functions of kit cells)" }
        dict set bn_cache kitlib [ox_read $f]
    }
    set t [dict get $bn_cache kitlib]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"$cell\"\\s*\\)" $t m]} { error "$f: no cell $cell" }
    if {![regexp -start [lindex $m 1] {\n\s*function\s*:\s*"([^"]*)"} $t - fn]} { error "$f: cell $cell has no function" }
    return $fn
}

# Input vector bits BITS of cell C valid: every complement pair differs.
proc bn_valid {c bits} {
    set in [dict get $c inputs]
    dict for {p q} [dict get $c comp] {
        if {[lindex $bits [lsearch -exact $in $p]] == [lindex $bits [lsearch -exact $in $q]]} { return 0 }
    }
    return 1
}
proc bn_valid_vectors {c} {
    set n [llength [dict get $c inputs]]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} { if {[bn_valid $c [bn_bits $i $n]]} { lappend out $i } }
    return $out
}
# Data inputs of cell C: the inputs outside complement pairs (a level-0 cell's Bennett-clocked inputs).
proc bn_data_inputs {c} { lmap p [dict get $c inputs] { expr {[dict exists [dict get $c comp] $p] ? [continue] : $p} } }
# Name suffix of clock pair J of cell C in decks ("" for a single pair, as the decks always had).
proc bn_sfx {c j} { expr {[llength [dict get $c phases]] == 1 ? "" : "_[expr {$j + 1}]"} }
# Separator between an input's name and the copy number in node names ("_" when an input name ends in a
# digit, so that A0 of copy 1 and A of copy 01 cannot meet).
proc bn_isep {c} { expr {[llength [lsearch -all -regexp [dict get $c inputs] {[0-9]$}]] ? "_" : ""} }

# Liberty function evaluator (recursive descent): ! and postfix ' (not), & * (and), ^ (xor),
# | + (or), parentheses, 0 1; precedence not > and > xor > or.
proc bn_func_eval {func inputs bits} {
    set ::bn_ftok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*^|+()]} $func]
    set stripped [regsub -all {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*^|+()]|\s} $func ""]
    if {$stripped ne ""} { error "function '$func': cannot read '$stripped'" }
    set ::bn_fpos 0
    set ::bn_fenv [dict create]
    foreach p $inputs b $bits { dict set ::bn_fenv $p $b }
    set v [bn_f_or $func]
    if {$::bn_fpos < [llength $::bn_ftok]} { error "function '$func': stray '[lindex $::bn_ftok $::bn_fpos]'" }
    return $v
}
proc bn_f_peek {} { return [lindex $::bn_ftok $::bn_fpos] }
proc bn_f_or {f} {
    set v [bn_f_xor $f]
    while {[bn_f_peek] in {| +}} { incr ::bn_fpos; set w [bn_f_xor $f]; set v [expr {$v || $w}] }
    return $v
}
proc bn_f_xor {f} {
    set v [bn_f_and $f]
    while {[bn_f_peek] eq "^"} { incr ::bn_fpos; set w [bn_f_and $f]; set v [expr {$v ^ $w}] }
    return $v
}
proc bn_f_and {f} {
    set v [bn_f_not $f]
    while {[bn_f_peek] in {& *}} { incr ::bn_fpos; set w [bn_f_not $f]; set v [expr {$v && $w}] }
    return $v
}
proc bn_f_not {f} {
    if {[bn_f_peek] eq "!"} { incr ::bn_fpos; return [expr {![bn_f_not $f]}] }
    set t [bn_f_peek]
    incr ::bn_fpos
    if {$t eq "("} {
        set v [bn_f_or $f]
        if {[bn_f_peek] ne ")"} { error "function '$f': missing )" }
        incr ::bn_fpos
    } elseif {$t in {0 1}} {
        set v $t
    } elseif {[dict exists $::bn_fenv $t]} {
        set v [dict get $::bn_fenv $t]
    } else {
        error "function '$f': '$t' is not an input"
    }
    while {[bn_f_peek] eq "'"} { incr ::bn_fpos; set v [expr {!$v}] }
    return $v
}

# Input vector I of N inputs as bits, the first input the most significant.
proc bn_bits {i n} {
    set b {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend b [expr {($i >> $k) & 1}] }
    return $b
}
proc bn_when {inputs bits} { join [lmap p $inputs b $bits { expr {$b ? $p : "!$p"} }] & }
proc bn_vecname {inputs bits} { join [lmap p $inputs b $bits { string cat $p = $b }] , }

# Vector index of cell C for the assignment VAL (dict input -> 0/1), or -1 when VAL is not one valid full
# vector. An input left out whose complement partner is given takes the partner's complement (a Liberty
# `when` or report vector may name the pin of the function only).
proc bn_assign_index {c val} {
    set in [dict get $c inputs]
    dict for {p q} [dict get $c comp] {
        if {![dict exists $val $p] && [dict exists $val $q]} { dict set val $p [expr {1 - [dict get $val $q]}] }
    }
    if {[dict size $val] != [llength $in]} { return -1 }
    set i 0; set bits {}
    foreach p $in {
        if {![dict exists $val $p]} { return -1 }
        lappend bits [dict get $val $p]
        set i [expr {2 * $i + [dict get $val $p]}]
    }
    return [expr {[bn_valid $c $bits] ? $i : -1}]
}
# Vector index of cell C named by a Liberty `when` ("A&!B"), or -1 when it is not one valid full vector.
proc bn_when_index {c when} {
    set val [dict create]
    foreach l [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $l - neg p] || $p ni [dict get $c inputs] || [dict exists $val $p]} { return -1 }
        dict set val $p [expr {$neg eq "" ? 1 : 0}]
    }
    return [bn_assign_index $c $val]
}
# Vector index of cell C named by a report vector "A=0,B=1", or -1.
proc bn_vecname_index {c name} {
    set val [dict create]
    foreach part [split [string map {" " ""} $name] ,] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $part - p b] || $p ni [dict get $c inputs] || [dict exists $val $p]} { return -1 }
        dict set val $p $b
    }
    return [bn_assign_index $c $val]
}

# Arc of input PIN of cell C: dict side (bits of the first valid vector in which PIN controls Y, PIN's own
# bit 0), sense (timing_sense over all valid vectors), ydir_rise (Y edge when PIN rises on the side vector:
# rise/fall), partner (PIN's complement pin, "" if none: it switches with PIN, in the opposite direction,
# and its bit in side is 1). "" when PIN never controls Y.
proc bn_arc {c pin} {
    set in [dict get $c inputs]
    set n [llength $in]
    set k [lsearch -exact $in $pin]
    set partner [expr {[dict exists [dict get $c comp] $pin] ? [dict get $c comp $pin] : ""}]
    set kq [lsearch -exact $in $partner]
    set side ""; set senses {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set b0 [lreplace [bn_bits $i $n] $k $k 0]
        set b1 [lreplace $b0 $k $k 1]
        if {$kq >= 0} { set b0 [lreplace $b0 $kq $kq 1]; set b1 [lreplace $b1 $kq $kq 0] }
        if {![bn_valid $c $b0] || ![bn_valid $c $b1]} continue
        set y0 [bn_func_eval [dict get $c func] $in $b0]
        set y1 [bn_func_eval [dict get $c func] $in $b1]
        if {$y0 == $y1} continue
        lappend senses [expr {$y1 ? "positive_unate" : "negative_unate"}]
        if {$side eq ""} { set side $b0; set yd [expr {$y1 ? "rise" : "fall"}] }
    }
    if {$side eq ""} { return "" }
    set senses [lsort -unique $senses]
    return [dict create side $side ydir_rise $yd partner $partner \
        sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]]
}

# ---------------------------------------------------------------------------------------------------
# 3. Deck writers. Each returns a dict: name, text, and what the parser needs.
# ---------------------------------------------------------------------------------------------------
proc bn_num {x} { return [format %.9g $x] }
proc bn_key {x} { return [format %.6g $x] }

proc bn_header {corner title opts} {
    set c $::ox_corners($corner)
    set t "* oxrail tests/bench: $title ([dict get $c name])\n"
    append t ".include \"[bn_models [dict get $c models]]\"\n"
    append t ".temp [dict get $c temp]\n"
    append t ".options gmin=$::ox_bennett(gmin) $opts\n"
    return $t
}

# Subcircuit call: instance X of cell C, NODES: pin -> node.
proc bn_inst {x c nodes} {
    set l "X$x"
    foreach p [dict get $c pins] {
        if {![dict exists $nodes $p]} { error "bench: no node for pin $p of [dict get $c name]" }
        append l " " [dict get $nodes $p]
    }
    return "$l [dict get $c name]\n"
}

proc bn_includes {cells {key netlist}} {
    set t ""
    foreach nl [lsort -unique [lmap c $cells {dict get [bn_cell $c] $key}]] { append t ".include \"$nl\"\n" }
    return $t
}

# Timing deck at CORNER: ITEMS is a list of {cell pin slew_ns load_pf}; one independent copy each, with its
# own input source, power clock sources (every PCk at VDD, every NCk at 0: full rails) and load. An input
# with a complement partner drives the partner with the opposite ramp (its own source). DIV: max step =
# shortest ramp / DIV.
proc bn_deck_timing {name corner items div {minslew ""}} {
    global bn
    set vdd [dict get $::ox_corners($corner) vdd]
    set t1 $bn(t1); set t2 [expr {$t1 + $bn(win)}]; set tend [expr {$t2 + $bn(win)}]
    set mid [expr {$vdd * $::ox_conv(delay_pct) / 100.0}]
    set lo [expr {$vdd * $::ox_conv(slew_lower_pct) / 100.0}]
    set hi [expr {$vdd * $::ox_conv(slew_upper_pct) / 100.0}]
    set txt [bn_header $corner "timing $name" ""]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]]]
    append txt "Vbias vbias 0 $vdd\n"
    # max step from MINSLEW (ns) when given, else from the deck's smallest slew
    set minramp [expr {$minslew eq "" ? Inf : $minslew * 1e-9 / (($::ox_conv(slew_upper_pct) - $::ox_conv(slew_lower_pct)) / 100.0)}]
    set k 0
    foreach it $items {
        lassign $it cell pin slew load
        set c [bn_cell $cell]
        set arc [bn_arc $c $pin]
        if {$arc eq ""} { error "bench: $cell input $pin never controls Y" }
        set ramp [expr {$slew * 1e-9 / (($::ox_conv(slew_upper_pct) - $::ox_conv(slew_lower_pct)) / 100.0)}]
        if {$ramp < $minramp} { set minramp $ramp }
        append txt "* copy $k: $cell $pin slew $slew ns load $load pF\n"
        append txt "Vi$k i$k 0 PWL(0 0 [bn_num $t1] 0 [bn_num [expr {$t1 + $ramp}]] $vdd [bn_num $t2] $vdd [bn_num [expr {$t2 + $ramp}]] 0)\n"
        set nodes [dict create [dict get $c nwell] vbias [dict get $c pwell] 0 [dict get $c out] y$k $pin i$k]
        set partner [dict get $arc partner]
        if {$partner ne ""} {
            append txt "Vic$k ic$k 0 PWL(0 $vdd [bn_num $t1] $vdd [bn_num [expr {$t1 + $ramp}]] 0 [bn_num $t2] 0 [bn_num [expr {$t2 + $ramp}]] $vdd)\n"
            dict set nodes $partner ic$k
        }
        set j 0
        foreach pr [dict get $c phases] {
            set sx [bn_sfx $c $j]
            append txt "Vp$k$sx p$k$sx 0 $vdd\n"
            dict set nodes [lindex $pr 0] p$k$sx
            dict set nodes [lindex $pr 1] 0
            incr j
        }
        foreach p [dict get $c inputs] b [dict get $arc side] {
            if {$p ne $pin && $p ne $partner} { dict set nodes $p [expr {$b ? "vbias" : "0"}] }
        }
        append txt [bn_inst $k $c $nodes]
        append txt "Cl$k y$k 0 [bn_num [expr {$load * 1e-12}]]\n"
        set y1 [string toupper [dict get $arc ydir_rise]]
        set y2 [expr {$y1 eq "RISE" ? "FALL" : "RISE"}]
        foreach e {1 2} te [list $t1 $t2] idir {RISE FALL} ydir [list $y1 $y2] {
            append txt ".meas tran k${k}d$e TRIG v(i$k) VAL=$mid $idir=1 TARG v(y$k) VAL=$mid TD=[bn_num $te] $ydir=1\n"
            lassign [expr {$ydir eq "RISE" ? [list $lo $hi] : [list $hi $lo]}] a b
            append txt ".meas tran k${k}s$e TRIG v(y$k) VAL=$a TD=[bn_num $te] $ydir=1 TARG v(y$k) VAL=$b TD=[bn_num $te] $ydir=1\n"
            append txt ".meas tran k${k}q$e INTEG i(Vi$k) FROM=[bn_num $te] TO=[bn_num [expr {$te + $ramp}]]\n"
            for {set j 0} {$j < [llength [dict get $c phases]]} {incr j} {
                set sx [bn_sfx $c $j]
                append txt ".meas tran k${k}e$e$sx INTEG i(Vp$k$sx) FROM=[bn_num $te] TO=[bn_num [expr {$te + $bn(win)}]]\n"
            }
        }
        incr k
    }
    set tmax [expr {$minramp / $div}]
    append txt ".tran [bn_num $tmax] [bn_num $tend] 0 [bn_num $tmax]\n.end\n"
    return [dict create name $name kind timing corner $corner items $items tmax $tmax text $txt]
}

# Key of the internal power entry TAB (rise_power / fall_power) of cell C for power clock pin PG in timing
# results: TAB itself for a cell with one clock pair, TAB@PG for one with several.
proc bn_power_key {c tab pg} { expr {[llength [dict get $c phases]] == 1 ? $tab : "$tab@$pg"} }

# Timing results of a parsed deck: list (per item) of dicts cell_rise cell_fall rise_transition
# fall_transition (ns), rise_cap fall_cap (pF), energy (pJ: energy of every power clock over both windows),
# and per power clock pin PG the internal power (pJ) rise_power fall_power (key bn_power_key): the energy
# PG delivers over the window of the input edge that makes Y rise (fall); the output stage's clock (the
# last pair) less C_load*VDD^2 for the rising Y, unless the cell is level 0 (no device on its clocks).
proc bn_result_timing {deck vals log} {
    set vdd [dict get $::ox_corners([dict get $deck corner]) vdd]
    set out {}
    set k 0
    foreach it [dict get $deck items] {
        lassign $it cell pin slew load
        set c [bn_cell $cell]
        set arc [bn_arc $c $pin]
        foreach q {d1 d2 s1 s2 q1 q2} { set $q [bn_need $vals k$k$q $log] }
        set r [dict create]
        set rise [expr {[dict get $arc ydir_rise] eq "rise"}]
        set etot 0.0
        set np [llength [dict get $c phases]]
        set j 0
        foreach pr [dict get $c phases] {
            set sx [bn_sfx $c $j]
            # i(V) flows into the source's + terminal: delivered charge = -integral i.
            set E1 [expr {-[bn_need $vals k${k}e1$sx $log] * $vdd * 1e12}]
            set E2 [expr {-[bn_need $vals k${k}e2$sx $log] * $vdd * 1e12}]
            set etot [expr {$etot + $E1 + $E2}]
            lassign [expr {$rise ? [list $E1 $E2] : [list $E2 $E1]}] er ef
            if {$j == $np - 1 && [dict get $c depth] > 0} { set er [expr {$er - $load * $vdd * $vdd}] }
            dict set r [bn_power_key $c rise_power [lindex $pr 0]] $er
            dict set r [bn_power_key $c fall_power [lindex $pr 0]] $ef
            incr j
        }
        if {$rise} {
            lassign [list $d1 $s1 $d2 $s2] dr sr df sf
        } else {
            lassign [list $d2 $s2 $d1 $s1] dr sr df sf
        }
        lappend out [dict merge [dict create cell_rise [expr {$dr * 1e9}] cell_fall [expr {$df * 1e9}] \
            rise_transition [expr {$sr * 1e9}] fall_transition [expr {$sf * 1e9}]] $r [dict create \
            rise_cap [expr {-$q1 / $vdd * 1e12}] fall_cap [expr {$q2 / $vdd * 1e12}] \
            energy $etot]]
        incr k
    }
    return $out
}

# Leakage deck at CORNER: ITEMS is a list of {cell vector mode}, mode full (every PCk = VDD, NCk = 0) or
# parked (every clock at rest_v_fraction * VDD); bias nwell = VDD, pwell = 0; inputs at full levels. `.op`,
# then the power delivered by every source (clocks, both biases, the inputs) is printed.
proc bn_deck_leak {name corner items} {
    set vdd [dict get $::ox_corners($corner) vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set txt [bn_header $corner "leakage $name" ""]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]] dcnetlist]
    set ctl ".control\nop\n"
    set k 0
    foreach it $items {
        lassign $it cell vec mode
        set c [bn_cell $cell]
        set in [dict get $c inputs]
        if {![bn_valid $c [bn_bits $vec [llength $in]]]} { error "bench: $cell vector $vec is not valid" }
        set lv [expr {$mode eq "parked" ? [list $half $half] : [list $vdd 0]}]
        set nodes [dict create]
        set srcs {}
        set j 0
        foreach pr [dict get $c phases] {
            set sx [expr {[bn_sfx $c $j] eq "" ? "" : "[expr {$j + 1}]_"}]
            foreach r {pwr gnd} p $pr v $lv {
                append txt "V${r}$sx$k ${r}$sx$k 0 $v\n"
                dict set nodes $p ${r}$sx$k
                lappend srcs ${r}$sx$k
            }
            incr j
        }
        foreach r {nwell pwell} v [list $vdd 0] {
            append txt "V${r}$k ${r}$k 0 $v\n"
            dict set nodes [dict get $c $r] ${r}$k
            lappend srcs ${r}$k
        }
        set is [bn_isep $c]
        foreach p $in b [bn_bits $vec [llength $in]] {
            append txt "Vin${p}$is$k in${p}$is$k 0 [expr {$b ? $vdd : 0}]\n"
            dict set nodes $p in${p}$is$k
            lappend srcs in${p}$is$k
        }
        if {[dict get $c out] in [dict get $c pins]} { dict set nodes [dict get $c out] y$k }
        append txt [bn_inst $k $c $nodes]
        append ctl "let lk$k = -([join [lmap s $srcs {string cat "v($s)*i(v$s)"}] { + }])\nprint lk$k\n"
        incr k
    }
    append txt $ctl ".endc\n.end\n"
    return [dict create name $name kind leak corner $corner items $items tmax - text $txt]
}

proc bn_result_leak {deck vals log} {
    set out {}
    for {set k 0} {$k < [llength [dict get $deck items]]} {incr k} { lappend out [bn_need $vals lk$k $log] }
    return $out
}

# Bennett deck at CORNER: ITEMS is a list of {cell vector T_ns}; load b_load on Y; own clock, bias and input
# sources per copy. Clocks rest at rest_v_fraction*VDD; in a cycle the pairs ramp out to VDD / 0 over T one
# after the other in level order, hold b_hold, ramp back over T one after the other in reverse order, and
# rest b_rest; b_cycles cycles from b_t0. Inputs at full levels, except a level-0 cell's data inputs (depth
# 0: the inputs outside complement pairs), driven like a Bennett-clocked upstream output: from the rest
# voltage to their level over T with the first pair, hold, back with it. Measured over the last cycle:
# ep (J, delivered by every clock), ed (J, by the driven data inputs; level-0 cells only), eb (J, by the
# n-well bias, substrate bias and the held inputs), ep_1 ep_2 ... (J, by each pair; cells with several
# pairs only), and V(Y) at its end. DIV: max step = shortest ramp / DIV.
proc bn_deck_bennett {name corner items div opts} {
    global bn
    set vdd [dict get $::ox_corners($corner) vdd]
    set half [expr {$vdd * $::ox_bennett(rest_v_fraction)}]
    set txt [bn_header $corner "Bennett $name" $opts]
    append txt [bn_includes [lsort -unique [lmap it $items {lindex $it 0}]]]
    set ctl ""
    set tstop 0
    lassign [bn_ben_steps $items $div] tmax grid
    set k 0
    foreach it $items {
        lassign $it cell vec Tns
        set c [bn_cell $cell]
        set in [dict get $c inputs]
        set bits [bn_bits $vec [llength $in]]
        if {![bn_valid $c $bits]} { error "bench: $cell vector $vec is not valid" }
        set ph [dict get $c phases]
        set np [llength $ph]
        set data [expr {[dict get $c depth] == 0 ? [bn_data_inputs $c] : {}}]
        set T [expr {$Tns * 1e-9}]
        set per [expr {2 * $np * $T + $bn(b_hold) + $bn(b_rest)}]
        # PWL points per pair j: rest until j*T, out by (j+1)*T, back from np*T + hold + (np-1-j)*T
        set pwl [dict create]
        for {set j 0} {$j < $np} {incr j} { dict set pwl $j [list [list 0 $half] [list 0 $half]] }
        foreach p $data { dict set pwl $p [list 0 $half] }
        for {set cy 0} {$cy < $bn(b_cycles)} {incr cy} {
            set s [expr {$bn(b_t0) + $cy * $per}]
            for {set j 0} {$j < $np} {incr j} {
                set ts [list [expr {$s + $j * $T}] [expr {$s + ($j + 1) * $T}] \
                    [expr {$s + $np * $T + $bn(b_hold) + ($np - 1 - $j) * $T}] [expr {$s + $np * $T + $bn(b_hold) + ($np - $j) * $T}]]
                lassign [dict get $pwl $j] pc nc
                foreach t $ts vp [list $half $vdd $vdd $half] vn [list $half 0 0 $half] {
                    lappend pc [bn_num $t] $vp
                    lappend nc [bn_num $t] $vn
                }
                dict set pwl $j [list $pc $nc]
                if {$j == 0} {
                    foreach p $data {
                        set lvl [expr {[lindex $bits [lsearch -exact $in $p]] ? $vdd : 0}]
                        set l [dict get $pwl $p]
                        foreach t $ts v [list $half $lvl $lvl $half] { lappend l [bn_num $t] $v }
                        dict set pwl $p $l
                    }
                }
            }
        }
        set from [expr {$bn(b_t0) + ($bn(b_cycles) - 1) * $per}]
        set to [expr {$bn(b_t0) + $bn(b_cycles) * $per}]
        if {$to > $tstop} { set tstop $to }
        append txt "* copy $k: $cell vector $vec ramp $Tns ns\n"
        set nodes [dict create [dict get $c nwell] nw$k [dict get $c pwell] 0 [dict get $c out] y$k]
        set pterms {}
        for {set j 0} {$j < $np} {incr j} {
            set sx [bn_sfx $c $j]
            lassign [lmap w [dict get $pwl $j] {bn_pwl_graded $w $grid $tmax}] pc nc
            append txt "Vpc$k$sx pc$k$sx 0 PWL($pc)\nVnc$k$sx nc$k$sx 0 PWL($nc)\n"
            dict set nodes [lindex $ph $j 0] pc$k$sx
            dict set nodes [lindex $ph $j 1] nc$k$sx
            lappend pterms [list "v(pc$k$sx)*i(vpc$k$sx)" "v(nc$k$sx)*i(vnc$k$sx)"]
        }
        # the substrate bias is the ground node itself: at 0 V it delivers no power
        append txt "Vnw$k nw$k 0 $vdd\n"
        set bsrc [list nw$k]
        set dsrc {}
        set is [bn_isep $c]
        foreach p $in b $bits {
            if {$p in $data} {
                append txt "Vin${p}$is$k in${p}$is$k 0 PWL([bn_pwl_graded [dict get $pwl $p] $grid $tmax])\n"
                lappend dsrc in${p}$is$k
            } else {
                append txt "Vin${p}$is$k in${p}$is$k 0 [expr {$b ? $vdd : 0}]\n"
                lappend bsrc in${p}$is$k
            }
            dict set nodes $p in${p}$is$k
        }
        append txt [bn_inst $k $c $nodes]
        append txt "Cl$k y$k 0 [bn_num $bn(b_load)]\n"
        append ctl "let pp$k = -([join [concat {*}$pterms] { + }])\n"
        append ctl "let pb$k = -([join [lmap s $bsrc {string cat "v($s)*i(v$s)"}] { + }])\n"
        if {[llength $dsrc]} { append ctl "let pd$k = -([join [lmap s $dsrc {string cat "v($s)*i(v$s)"}] { + }])\n" }
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} { append ctl "let pp$k[bn_sfx $c $j] = -([join [lindex $pterms $j] { + }])\n" }
        }
        append ctl "meas tran b${k}ep integ pp$k from=[bn_num $from] to=[bn_num $to]\n"
        append ctl "meas tran b${k}eb integ pb$k from=[bn_num $from] to=[bn_num $to]\n"
        if {[llength $dsrc]} { append ctl "meas tran b${k}ed integ pd$k from=[bn_num $from] to=[bn_num $to]\n" }
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} {
                set sx [bn_sfx $c $j]
                append ctl "meas tran b${k}ep$sx integ pp$k$sx from=[bn_num $from] to=[bn_num $to]\n"
            }
        }
        append ctl "meas tran b${k}y find v(y$k) at=[bn_num $to]\n"
        incr k
    }
    set tstop [expr {$tstop + 1e-9}]
    append txt ".control\ntran [bn_num $tmax] [bn_num $tstop] 0 [bn_num $tmax]\n$ctl.endc\n.end\n"
    return [dict create name $name kind bennett corner $corner items $items tmax $tmax text $txt]
}

# Steps of a Bennett deck of ITEMS ({cell vector T_ns}) at divisor DIV: {max step, first step of the graded
# points}: the shortest ramp / DIV, and b_hold / (DIV / 10); a deck whose corners are graded (that max step
# longer than that first step) takes DIV x b_graded (see bn(b_div)).
proc bn_ben_steps {items div} {
    set minramp [tcl::mathfunc::min {*}[lmap it $items {expr {[lindex $it 2] * 1e-9}}]]
    if {$minramp / $div > $::bn(b_hold) * 10.0 / $div} { set div [expr {$div * $::bn(b_graded)}] }
    return [list [expr {$minramp / $div}] [expr {$::bn(b_hold) * 10.0 / $div}]]
}

# PWL point list PTS (t v t v ..., times rising) with points added on each segment, graded from both of its
# ends: at GRID, 3 GRID, 7 GRID ... (each gap twice the one before) while the gap is at most TMAX and the
# point within the segment's first half from that end. Each added value lies on the segment's line (at
# the printed time). PTS unchanged when TMAX <= GRID (the max step resolves the corners already).
proc bn_pwl_graded {pts grid tmax} {
    if {$tmax <= $grid} { return $pts }
    set out {}
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        lappend out $t0 $v0
        set add {}
        for {set x $grid; set gap $grid} {$gap <= $tmax && $x < ($t1 - $t0) / 2.0} {set gap [expr {2 * $gap}]; set x [expr {$x + $gap}]} {
            lappend add [bn_num [expr {$t0 + $x}]] [bn_num [expr {$t1 - $x}]]
        }
        foreach t [lsort -real -unique $add] {
            lappend out $t [format %.12g [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
        }
    }
    return [concat $out [lrange $pts end-1 end]]
}

# Bennett results: per item a dict ep eb y, ed (level-0 cells), ep_1 ep_2 ... (cells with several pairs).
# bn_ben_energy picks what a quantity sums.
proc bn_result_bennett {deck vals log} {
    set out {}
    set k 0
    foreach it [dict get $deck items] {
        set c [bn_cell [lindex $it 0]]
        set r [dict create ep [bn_need $vals b${k}ep $log] eb [bn_need $vals b${k}eb $log] y [bn_need $vals b${k}y $log]]
        if {[dict get $c depth] == 0 && [llength [bn_data_inputs $c]]} { dict set r ed [bn_need $vals b${k}ed $log] }
        set np [llength [dict get $c phases]]
        if {$np > 1} {
            for {set j 0} {$j < $np} {incr j} { dict set r ep[bn_sfx $c $j] [bn_need $vals b${k}ep[bn_sfx $c $j] $log] }
        }
        lappend out $r
        incr k
    }
    return $out
}
# Energy (J) of Bennett result B: what = total (dissipated: every source), clocks (every PC and NC),
# data (the driven data inputs), or pair_J (clock pair J, 1-based, of a cell with several pairs).
proc bn_ben_energy {b what} {
    set ed [expr {[dict exists $b ed] ? [dict get $b ed] : 0.0}]
    switch -glob -- $what {
        total  { return [expr {[dict get $b ep] + [dict get $b eb] + $ed}] }
        clocks { return [dict get $b ep] }
        data   { return $ed }
        pair_* { return [dict get $b ep_[string range $what 5 end]] }
    }
    error "bench: no Bennett energy '$what'"
}

# ---------------------------------------------------------------------------------------------------
# 4. Runner and output parser
# ---------------------------------------------------------------------------------------------------
# Run DECKS (dicts with name and text) with ngspice, JOBS at a time, each in its own folder DIR/<name>
# holding deck.sp (with ngspice's counts, ox_spice_acct), .spiceinit (the kit's spinit plus one thread) and
# run.log; one ledger line a run (ox_ledger_add). Returns name -> log path.
proc bn_run {decks dir jobs} {
    global env
    set spinit [ox_read [file join [ox_kit] libs.tech combined spinit]]
    append spinit "\nset num_threads=1\n"
    set ::bn_q {}
    set logs [dict create]
    # the Bennett decks, the longest, start first
    set first [lmap d $decks {expr {[dict get $d kind] eq "bennett" ? $d : [continue]}}]
    set rest [lmap d $decks {expr {[dict get $d kind] ne "bennett" ? $d : [continue]}}]
    foreach d [concat $first $rest] {
        set w [file join $dir [dict get $d name]]
        file delete -force $w
        file mkdir $w
        ox_write [file join $w deck.sp] [ox_spice_acct [ox_spice_models_fit [dict get $d text] $w]]
        ox_write [file join $w .spiceinit] $spinit
        lappend ::bn_q $w
        dict set logs [dict get $d name] [file join $w run.log]
    }
    set ::bn_running 0
    set ::bn_errors {}
    set env(OMP_NUM_THREADS) 1
    while {[llength $::bn_q] || $::bn_running} {
        while {[llength $::bn_q] && $::bn_running < $jobs} {
            set w [lindex $::bn_q 0]
            set ::bn_q [lrange $::bn_q 1 end]
            # ngspice -o closes its standard output at once: the shell stays, holding the pipe until
            # ngspice ends, and reports its exit status (a channel closed at ngspice's start would block
            # this process in close until that ngspice ends, running the decks one at a time)
            set ch [open [list | sh -c {cd "$1" && ngspice -b -o run.log deck.sp 2>stderr.log; echo "bn_rc=$?"} sh $w] r]
            set ::bn_run_out($w) ""
            fconfigure $ch -blocking 0
            fileevent $ch readable [list bn_run_event $ch $w]
            set ::bn_t0($w) [clock milliseconds]
            incr ::bn_running
        }
        vwait ::bn_running
    }
    if {[llength $::bn_errors]} { error "ngspice failed: [join $::bn_errors {; }]" }
    return $logs
}
proc bn_run_event {ch w} {
    append ::bn_run_out($w) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} e]} {
        lappend ::bn_errors "$w: $e (see [file join $w run.log])"
    } elseif {![regexp {bn_rc=(\d+)} $::bn_run_out($w) - rc] || $rc != 0} {
        lappend ::bn_errors "$w: ngspice [expr {[info exists rc] ? "exited with $rc" : "did not finish"}] (see [file join $w run.log])"
    }
    set ::bn_secs([file tail $w]) [expr {([clock milliseconds] - $::bn_t0($w)) / 1000.0}]
    set log [file join $w run.log]
    ox_ledger_add [file join $w deck.sp] [expr {[file exists $log] ? [ox_read $log] : ""}] ran
    incr ::bn_running -1
}

# "name = value" lines of an ngspice log (.meas results and printed vectors): dict lowercase name -> value.
proc bn_values {log} {
    if {![file exists $log]} { error "$log: no ngspice log" }
    set v [dict create]
    foreach line [split [ox_read $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $line - n x]} {
            dict set v [string tolower $n] $x
        }
    }
    return $v
}
proc bn_need {vals name log} {
    set name [string tolower $name]
    if {![dict exists $vals $name]} { error "$log: no value for $name (measurement failed?)" }
    return [dict get $vals $name]
}

# ---------------------------------------------------------------------------------------------------
# 5. Plan and results
# ---------------------------------------------------------------------------------------------------
# The library file under test for CORNER.
proc bn_lib_file {corner} {
    return [file join $::ox_root views oxrail__[dict get $::ox_corners($corner) name].lib]
}
proc bn_report_file {} { return [file join $::ox_root reports characterisation.md] }

# Oxrail cells with inputs.
proc bn_logic_cells {} {
    set out {}
    dict for {cell src} [ox_cells] {
        if {[llength [dict get [bn_cell $cell] inputs]]} { lappend out $cell }
    }
    return $out
}

# Kit twin of oxrail cell CELL: sky130_fd_sc_hd__<same suffix> when the kit has it with an output (Y or X)
# and inputs that are all inputs of CELL (the kit's mux2_1 has S alone), else sky130_fd_sc_hd__inv_1.
# (A report may show other kit cells too: every kit row it holds is compared.)
proc bn_twin {cell} {
    set k sky130_fd_sc_hd__[string range $cell [string length oxrail__] end]
    if {![catch {bn_cell $k} c]} {
        set in [dict get [bn_cell $cell] inputs]
        if {[llength [dict get $c inputs]] && [llength [lmap p [dict get $c inputs] { expr {$p in $in ? [continue] : $p} }]] == 0} { return $k }
    }
    return sky130_fd_sc_hd__inv_1
}

# Timing grid points to simulate: for each Liberty file present, its table corner (smallest slew and load)
# and its middle grid point; the reference point of the report and input capacitance; the limits point.
proc bn_points {} {
    global bn
    set pts [list [list $bn(ref_slew) $bn(ref_load)] [list $::ox_limit(max_transition_ns) $::ox_limit(max_capacitance_pf)]]
    foreach corner $::ox_corner_order {
        set f [bn_lib_file $corner]
        if {![file exists $f]} continue
        if {[catch {bn_lib_read $f} lib]} continue
        foreach tb [bn_lib_find $lib cell_rise] {
            lassign [bn_lib_table $lib $tb] i1 i2
            if {![llength $i1] || ![llength $i2]} continue
            lappend pts [list [lindex $i1 0] [lindex $i2 0]]
            lappend pts [list [lindex $i1 [expr {[llength $i1] / 2}]] [lindex $i2 [expr {[llength $i2] / 2}]]]
        }
    }
    set out {}
    foreach p $pts { lappend out [list [bn_key [lindex $p 0]] [bn_key [lindex $p 1]]] }
    return [lsort -unique $out]
}

# Report-driven extras: kit cells named in it, Bennett ramps of its sweep, rows of its minimum table.
proc bn_report_plan {} {
    set r [dict create kit {} ramps {} minima {}]
    set f [bn_report_file]
    if {![file exists $f] || [catch {bn_md_tables [ox_read $f]} tabs]} { return $r }
    foreach t $tabs {
        set h [dict get $t header]
        foreach row [dict get $t rows] {
            set c [lindex $row 0]
            if {[string match sky130_fd_sc_hd__* $c]} { dict lappend r kit $c }
        }
        if {[lrange $h 0 2] eq {cell vector quantity}} {
            foreach col [lrange $h 3 end] {
                if {[regexp {^([0-9.eE+-]+) ns$} $col - T]} { dict lappend r ramps $T }
            }
        }
        if {[lrange $h 0 2] eq {cell vector {minimum-energy ramp ns}}} {
            foreach row [dict get $t rows] {
                lassign $row c v T
                if {[string is double -strict $T] && $T > 0} { dict lappend r minima [list $c $v $T] }
            }
        }
    }
    return $r
}

# Every simulation, run JOBS at a time in DIR. Returns the results dict:
#   timing CELL CORNER PIN {slew load} -> dict (see bn_result_timing)
#   sense CELL PIN -> timing_sense
#   leak CELL CORNER -> list (per vector, W);  parked CELL -> list (W)
#   bennett CELL VECTOR T_ns -> dict ep eb y
#   conv -> list of {what quantity gate value value_at_half_step}
#   decks -> list of {name kind corner copies tmax}
proc bn_simulate {dir jobs} {
    global bn
    set cells [bn_logic_cells]
    set rp [bn_report_plan]
    set kit [lsort -unique [concat [dict get $rp kit] [lmap c $cells {bn_twin $c}] \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1]]
    set pts [bn_points]
    set decks {}
    set R [dict create]
    foreach cell $cells {
        set c [bn_cell $cell]
        foreach pin [dict get $c inputs] {
            set a [bn_arc $c $pin]
            if {$a ne ""} { dict set R sense $cell $pin [dict get $a sense] }
        }
    }
    # One deck a cell (timing, Bennett), so that decks stay small (every copy of a deck takes the
    # deck's time steps) and run side by side. Every timing deck takes its step from the smallest
    # slew of all (the kit twins' deck, at the reference slew only, too).
    set minslew [tcl::mathfunc::min {*}[lmap p $pts {lindex $p 0}]]
    foreach corner $::ox_corner_order {
        # timing: every logic cell, every controlling pin, every point; kit twins at the reference point
        foreach cell $cells {
            set items {}
            set c [bn_cell $cell]
            foreach pin [dict get $c inputs] {
                if {[bn_arc $c $pin] eq ""} continue
                foreach p $pts { lappend items [list $cell $pin {*}$p] }
            }
            lappend decks [bn_deck_timing timing_${corner}_$cell $corner $items $bn(t_div) $minslew]
        }
        set items {}
        foreach k $kit {
            set c [bn_cell $k]
            if {[dict get $c func] eq ""} continue
            foreach pin [dict get $c inputs] {
                if {[bn_arc $c $pin] ne ""} { lappend items [list $k $pin $bn(ref_slew) $bn(ref_load)] }
            }
        }
        lappend decks [bn_deck_timing timing_${corner}_kit $corner $items $bn(t_div) $minslew]
        # leakage: full rails for all; parked for the oxrail cells at tt (the report's table). One deck a
        # cell and mode: the sources' .op currents carry a rounding floor of ~1e-17 A that depends on
        # the deck's other copies (measured: the same NAND2 vector, node voltages equal to 1e-6 V, its
        # supply current 7e-18 A apart in a deck of 4 copies and one of 17)
        foreach cell [concat $cells $kit] {
            set modes [expr {$corner eq "tt" && [string match oxrail__* $cell] ? {full parked} : {full}}]
            foreach mode $modes {
                set items {}
                foreach i [dict get [bn_cell $cell] vectors] { lappend items [list $cell $i $mode] }
                lappend decks [bn_deck_leak leak_${corner}_${cell}_$mode $corner $items]
            }
        }
    }
    # convergence: the fastest corner's timing decks (their ff copies) with the step halved, of the hardest
    # cell of each kind and of the kit twins
    set conv_cells [bn_conv_cells $cells]
    foreach d $decks {
        if {[dict get $d kind] ne "timing" || [dict get $d corner] ne "ff"} continue
        set cell [lindex [dict get $d items] 0 0]
        if {[string match oxrail__* $cell] && $cell ni $conv_cells} continue
        lappend decks [bn_deck_timing [dict get $d name]_half ff [dict get $d items] [expr {2 * $bn(t_div)}] $minslew]
    }
    # Bennett (tt): signoff ramps and the report's columns; the minima and their neighbours
    set ramps [lsort -real -unique [lmap T [concat $::ox_bennett(ramps_ns) [dict get $rp ramps]] {bn_key $T}]]
    set bitems {}
    foreach cell $cells {
        foreach i [dict get [bn_cell $cell] vectors] {
            foreach T $ramps { lappend bitems [list $cell $i $T] }
        }
    }
    foreach m [dict get $rp minima] {
        lassign $m cell vname T
        if {$cell ni $cells} continue
        set i [bn_vecname_index [bn_cell $cell] $vname]
        if {$i < 0} continue
        foreach f [list $bn(min_short) 1 $bn(min_long)] { lappend bitems [list $cell $i [bn_key [expr {$T * $f}]]] }
    }
    set bitems [lsort -unique $bitems]
    # one deck per ramp group of a cell, every vector in it (bn_group_ramps: ramps within b_group of each
    # other share a deck, so that no copy runs far longer than its own cycles or with a step far below its
    # own); the halved-step re-run on the fastest and the slowest group of the hardest cell of each kind
    # (conv_cells, above)
    foreach cell $cells {
        set groups [bn_group_ramps [lsearch -all -inline -index 0 -exact $bitems $cell]]
        set g 0
        foreach grp $groups {
            lappend decks [bn_deck_bennett bennett_${cell}_$g tt $grp $bn(b_div) $bn(b_opts)]
            incr g
        }
        if {$cell ni $conv_cells} continue
        lappend decks [bn_deck_bennett bennett_${cell}_0_half tt [lindex $groups 0] [expr {2 * $bn(b_div)}] $bn(b_opts)]
        if {[llength $groups] > 1} {
            lappend decks [bn_deck_bennett bennett_${cell}_[expr {$g - 1}]_half tt [lindex $groups end] [expr {2 * $bn(b_div)}] $bn(b_opts)]
        }
    }

    set logs [bn_run $decks $dir $jobs]
    set half [dict create]
    foreach d $decks {
        set name [dict get $d name]
        set log [dict get $logs $name]
        set vals [bn_values $log]
        set corner [dict get $d corner]
        dict lappend R decks [list $name [dict get $d kind] $corner [llength [dict get $d items]] [dict get $d tmax] $::bn_secs($name)]
        switch [dict get $d kind] {
            timing {
                set res [bn_result_timing $d $vals $log]
                if {[string match *_half $name]} { dict set half $name [list $d $res]; continue }
                foreach it [dict get $d items] r $res {
                    lassign $it cell pin s l
                    dict set R timing $cell $corner $pin [list $s $l] $r
                }
            }
            leak {
                # per vector index; "" for the vectors that are not valid
                set lk [dict create]
                foreach it [dict get $d items] p [bn_result_leak $d $vals $log] {
                    lassign $it cell i mode
                    if {![dict exists $lk [list $cell $mode]]} {
                        dict set lk [list $cell $mode] [lrepeat [expr {1 << [llength [dict get [bn_cell $cell] inputs]]}] ""]
                    }
                    dict set lk [list $cell $mode] [lreplace [dict get $lk [list $cell $mode]] $i $i $p]
                }
                dict for {cm l} $lk {
                    lassign $cm cell mode
                    if {$mode eq "parked"} { dict set R parked $cell $l } else { dict set R leak $cell $corner $l }
                }
            }
            bennett {
                set res [bn_result_bennett $d $vals $log]
                if {[string match *_half $name]} { dict set half $name [list $d $res]; continue }
                foreach it [dict get $d items] r $res {
                    lassign $it cell i T
                    dict set R bennett $cell $i $T $r
                }
            }
        }
    }
    # convergence table: every value of the halved decks against the same copy at the normal step
    set conv {}
    dict for {name dr} $half {
        lassign $dr d res
        foreach it [dict get $d items] r $res {
            if {[dict get $d kind] eq "timing"} {
                lassign $it cell pin s l
                set base [dict get $R timing $cell [dict get $d corner] $pin [list $s $l]]
                dict for {q v} $r {
                    set gate [dict get {cell_rise delay cell_fall delay rise_transition transition fall_transition transition
                        rise_power power fall_power power rise_cap cap fall_cap cap energy power} [lindex [split $q @] 0]]
                    lappend conv [list "$cell [dict get $d corner] $pin slew $s load $l" $q $gate [dict get $base $q] $v]
                }
            } else {
                lassign $it cell i T
                set base [dict get $R bennett $cell $i $T]
                foreach {q gate a b} [list "dissipated fJ" ben_energy \
                        [expr {[bn_ben_energy $base total] * 1e15}] [expr {[bn_ben_energy $r total] * 1e15}] \
                        "PC + NC fJ" ben_energy [expr {[dict get $base ep] * 1e15}] [expr {[dict get $r ep] * 1e15}] \
                        "residual V" ben_resid [dict get $base y] [dict get $r y]] {
                    lappend conv [list "$cell vector $i ramp $T ns" $q $gate $a $b]
                }
            }
        }
    }
    dict set R conv $conv
    return $R
}

# Kind of cell C: "level0" (depth 0: transmission gates, no device on its clocks) or "bennett N" (N clock
# pairs, one a logic level).
proc bn_kind {c} {
    expr {[dict get $c depth] == 0 ? "level0" : "bennett [llength [dict get $c phases]]"}
}
# Elements (devices and parasitics) of cell C's netlist.
proc bn_netlist_size {c} {
    set n 0; set in 0
    foreach line [split [dict get $::bn_cache text [dict get $c netlist]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} { set in [expr {$name eq [dict get $c name]}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {$in && [regexp {^[A-Za-z]} $line]} { incr n }
    }
    return $n
}
# The cells whose decks the halved-step re-run takes: of each kind (bn_kind) among CELLS, the hardest one:
# the most valid vectors (copies of a deck), then the largest netlist, then the first by name.
proc bn_conv_cells {cells} {
    set best [dict create]
    foreach cell [lsort $cells] {
        set c [bn_cell $cell]
        set score [list [llength [dict get $c vectors]] [bn_netlist_size $c]]
        set k [bn_kind $c]
        if {![dict exists $best $k]} { dict set best $k [list $cell $score]; continue }
        lassign [dict get $best $k] - s0
        if {[lindex $score 0] > [lindex $s0 0] || ([lindex $score 0] == [lindex $s0 0] && [lindex $score 1] > [lindex $s0 1])} {
            dict set best $k [list $cell $score]
        }
    }
    return [lmap {k v} $best {lindex $v 0}]
}

# Group Bennett items {cell vector T} into decks whose longest ramp is at most b_group x the shortest.
proc bn_group_ramps {items} {
    set items [lsort -real -index 2 $items]
    set groups {}; set cur {}; set t0 0
    foreach it $items {
        set T [lindex $it 2]
        if {[llength $cur] && $T > $::bn(b_group) * $t0} { lappend groups $cur; set cur {} }
        if {![llength $cur]} { set t0 $T }
        lappend cur $it
    }
    if {[llength $cur]} { lappend groups $cur }
    return $groups
}

proc bn_results_file {} { return [file join $::ox_root build tests bench results.tcl] }
proc bn_save {R} { ox_write [bn_results_file] $R }
proc bn_load {} {
    set f [bn_results_file]
    if {![file exists $f]} { error "$f is missing: run the bench stage first (tclsh tests/run.tcl bench)" }
    return [ox_read $f]
}

# ---------------------------------------------------------------------------------------------------
# 6. Liberty reader and comparison
# ---------------------------------------------------------------------------------------------------
# A node: {g NAME ARGS CHILDREN} group, {a NAME VALUE} simple attribute, {c NAME ARGS} complex attribute.
# Strings lose their quotes. bn_lib_read returns the library group.
proc bn_lib_read {file} {
    if {![file exists $file]} { error "$file is missing" }
    set t [ox_read $file]
    set t [regsub -all {/\*.*?\*/} $t " "]
    set t [regsub -all {\\\r?\n} $t " "]
    set ::bn_ltok [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $t]
    set ::bn_lpos 0
    set ::bn_lfile $file
    set top [bn_lib_stmts 0]
    set libs [lmap n $top { expr {[lindex $n 0] eq "g" && [lindex $n 1] eq "library" ? $n : [continue]} }]
    if {[llength $libs] != 1} { error "$file: [llength $libs] library groups (want 1)" }
    return [lindex $libs 0]
}
proc bn_lib_unq {s} { expr {[string index $s 0] eq "\"" ? [string range $s 1 end-1] : $s} }
proc bn_lib_stmts {depth} {
    set out {}
    set n [llength $::bn_ltok]
    while {$::bn_lpos < $n} {
        set name [lindex $::bn_ltok $::bn_lpos]
        if {$name eq "\}"} {
            if {$depth == 0} { error "$::bn_lfile: unbalanced \}" }
            incr ::bn_lpos
            return $out
        }
        if {$name eq ";"} { incr ::bn_lpos; continue }
        set op [lindex $::bn_ltok [incr ::bn_lpos]]
        incr ::bn_lpos
        if {$op eq ":"} {
            set v {}
            while {$::bn_lpos < $n && [lindex $::bn_ltok $::bn_lpos] ne ";"} {
                lappend v [lindex $::bn_ltok $::bn_lpos]; incr ::bn_lpos
            }
            incr ::bn_lpos
            lappend out [list a $name [bn_lib_unq [join $v " "]]]
        } elseif {$op eq "("} {
            set args {}
            while {$::bn_lpos < $n && [set tk [lindex $::bn_ltok $::bn_lpos]] ne ")"} {
                if {$tk ne ","} { lappend args [bn_lib_unq $tk] }
                incr ::bn_lpos
            }
            incr ::bn_lpos
            if {[lindex $::bn_ltok $::bn_lpos] eq "\{"} {
                incr ::bn_lpos
                lappend out [list g $name $args [bn_lib_stmts [expr {$depth + 1}]]]
            } else {
                lappend out [list c $name $args]
            }
        } else {
            error "$::bn_lfile: unexpected '$op' after '$name'"
        }
    }
    if {$depth > 0} { error "$::bn_lfile: unterminated group" }
    return $out
}
# Child groups of NODE named NAME (and, when ARG is given, whose first argument is ARG).
proc bn_lib_groups {node name {arg ""}} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "g" && [lindex $ch 1] eq $name && ($arg eq "" || [lindex $ch 2 0] eq $arg)} { lappend out $ch }
    }
    return $out
}
# Simple attribute NAME of NODE, or "" (list of all values when several).
proc bn_lib_attr {node name} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "a" && [lindex $ch 1] eq $name} { lappend out [lindex $ch 2] }
    }
    return [expr {[llength $out] == 1 ? [lindex $out 0] : $out}]
}
proc bn_lib_complex {node name} {
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] eq "c" && [lindex $ch 1] eq $name} { return [lindex $ch 2] }
    }
    return ""
}
# Every group named NAME anywhere under NODE.
proc bn_lib_find {node name} {
    set out {}
    foreach ch [lindex $node 3] {
        if {[lindex $ch 0] ne "g"} continue
        if {[lindex $ch 1] eq $name} { lappend out $ch }
        lappend out {*}[bn_lib_find $ch $name]
    }
    return $out
}
proc bn_lib_nums {s} { return [lmap x [split $s ,] { string trim $x }] }
# A table group -> {index_1 index_2 rows} (number texts), indexes from the template when absent.
proc bn_lib_table {lib tb} {
    set tmpl [lindex $tb 2 0]
    set i1 [bn_lib_complex $tb index_1]; set i2 [bn_lib_complex $tb index_2]
    foreach kind {lu_table_template power_lut_template} {
        foreach g [bn_lib_groups $lib $kind $tmpl] {
            if {$i1 eq ""} { set i1 [bn_lib_complex $g index_1] }
            if {$i2 eq ""} { set i2 [bn_lib_complex $g index_2] }
        }
    }
    set rows [lmap r [bn_lib_complex $tb values] { bn_lib_nums $r }]
    return [list [bn_lib_nums [lindex $i1 0]] [bn_lib_nums [lindex $i2 0]] $rows]
}

# A comparison record: {ok kind entry gate figure simulated limit}.
proc bn_rec {kind entry gate fig sim} {
    lassign [bn_within $gate $fig $sim] ok dev lim
    return [list $ok $kind $entry $gate $fig $sim $lim]
}
proc bn_bad {kind entry msg} { return [list 0 $kind $entry - $msg "" ""] }
proc bn_rec_text {r} {
    lassign $r ok kind entry gate fig sim lim
    if {$gate eq "-"} { return "$entry: $fig" }
    if {![string is double -strict $sim] || ![string is double -strict $fig]} { return "$entry: $fig, want $sim" }
    if {$gate in {= <= >=}} { return [format "%s: %s, want %s %.6g" $entry $fig $gate $sim] }
    return [format "%s: %s vs simulated %.6g (limit %.3g)" $entry $fig $sim $lim]
}
proc bn_fails {recs} { lmap r $recs { expr {[lindex $r 0] || [bn_unmet [bn_rec_text $r]] ? [continue] : $r} } }

# Figures listed in UNMET.md (figure not yet met; no release while a row stands). A row whose figure
# column opens with `CELL Bennett energy, ramps >= T ns` covers the Bennett sweep, minimum-energy and
# step-convergence entries of CELL at ramps of T ns and more: their mismatches are listed (bn_unmet_recs),
# not failed. Without the row they fail again. Returns {cell T} pairs.
proc bn_unmet_scopes {} {
    if {[info exists ::bn_unmet_cache]} { return $::bn_unmet_cache }
    set out {}
    set f [file join $::ox_root UNMET.md]
    if {[file exists $f]} {
        foreach {- c T} [regexp -all -inline -line {^\|\s*`(oxrail__\w+) Bennett energy, ramps >= ([0-9.]+) ns`} [ox_read $f]] {
            lappend out [list $c $T]
        }
    }
    set ::bn_unmet_cache $out
    return $out
}
# The cells of the UNMET.md rows `CELL Y transition at max_transition and max_capacitance`: their limits-gate
# entries are listed, not failed.
proc bn_unmet_limit_cells {} {
    if {[info exists ::bn_unmet_lcache]} { return $::bn_unmet_lcache }
    set out {}
    set f [file join $::ox_root UNMET.md]
    if {[file exists $f]} {
        foreach {- c} [regexp -all -inline -line {^\|\s*`(oxrail__\w+) Y transition at max_transition and max_capacitance`} [ox_read $f]] {
            lappend out $c
        }
    }
    set ::bn_unmet_lcache $out
    return $out
}
# 1 when the entry TEXT (bn_rec_text, or a convergence entry "CELL vector I ramp T ns ...") lies in an
# UNMET.md scope.
proc bn_unmet {text} {
    foreach c [bn_unmet_limit_cells] {
        # the limits gate's records only ("..., want <= LIMIT"), not the Liberty tables' transitions
        if {[regexp "^$c \\S+->Y (?:rise|fall)_transition at slew \\S+ load \\S+: \\S+, want <= " $text]} { return 1 }
    }
    foreach s [bn_unmet_scopes] {
        lassign $s c T
        if {[string first "$c " $text] < 0} continue
        if {![regexp {^(?:Bennett|minimum) } $text] && ![regexp "^$c vector \\d+ ramp " $text]} continue
        if {[regexp {(?:at|ramp) ([0-9.eE+]+) ns} $text - r] && $r >= $T} { return 1 }
    }
    return 0
}
proc bn_unmet_recs {recs} { lmap r $recs { expr {![lindex $r 0] && [bn_unmet [bn_rec_text $r]] ? $r : [continue]} } }

# Compare Liberty FILE (corner CORNER) with the results R. Returns a list of records.
proc bn_cmp_lib {file corner R} {
    global bn
    if {[catch {bn_lib_read $file} lib]} { return [list [bn_bad library $file $lib]] }
    set recs {}
    set vdd [dict get $::ox_corners($corner) vdd]
    set ref [list [bn_key $bn(ref_slew)] [bn_key $bn(ref_load)]]
    # voltage_map of the library: every clock and bias pin of the cells at its full-rail voltage
    set vmap [dict create]
    foreach ch [lindex $lib 3] {
        if {[lindex $ch 0] eq "c" && [lindex $ch 1] eq "voltage_map"} { dict set vmap [lindex $ch 2 0] [lindex $ch 2 1] }
    }
    set vwant [dict create]
    foreach cell [bn_logic_cells] {
        set c [bn_cell $cell]
        foreach pr [dict get $c phases] { dict set vwant [lindex $pr 0] $vdd; dict set vwant [lindex $pr 1] 0 }
        dict set vwant [dict get $c nwell] $vdd
        dict set vwant [dict get $c pwell] 0
    }
    dict for {p v} $vwant {
        if {![dict exists $vmap $p]} { lappend recs [bn_bad voltage_map "voltage_map $p" "missing"]; continue }
        lappend recs [bn_rec_eq voltage_map "voltage_map $p" [dict get $vmap $p] $v]
    }
    foreach cell [bn_logic_cells] {
        set cg [bn_lib_groups $lib cell $cell]
        if {[llength $cg] != 1} { lappend recs [bn_bad cell $cell "[llength $cg] cell groups in $file"]; continue }
        set cg [lindex $cg 0]
        set c [bn_cell $cell]
        set in [dict get $c inputs]
        set ph [dict get $c phases]
        # pg pins: every clock pin primary_power (PCk) or primary_ground (NCk), the biases nwell and pwell
        set pgwant [dict create [dict get $c nwell] nwell [dict get $c pwell] pwell]
        foreach pr $ph {
            dict set pgwant [lindex $pr 0] primary_power
            dict set pgwant [lindex $pr 1] primary_ground
        }
        dict for {p t} $pgwant {
            set g [bn_lib_groups $cg pg_pin $p]
            if {[llength $g] != 1} { lappend recs [bn_bad pg_pin "$cell pg_pin $p" "[llength $g] pg_pin groups"]; continue }
            set got [bn_lib_attr [lindex $g 0] pg_type]
            lappend recs [list [expr {$got eq $t}] pg_pin "$cell pg_pin $p pg_type" = $got $t ""]
        }
        foreach g [bn_lib_groups $cg pg_pin] {
            if {![dict exists $pgwant [lindex $g 2 0]]} { lappend recs [bn_bad pg_pin "$cell pg_pin [lindex $g 2 0]" "not a clock or bias pin of the netlist"] }
        }
        # leakage, per valid vector by its `when`, and the mean over them
        if {![dict exists $R leak $cell $corner]} {
            lappend recs [bn_bad leakage_power $cell "no simulated leakage at $corner"]
        } else {
            set lk [lmap p [dict get $R leak $cell $corner] { expr {$p eq "" ? "" : $p * 1e9} }]
            set seen {}
            foreach g [bn_lib_groups $cg leakage_power] {
                set w [bn_lib_attr $g when]
                set i [bn_when_index $c $w]
                set e "$cell leakage_power when \"$w\""
                if {$i < 0 || $i in $seen} { lappend recs [bn_bad leakage_power $e "not one new valid input vector"]; continue }
                lappend seen $i
                lappend recs [bn_rec leakage_power $e leak [bn_lib_attr $g value] [lindex $lk $i]]
            }
            foreach i [dict get $c vectors] {
                if {$i ni $seen} { lappend recs [bn_bad leakage_power "$cell leakage_power when \"[bn_when $in [bn_bits $i [llength $in]]]\"" "missing"] }
            }
            lappend recs [bn_rec cell_leakage_power "$cell cell_leakage_power" leak \
                [bn_lib_attr $cg cell_leakage_power] [bn_mean_valid $lk]]
        }
        # input pins: capacitance, limits, related clocks (the first pair); output Y: the last pair
        foreach pin [concat $in Y] {
            set pg [bn_lib_groups $cg pin $pin]
            if {[llength $pg] != 1} { lappend recs [bn_bad pin "$cell pin $pin" "[llength $pg] pin groups"]; continue }
            set pr [lindex $ph [expr {$pin eq "Y" ? "end" : 0}]]
            foreach {a want} [list related_power_pin [lindex $pr 0] related_ground_pin [lindex $pr 1]] {
                set got [bn_lib_attr [lindex $pg 0] $a]
                lappend recs [list [expr {$got eq $want}] $a "$cell pin $pin $a" = $got $want ""]
            }
        }
        foreach pin $in {
            set pg [bn_lib_groups $cg pin $pin]
            if {[llength $pg] != 1} continue
            set pg [lindex $pg 0]
            lappend recs [bn_rec_eq max_transition "$cell pin $pin max_transition" [bn_lib_attr $pg max_transition] $::ox_limit(max_transition_ns)]
            if {![dict exists $R timing $cell $corner $pin $ref]} {
                lappend recs [bn_bad capacitance "$cell pin $pin capacitance" "not simulated"]; continue
            }
            set t [dict get $R timing $cell $corner $pin $ref]
            set cr [dict get $t rise_cap]; set cf [dict get $t fall_cap]
            lappend recs [bn_rec rise_capacitance "$cell pin $pin rise_capacitance" cap [bn_lib_attr $pg rise_capacitance] $cr]
            lappend recs [bn_rec fall_capacitance "$cell pin $pin fall_capacitance" cap [bn_lib_attr $pg fall_capacitance] $cf]
            lappend recs [bn_rec capacitance "$cell pin $pin capacitance" cap [bn_lib_attr $pg capacitance] [expr {($cr + $cf) / 2.0}]]
        }
        # output Y: limit, timing arcs, internal power (one group per power clock pin and arc)
        set yg [bn_lib_groups $cg pin Y]
        if {[llength $yg] != 1} continue
        set yg [lindex $yg 0]
        lappend recs [bn_rec_eq max_capacitance "$cell pin Y max_capacitance" [bn_lib_attr $yg max_capacitance] $::ox_limit(max_capacitance_pf)]
        set pcs [lmap pr $ph {lindex $pr 0}]
        foreach pin $in {
            if {![dict exists $R sense $cell $pin]} continue
            set arc "$cell $pin->Y"
            set tg [lmap g [bn_lib_groups $yg timing] { expr {[bn_lib_attr $g related_pin] eq $pin ? $g : [continue]} }]
            if {[llength $tg] != 1} { lappend recs [bn_bad timing "$arc timing" "[llength $tg] timing groups"] } else {
                set tg [lindex $tg 0]
                set s [bn_lib_attr $tg timing_sense]
                set want [dict get $R sense $cell $pin]
                lappend recs [list [expr {$s eq $want}] timing_sense "$arc timing_sense" = $s $want ""]
                foreach {tab gate} {cell_rise delay cell_fall delay rise_transition transition fall_transition transition} {
                    lappend recs {*}[bn_cmp_table $lib $tg $tab $gate $arc $R $cell $corner $pin]
                }
            }
            set pgs [lmap g [bn_lib_groups $yg internal_power] { expr {[bn_lib_attr $g related_pin] eq $pin ? $g : [continue]} }]
            set done {}
            foreach g $pgs {
                set rpg [bn_lib_attr $g related_pg_pin]
                if {$rpg ni $pcs || $rpg in $done} {
                    lappend recs [bn_bad internal_power "$arc internal_power related_pg_pin '$rpg'" "not one new power clock pin of $pcs"]; continue
                }
                lappend done $rpg
                set lbl [expr {[llength $pcs] == 1 ? $arc : "$arc ($rpg)"}]
                foreach tab {rise_power fall_power} {
                    lappend recs {*}[bn_cmp_table $lib $g $tab power $lbl $R $cell $corner $pin [bn_power_key $c $tab $rpg]]
                }
            }
            foreach p $pcs {
                if {$p ni $done} { lappend recs [bn_bad internal_power "$arc internal_power related_pg_pin $p" "missing"] }
            }
        }
    }
    return $recs
}
# Mean of the valid entries (not "") of L.
proc bn_mean_valid {l} {
    set v [lmap x $l { expr {$x eq "" ? [continue] : $x} }]
    return [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
}
# Equality of a Liberty limit attribute with the sign-off value (within the printed digits).
proc bn_rec_eq {kind entry fig want} {
    set ok [expr {[string is double -strict $fig] && abs($fig - $want) <= [bn_quantum $fig]}]
    return [list $ok $kind $entry = $fig $want [bn_quantum $fig]]
}
# Records for table TAB of group G at every grid point that was simulated (at least 2 wanted).
# KEY: the entry of the timing results compared (default TAB).
proc bn_cmp_table {lib g tab gate arc R cell corner pin {key ""}} {
    if {$key eq ""} { set key $tab }
    set tb [bn_lib_groups $g $tab]
    if {[llength $tb] != 1} { return [list [bn_bad $tab "$arc $tab" "[llength $tb] tables"]] }
    lassign [bn_lib_table $lib [lindex $tb 0]] i1 i2 rows
    set recs {}
    set n 0
    for {set i 0} {$i < [llength $i1]} {incr i} {
        for {set j 0} {$j < [llength $i2]} {incr j} {
            set p [list [bn_key [lindex $i1 $i]] [bn_key [lindex $i2 $j]]]
            if {![dict exists $R timing $cell $corner $pin $p]} continue
            set fig [lindex $rows $i $j]
            lappend recs [bn_rec $tab "$arc $tab at slew [lindex $p 0] load [lindex $p 1]" $gate $fig \
                [dict get $R timing $cell $corner $pin $p $key]]
            incr n
        }
    }
    if {$n < 2} { lappend recs [bn_bad $tab "$arc $tab" "only $n grid points simulated (want 2 or more)"] }
    return $recs
}

# Limits gate: at input slew = max_transition and load = max_capacitance (tech/signoff.tcl), Y's rise and
# fall transitions stay within max_transition. Records carry the measured transitions.
proc bn_under_limit {meas limit} { expr {$meas <= $limit} }
proc bn_check_limits {R corner} {
    set lim $::ox_limit(max_transition_ns)
    set p [list [bn_key $lim] [bn_key $::ox_limit(max_capacitance_pf)]]
    set recs {}
    foreach cell [bn_logic_cells] {
        dict for {pin -} [dict get $R sense $cell] {
            if {![dict exists $R timing $cell $corner $pin $p]} {
                lappend recs [bn_bad limits "$cell $pin->Y at the limits" "not simulated"]; continue
            }
            foreach q {rise_transition fall_transition} {
                set v [dict get $R timing $cell $corner $pin $p $q]
                lappend recs [list [bn_under_limit $v $lim] limits "$cell $pin->Y $q at slew $lim load [lindex $p 1]" <= $v $lim 0]
            }
        }
    }
    return $recs
}

# ---------------------------------------------------------------------------------------------------
# 7. Report reader and comparison
# ---------------------------------------------------------------------------------------------------
# Markdown tables of TEXT: list of dicts heading (the last heading above), header (column names), rows.
proc bn_md_tables {text} {
    set out {}; set head ""; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^#+\s+(.*)$} $line - h]} { set head $h }
        if {[string index $line 0] eq "|"} {
            set cells [lmap x [split [string trim $line |] |] { string trim $x }]
            if {$cur eq ""} {
                set cur [dict create heading $head header $cells rows {} sep 0]
            } elseif {![dict get $cur sep]} {
                foreach x $cells { if {![regexp {^:?-+:?$} $x]} { error "table under '$head': second row is not a separator" } }
                dict set cur sep 1
            } else {
                dict lappend cur rows $cells
            }
        } elseif {$cur ne ""} {
            lappend out $cur; set cur ""
        }
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# Compare the report FILE with the results R. Returns records.
proc bn_cmp_report {file R} {
    global bn
    if {![file exists $file]} { return [list [bn_bad report $file "missing"]] }
    if {[catch {bn_md_tables [ox_read $file]} tabs]} { return [list [bn_bad report $file $tabs]] }
    set recs {}
    set cells [bn_logic_cells]
    set ref [list [bn_key $bn(ref_slew)] [bn_key $bn(ref_load)]]
    # 1. full-rail tables, one per corner
    set seen [dict create]
    foreach t $tabs {
        set h [dict get $t header]
        if {"tpLH ps" ni $h} continue
        set corner ""
        foreach c $::ox_corner_order {
            if {[lindex [dict get $t heading] 0] eq [dict get $::ox_corners($c) name]} { set corner $c }
        }
        if {$corner eq ""} { lappend recs [bn_bad full_rail "table under '[dict get $t heading]'" "not a corner of tech/signoff.tcl"]; continue }
        set vdd [dict get $::ox_corners($corner) vdd]
        foreach row [dict get $t rows] {
            set r [dict create]
            foreach k $h v $row { dict set r $k $v }
            set name [dict get $r cell]
            # arc "A->Y", a kit cell's "A->X", a complement pin's "S (and !S on S_N)->Y"
            if {[catch {bn_cell $name} nc] || ![regexp {^(\w+)(?: \(and !(\w+) on (\w+)\))?->(\w+)$} [dict get $r arc] - pin p2 partner out]
                    || $out ne [dict get $nc out] || ($p2 ne "" && $p2 ne $pin)
                    || $partner ne [expr {[dict exists [dict get $nc comp] $pin] ? [dict get $nc comp $pin] : ""}]} {
                lappend recs [bn_bad full_rail "$corner $name" "arc '[dict get $r arc]' (not an input of the cell to its output, with its complement partner named when it has one)"]; continue
            }
            set e "$corner $name $pin->Y"
            dict set seen "$corner $name $pin" 1
            if {![dict exists $R timing $name $corner $pin $ref]} { lappend recs [bn_bad full_rail $e "not simulated"]; continue }
            set s [dict get $R timing $name $corner $pin $ref]
            foreach {col q gate} {{tpLH ps} cell_rise rep_delay {tpHL ps} cell_fall rep_delay
                                  {tr ps} rise_transition rep_delay {tf ps} fall_transition rep_delay} {
                lappend recs [bn_rec $col "$e $col" $gate [dict get $r $col] [expr {[dict get $s $q] * 1e3}]]
            }
            lappend recs [bn_rec {Cin fF} "$e Cin fF" rep_cap [dict get $r {Cin fF}] \
                [expr {([dict get $s rise_cap] + [dict get $s fall_cap]) / 2.0 * 1e3}]]
            lappend recs [bn_rec {energy/cycle fJ} "$e energy/cycle fJ" rep_energy [dict get $r {energy/cycle fJ}] \
                [expr {[dict get $s energy] * 1e3}]]
            if {[dict exists $R leak $name $corner]} {
                set lk [dict get $R leak $name $corner]
                lappend recs [bn_rec {leakage pW} "$e leakage pW" rep_leak [dict get $r {leakage pW}] \
                    [expr {[bn_mean_valid $lk] * 1e12}]]
            } else { lappend recs [bn_bad {leakage pW} "$e leakage pW" "not simulated"] }
        }
    }
    foreach corner $::ox_corner_order {
        foreach cell $cells {
            foreach name [list $cell [bn_twin $cell]] {
                # each its own arcs (a twin of other inputs, kit inv_1, has its own)
                set nc [bn_cell $name]
                foreach pin [dict get $nc inputs] {
                    if {[bn_arc $nc $pin] eq ""} continue
                    if {![dict exists $seen "$corner $name $pin"]} {
                        lappend recs [bn_bad full_rail "$corner $name $pin->Y" "no row in the full-rail table of [dict get $::ox_corners($corner) name]"]
                    }
                }
            }
        }
    }
    # 2. Bennett sweep
    set bt [lmap t $tabs { expr {[lrange [dict get $t header] 0 2] eq {cell vector quantity} ? $t : [continue]} }]
    if {[llength $bt] != 1} {
        lappend recs [bn_bad bennett "Bennett table" "[llength $bt] tables with columns cell | vector | quantity"]
    } else {
        set t [lindex $bt 0]
        set ramps [lmap col [lrange [dict get $t header] 3 end] { regexp {^([0-9.eE+-]+) ns$} $col - T; bn_key $T }]
        set want [lmap T $::ox_bennett(ramps_ns) {bn_key $T}]
        lappend recs [list [expr {$ramps eq $want}] bennett_ramps "Bennett ramps (ns)" = $ramps $want ""]
        set seen [dict create]
        foreach row [dict get $t rows] {
            lassign $row cell vname qty
            set vals [lrange $row 3 end]
            if {$cell ni $cells} { lappend recs [bn_bad bennett "Bennett $cell" "not a logic cell"]; continue }
            set c [bn_cell $cell]
            set vecs [expr {$vname eq "mean" ? [dict get $c vectors] : [bn_vecname_index $c $vname]}]
            if {$vecs eq "-1"} { lappend recs [bn_bad bennett "Bennett $cell $vname" "not a valid vector"]; continue }
            if {[catch {bn_ben_quantity $c $qty} parts]} { lappend recs [bn_bad bennett "Bennett $cell $vname $qty" $parts]; continue }
            if {$vname ne "mean"} { dict set seen "$cell $vecs [expr {[string match "of it *" $qty] ? "of it" : $qty}]" 1 }
            foreach T $ramps fig $vals {
                set e "Bennett $cell $vname $qty at $T ns"
                set sims {}
                foreach i $vecs {
                    if {![dict exists $R bennett $cell $i $T]} { set sims {}; break }
                    set b [dict get $R bennett $cell $i $T]
                    if {$parts eq "residual"} {
                        lappend sims [dict get $b y]
                    } else {
                        lappend sims [expr {[tcl::mathop::+ 0.0 {*}[lmap w $parts {bn_ben_energy $b $w}]] * 1e15}]
                    }
                }
                if {![llength $sims]} { lappend recs [bn_bad bennett $e "not simulated"]; continue }
                set sim [expr {[tcl::mathop::+ {*}$sims] / [llength $sims]}]
                set kind [expr {$parts eq "residual" ? "Bennett residual" : ($parts eq "total" ? "Bennett dissipated fJ" : "Bennett of it PC + NC fJ")}]
                lappend recs [bn_rec $kind $e [expr {$parts eq "residual" ? "ben_resid" : "ben_energy"}] $fig $sim]
            }
        }
        foreach cell $cells {
            set c [bn_cell $cell]
            foreach i [dict get $c vectors] {
                foreach qty {{dissipated fJ} {of it} {residual V(Y) V}} {
                    set vn [bn_vecname [dict get $c inputs] [bn_bits $i [llength [dict get $c inputs]]]]
                    if {![dict exists $seen "$cell $i $qty"]} {
                        lappend recs [bn_bad bennett "Bennett $cell $vn $qty[expr {$qty eq "of it" ? " (clocks) fJ" : ""}]" "no row"]
                    }
                }
            }
        }
    }
    # 3. minimum-energy ramps
    set mt [lmap t $tabs { expr {[lrange [dict get $t header] 0 2] eq {cell vector {minimum-energy ramp ns}} ? $t : [continue]} }]
    if {[llength $mt] != 1} {
        lappend recs [bn_bad minimum "minimum-energy table" "[llength $mt] tables | cell | vector | minimum-energy ramp ns | energy fJ |"]
    } else {
        set seen [dict create]
        foreach row [dict get [lindex $mt 0] rows] {
            lassign $row cell vname T fig
            set e "minimum $cell $vname"
            if {$cell ni $cells || [set i [bn_vecname_index [bn_cell $cell] $vname]] < 0} {
                lappend recs [bn_bad minimum $e "not a logic cell and valid vector"]; continue
            }
            dict set seen "$cell $i" 1
            set ks [lmap f [list 1 $bn(min_short) $bn(min_long)] { bn_key [expr {$T * $f}] }]
            if {![string is double -strict $T] || ![dict exists $R bennett $cell $i [lindex $ks 0]]} {
                lappend recs [bn_bad minimum $e "ramp $T ns not simulated"]; continue
            }
            set E [lmap k $ks { expr {[bn_ben_energy [dict get $R bennett $cell $i $k] total] * 1e15} }]
            lappend recs [bn_rec "minimum energy" "$e energy fJ at $T ns" min_energy $fig [lindex $E 0]]
            foreach k [lrange $ks 1 end] Es [lrange $E 1 end] {
                # the neighbours may not lie below the reported minimum beyond the gate's limit
                set ok [bn_not_below $Es $fig]
                lappend recs [list $ok "minimum ramp" "$e: energy at $k ns not below the minimum" >= $fig $Es [bn_limit min_side $fig $fig]]
            }
        }
        foreach cell $cells {
            set c [bn_cell $cell]
            foreach i [dict get $c vectors] {
                set vn [bn_vecname [dict get $c inputs] [bn_bits $i [llength [dict get $c inputs]]]]
                if {![dict exists $seen "$cell $i"]} { lappend recs [bn_bad minimum "minimum $cell $vn" "no row"] }
            }
        }
    }
    # 4. parked and full-rail leakage (tt)
    # (the first table | cell | supplies | vector | leakage pW | must hold every row; later tables that start
    # with these columns, such as the leakage break-down, are compared on their leakage column)
    # supplies: "full rails", or the clocks parked: "PC = NC = 0.9 V" (any cell) or the cell's own clock pins
    # ("PC1 = NC1 = PC2 = NC2 = 0.9 V")
    set pt [lmap t $tabs { expr {[lrange [dict get $t header] 0 3] eq {cell supplies vector {leakage pW}} ? $t : [continue]} }]
    if {![llength $pt]} {
        lappend recs [bn_bad parked "parked-leakage table" "no table | cell | supplies | vector | leakage pW |"]
    } else {
        set seen [dict create]
        set half [expr {[dict get $::ox_corners(tt) vdd] * $::ox_bennett(rest_v_fraction)}]
        set rows [dict get [lindex $pt 0] rows]
        set nfirst [llength $rows]
        foreach t [lrange $pt 1 end] { lappend rows {*}[dict get $t rows] }
        set nrow 0
        foreach row $rows {
            lassign $row name sup vname fig
            set first [expr {[incr nrow] <= $nfirst}]
            set e "leakage $name $sup $vname[expr {$first ? "" : " (break-down table)"}]"
            if {[catch {bn_cell $name} c]} { lappend recs [bn_bad parked $e "unknown cell"]; continue }
            set i [bn_vecname_index $c $vname]
            if {$sup eq "full rails"} {
                set key [list leak $name tt]; set kind "full-rail leakage"; set gate rep_leak; set mode full
            } elseif {[regexp {^((?:[A-Z]+[0-9]* = )+)([0-9.]+) V$} $sup - names v]} {
                set key [list parked $name]; set kind "parked leakage"; set gate parked; set mode parked
                set names [lmap x [split [string trim $names] =] { expr {[string trim $x] eq "" ? [continue] : [string trim $x]} }]
                if {$names ne {PC NC} && $names ne [concat {*}[dict get $c phases]]} {
                    lappend recs [bn_bad $kind $e "clocks '[join $names { = }]' are not PC = NC nor the cell's [join [concat {*}[dict get $c phases]] { = }]"]
                }
                if {abs($v - $half) > [bn_quantum $v]} { lappend recs [bn_bad $kind $e "clocks at $v V, not [bn_num $half] V"] }
            } else { lappend recs [bn_bad parked $e "supplies '$sup'"]; continue }
            if {$first && $i >= 0} { dict set seen "$name $mode $i" 1 }
            if {$i < 0 || ![dict exists $R {*}$key]} { lappend recs [bn_bad $kind $e "not simulated (not a valid vector?)"]; continue }
            lappend recs [bn_rec $kind $e $gate $fig [expr {[lindex [dict get $R {*}$key] $i] * 1e12}]]
        }
        set need {}
        foreach cell $cells { lappend need [list $cell parked] [list $cell full] }
        foreach k {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} { lappend need [list $k full] }
        foreach nd $need {
            lassign $nd name mode
            set c [bn_cell $name]
            set in [dict get $c inputs]
            foreach i [dict get $c vectors] {
                set vn [bn_vecname $in [bn_bits $i [llength $in]]]
                if {![dict exists $seen "$name $mode $i"]} {
                    lappend recs [bn_bad parked "leakage $name [expr {$mode eq "full" ? "full rails" : "clocks at [bn_fmt_v $half] V"}] $vn" "no row"]
                }
            }
        }
    }
    return $recs
}
# What the report's Bennett quantity QTY of cell C sums: "residual" for `residual V(Y) V`, else a list of
# bn_ben_energy parts: `dissipated fJ` -> total; `of it N + N ... fJ` -> the named sources: PC + NC (every
# clock, whatever the cell's clock pins are called; for a level-0 cell its data inputs too, the energy of
# such a cell by issue 7), all of a cell's clock pins (clocks), one clock pair (pair_J), and a level-0 cell's
# data inputs (all of them: data). Errors on anything else.
proc bn_ben_quantity {c qty} {
    if {$qty eq "residual V(Y) V"} { return residual }
    if {$qty eq "dissipated fJ"} { return total }
    if {![regexp {^of it (.+) fJ$} $qty - names]} { error "quantity '$qty' is not one the bench measures" }
    set names [lmap x [split $names +] {string trim $x}]
    set ph [dict get $c phases]
    set all [concat {*}$ph]
    set parts {}
    if {"PC" in $names && "NC" in $names && "PC" ni $all} {
        # PC + NC for a cell with numbered clocks: every clock
        set names [lmap x $names { expr {$x in {PC NC} ? [continue] : $x} }]
        lappend parts clocks
    } elseif {[llength [lmap x $all { expr {$x in $names ? $x : [continue]} }]] == [llength $all]} {
        set names [lmap x $names { expr {$x in $all ? [continue] : $x} }]
        lappend parts clocks
    } else {
        for {set j 0} {$j < [llength $ph]} {incr j} {
            lassign [lindex $ph $j] p n
            if {$p in $names && $n in $names} {
                set names [lmap x $names { expr {$x in [list $p $n] ? [continue] : $x} }]
                lappend parts pair_[expr {$j + 1}]
            }
        }
    }
    set data [expr {[dict get $c depth] == 0 ? [bn_data_inputs $c] : {}}]
    if {[llength $data] && [llength [lmap x $data { expr {$x in $names ? $x : [continue]} }]] == [llength $data]} {
        set names [lmap x $names { expr {$x in $data ? [continue] : $x} }]
        lappend parts data
    } elseif {[llength $data] && $parts eq "clocks" && ![llength $names]} {
        # a level-0 cell's energy is that of its data inputs and its clocks (issue 7; the report says so):
        # its "PC + NC" counts the data-input sources too
        lappend parts data
    }
    if {[llength $names] || ![llength $parts]} { error "quantity '$qty': '[join $names { + }]' is not a set of sources the bench measures (clock pairs, all clocks, a level-0 cell's data inputs)" }
    return $parts
}
proc bn_fmt_v {v} { return [format %g $v] }
# One-sided gate min_side: simulated energy ES may not lie below the reported minimum FIG (text) by more
# than the gate's limit.
proc bn_not_below {Es fig} {
    expr {[string is double -strict $fig] && $Es >= $fig - [bn_limit min_side $fig $fig]}
}

# Worst |deviation| / limit and worst relative deviation per gate of RECS: dict gate -> {n worst_rel worst_frac}.
proc bn_agreement {recs} {
    set g [dict create]
    foreach r $recs {
        lassign $r ok kind entry gate fig sim lim
        if {$gate in {- = <= >=} || ![string is double -strict $fig] || ![string is double -strict $sim]} continue
        # (relative deviation of a value within its own limit of zero, as the level-0 mux's clock energy: none)
        set rel [expr {abs($sim) > $lim ? abs($fig - $sim) / abs($sim) : 0}]
        set frac [expr {$lim > 0 ? abs($fig - $sim) / $lim : 0}]
        if {![dict exists $g $gate]} { dict set g $gate [list 0 0 0 ""] }
        lassign [dict get $g $gate] n wr wf we
        if {$rel > $wr} { set wr $rel; set we $entry }
        dict set g $gate [list [incr n] $wr [expr {max($wf, $frac)}] $we]
    }
    return $g
}
