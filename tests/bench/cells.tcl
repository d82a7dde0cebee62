# oxrail tests/bench: the cells of the independent benches (sourced by simulate.tcl): their netlists and
# pins, function.txt, power clock pairs, the kit's functions, a Liberty function evaluator, valid vectors,
# and the side states and arc states of every input. Shares no code with char/ or scripts/sim.tcl (see
# simulate.tcl's header for what it uses of the project).

# ---------------------------------------------------------------------------------------------------
# Cells, functions, vectors, side states and arc states
# ---------------------------------------------------------------------------------------------------
set bn_cache [dict create]

proc bn_kit_spice {} { return [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] }
# The model include of the kit's section SECTION (scripts/spice_models.tcl).
proc bn_models {section} { return [ox_spice_models_include $section] }

# The text of SPICE netlist FILE with its continuation lines joined (read once a run).
proc bn_netlist_text {file} {
    global bn_cache
    if {![dict exists $bn_cache text $file]} {
        if {![file readable $file]} { error "$file: no such netlist" }
        dict set bn_cache text $file [regsub -all {\n\+} [ox_read $file] " "]
    }
    return [dict get $bn_cache text $file]
}
# Pins of subcircuit CELL in spice FILE, in order.
proc bn_subckt_pins {file cell} {
    set t [bn_netlist_text $file]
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

# Complement partner of input PIN of cell C, "" when it has none (it switches with PIN, the other way).
proc bn_partner {c pin} { expr {[dict exists [dict get $c comp] $pin] ? [dict get $c comp $pin] : ""} }

# Side states of input PIN of cell C: the valid vectors with PIN = 0 (and its partner = 1), in vector
# order, as vector indices. Each names the levels the other inputs hold while PIN (with its partner)
# switches; Y switches in some (the arc states), not in others.
proc bn_sides {c pin} {
    set in [dict get $c inputs]
    set n [llength $in]
    set k [lsearch -exact $in $pin]
    set kq [lsearch -exact $in [bn_partner $c $pin]]
    set out {}
    foreach i [dict get $c vectors] {
        set b [bn_bits $i $n]
        if {[lindex $b $k] == 0 && ($kq < 0 || [lindex $b $kq] == 1)} { lappend out $i }
    }
    return $out
}

# Input PIN of cell C in side state VEC (an entry of bn_sides): dict
#   side       the vector's bits (PIN 0, its partner 1)
#   partner    PIN's complement pin, or ""
#   sense      Y's sense as PIN rises: positive_unate, negative_unate, or "" when Y does not switch
#   ydir_rise  Y's edge as PIN rises: rise, fall, or ""
#   when       the other inputs (PIN and its partner left out) in input order, `!` for 0, joined by &
# (cached: the comparisons ask for it per entry).
proc bn_state {c pin vec} {
    global bn_cache
    set key [list state [dict get $c name] $pin $vec]
    if {[dict exists $bn_cache {*}$key]} { return [dict get $bn_cache {*}$key] }
    set in [dict get $c inputs]
    set n [llength $in]
    set k [lsearch -exact $in $pin]
    set partner [bn_partner $c $pin]
    set kq [lsearch -exact $in $partner]
    set b0 [bn_bits $vec $n]
    if {$k < 0 || [lindex $b0 $k] != 0 || ($kq >= 0 && [lindex $b0 $kq] != 1) || ![bn_valid $c $b0]} {
        error "bench: vector $vec of [dict get $c name] is not a side state of its input $pin"
    }
    set b1 [lreplace $b0 $k $k 1]
    if {$kq >= 0} { set b1 [lreplace $b1 $kq $kq 0] }
    set y0 [bn_func_eval [dict get $c func] $in $b0]
    set y1 [bn_func_eval [dict get $c func] $in $b1]
    set sw [expr {$y0 != $y1}]
    set others [lmap p $in b $b0 { expr {$p eq $pin || $p eq $partner ? [continue] : ($b ? $p : "!$p")} }]
    set st [dict create side $b0 partner $partner when [join $others &] \
        sense [expr {!$sw ? "" : ($y1 ? "positive_unate" : "negative_unate")}] \
        ydir_rise [expr {!$sw ? "" : ($y1 ? "rise" : "fall")}]]
    dict set bn_cache {*}$key $st
    return $st
}
# Arc states of input PIN of cell C: its side states in which Y switches, in vector order.
proc bn_arc_states {c pin} {
    lmap v [bn_sides $c $pin] { expr {[dict get [bn_state $c $pin $v] sense] eq "" ? [continue] : $v} }
}
# timing_sense of one timing group covering the arc states VECS of PIN: their common sense, or non_unate.
proc bn_cover_sense {c pin vecs} {
    set s [lsort -unique [lmap v $vecs {dict get [bn_state $c $pin $v] sense}]]
    expr {[llength $s] == 1 ? [lindex $s 0] : "non_unate"}
}
# The arc state of input PIN of cell C that a `when` W names (its other inputs, any literal order; a
# complement pin left out takes its partner's complement, as in a leakage `when`): the side vector index,
# or -1 when W names no arc state of PIN (an unknown input, one named twice, PIN or its partner named, an
# input left out, an invalid vector, or a state in which Y does not switch).
proc bn_when_state {c pin w} {
    set val [dict create $pin 0]
    set partner [bn_partner $c $pin]
    if {$partner ne ""} { dict set val $partner 1 }
    foreach l [split [string map {" " ""} $w] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $l - neg p] || $p ni [dict get $c inputs] || [dict exists $val $p]} { return -1 }
        dict set val $p [expr {$neg eq "" ? 1 : 0}]
    }
    set i [bn_assign_index $c $val]
    expr {$i >= 0 && $i in [bn_arc_states $c $pin] ? $i : -1}
}

