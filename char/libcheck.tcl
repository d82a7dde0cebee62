# oxrail Liberty reading and comparison (tclsh procs).
#
#   ox_lib_parse FILE            -> flat dict key -> value; keys are group paths such as
#                                   library(x)/cell(c)#0/pin(Y)#0/timing()#0/cell_rise(del_7x7)#0/values
#                                   (#k numbers repeated groups/attributes of the same name in order)
#   ox_lib_compare REF NEW       -> list of mismatches (empty when NEW matches REF): every attribute and
#                                   group of one must be in the other; numbers within 1 % (times in
#                                   cell_rise/cell_fall/rise_transition/fall_transition tables: 1 % or
#                                   0.5 ps, the larger); other text exactly equal
#   ox_lib_table FLAT CELL PIN RELATED TABLE ?PG? ?WHEN? -> {index_1 index_2 rows} of one timing/power
#                                   table (a power table: the internal_power group of related_pg_pin PG,
#                                   default the first group of that related pin; WHEN: the group of that
#                                   `when` exactly, default the first)
#   ox_lib_timing_groups FLAT    -> every timing group of an output pin: cell pin related when sdf_cond sense
#   ox_lib_interp TABLE SLEW LOAD -> bilinear interpolation (linear extrapolation outside the grid)
#   ox_lib_form FLAT CELL SPEC   -> the ways cell CELL of a parsed Liberty departs from the form its spec
#                                   (char/charlib.tcl ox_spec_oxrail) asks for (empty when it holds): see below

proc ox_lib_tokens {file} {
    if {![file readable $file]} { error "$file: no such Liberty file" }
    set t [ox_read $file]
    regsub -all {/\*.*?\*/} $t " " t
    regsub -all {\\\r?\n} $t " " t
    regsub -all {//[^\n]*} $t " " t
    return [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"]+} $t]
}

proc ox_lib_parse {file} {
    set toks [ox_lib_tokens $file]
    set ::ox_lp_i 0
    set flat [dict create]
    ox_lib_parse_body $file $toks "" flat 1
    if {$::ox_lp_i < [llength $toks]} {
        error "$file: unexpected '[lindex $toks $::ox_lp_i]' after the library group"
    }
    if {![dict size $flat]} { error "$file: no Liberty content" }
    return $flat
}

proc ox_lib_unq {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

proc ox_lib_parse_body {file toks path flatvar top} {
    upvar 1 $flatvar flat
    set seen [dict create]
    set n [llength $toks]
    while {$::ox_lp_i < $n} {
        set name [lindex $toks $::ox_lp_i]
        if {$name eq "\}"} {
            if {$top} { error "$file: unbalanced '\}'" }
            incr ::ox_lp_i
            return
        }
        if {$name in {( ) : ; ,}} { error "$file: unexpected '$name' in $path" }
        set nx [lindex $toks [expr {$::ox_lp_i + 1}]]
        if {$nx eq ":"} {
            set val [lindex $toks [expr {$::ox_lp_i + 2}]]
            set k [expr {$::ox_lp_i + 3}]
            # values such as "1 ns" or expressions: collect up to ';'
            while {$k < $n && [lindex $toks $k] ne ";"} {
                if {[lindex $toks $k] in {\{ \}}} { error "$file: attribute $name in $path lacks ';'" }
                append val " " [lindex $toks $k]; incr k
            }
            if {$k >= $n} { error "$file: attribute $name in $path lacks ';'" }
            set key [ox_lib_key $path $name seen]
            dict set flat $key [ox_lib_unq $val]
            set ::ox_lp_i [expr {$k + 1}]
        } elseif {$nx eq "("} {
            set k [expr {$::ox_lp_i + 2}]
            set args {}
            while {$k < $n && [lindex $toks $k] ne ")"} {
                set a [lindex $toks $k]
                if {$a ne ","} { lappend args [ox_lib_unq $a] }
                incr k
            }
            if {$k >= $n} { error "$file: '$name (' not closed in $path" }
            incr k
            set after [lindex $toks $k]
            if {$after eq "\{"} {
                set key [ox_lib_key $path "$name\([join $args ,]\)" seen]
                dict set flat $key "{group}"
                set ::ox_lp_i [expr {$k + 1}]
                ox_lib_parse_body $file $toks $key flat 0
                if {$top} { return }
            } else {
                set key [ox_lib_key $path $name seen]
                dict set flat $key [join $args ", "]
                set ::ox_lp_i [expr {$after eq ";" ? $k + 1 : $k}]
            }
        } else {
            error "$file: cannot read '$name [lindex $toks [expr {$::ox_lp_i + 1}]]' in $path"
        }
    }
    if {!$top} { error "$file: group $path not closed" }
}

proc ox_lib_key {path name seenvar} {
    upvar 1 $seenvar seen
    set k [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
    dict set seen $name [expr {$k + 1}]
    return [expr {$path eq "" ? "$name#$k" : "$path/$name#$k"}]
}

# Numbers of a value, or "" when it is not purely numeric.
proc ox_lib_numbers {v} {
    set out {}
    foreach w [split [string map {, " " \" " "} $v]] {
        if {$w eq ""} continue
        if {![string is double -strict $w]} { return "" }
        lappend out $w
    }
    return $out
}

proc ox_lib_is_time {key} {
    return [regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)\([^/]*#\d+/values#\d+$} $key]
}

proc ox_lib_compare {ref new} {
    set a [ox_lib_parse $ref]
    set b [ox_lib_parse $new]
    set out {}
    foreach k [dict keys $a] {
        if {![dict exists $b $k]} { lappend out "$k: in $ref, missing from $new"; continue }
        set va [dict get $a $k]; set vb [dict get $b $k]
        if {$va eq $vb} continue
        set na [ox_lib_numbers $va]; set nb [ox_lib_numbers $vb]
        if {$na eq "" || $nb eq ""} {
            lappend out "$k: '$va' in $ref, '$vb' in $new"; continue
        }
        if {[llength $na] != [llength $nb]} {
            lappend out "$k: [llength $na] numbers in $ref, [llength $nb] in $new"; continue
        }
        set time [ox_lib_is_time $k]
        set i 0
        foreach x $na y $nb {
            set d [expr {abs($y - $x)}]
            set lim [expr {0.01 * abs($x)}]
            if {$time && $lim < 0.0005} { set lim 0.0005 }
            if {$d > $lim + 1e-15} {
                lappend out [format "%s\[%d\]: %s in %s, %s in %s (%s)" $k $i $x $ref $y $new \
                    [expr {$time ? "limit 1 % or 0.5 ps" : "limit 1 %"}]]
            }
            incr i
        }
    }
    foreach k [dict keys $b] {
        if {![dict exists $a $k]} { lappend out "$k: in $new, missing from $ref" }
    }
    return $out
}

# The name of the library of the parsed Liberty FLAT.
proc ox_lib_name {flat} {
    foreach k [dict keys $flat {library(*)#0}] { if {[regexp {^library\(([^/]*)\)#0$} $k - lib]} { return $lib } }
    return ""
}
# Every timing group of every cell's output pin in the parsed Liberty FLAT, in file order: a dict each,
# cell pin related when sdf_cond sense ("" for an attribute the group does not have).
proc ox_lib_timing_groups {flat} {
    set out {}
    set re {^library\([^/]*\)#0/cell\(([^/]*)\)#0/pin\(([^/]*)\)#0/timing\(\)#\d+/related_pin#0$}
    foreach key [dict keys $flat *timing()#*/related_pin#0] {
        if {![regexp $re $key - cell pin]} continue
        set g [string range $key 0 end-[string length /related_pin#0]]
        set d [dict create cell $cell pin $pin related [dict get $flat $key]]
        foreach a {when sdf_cond timing_sense} k {when sdf_cond sense} {
            dict set d $k [expr {[dict exists $flat $g/$a#0] ? [dict get $flat $g/$a#0] : ""}]
        }
        lappend out $d
    }
    return $out
}
# The groups KIND (timing, internal_power) under group path BASE of the parsed Liberty FLAT related to PIN.
proc ox_lib_groups_of {flat base kind pin} {
    set out {}
    foreach key [dict keys $flat "$base/$kind\\(\\)#*/related_pin#0"] {
        if {[dict get $flat $key] eq $pin} { lappend out [regsub {/related_pin#0$} $key ""] }
    }
    return $out
}
# The `when` of group G in FLAT, its literals put in the order of INPUTS ("" when it has none), so that
# "!A1&A0" and "A0&!A1" name one state.
proc ox_lib_when_of {flat g inputs} {
    if {![dict exists $flat $g/when#0]} { return "" }
    set lits [lmap l [split [dict get $flat $g/when#0] &] {string trim $l}]
    join [lsort -command [list apply {{inputs a b} {
        expr {[lsearch -exact $inputs [string trimleft $a !]] - [lsearch -exact $inputs [string trimleft $b !]]}
    }} $inputs] $lits] &
}
proc ox_lib_in {when} { expr {$when eq "" ? "" : " when \"$when\""} }
proc ox_lib_whens {want} { join [lmap w [dict keys $want] {expr {$w eq "" ? "(none)" : "\"$w\""}}] ", " }

# Table of CELL/PIN for RELATED pin: TABLE is cell_rise, cell_fall, rise_transition, fall_transition
# (timing group) or rise_power, fall_power (internal_power group).
proc ox_lib_table {flat cell pin related table {pg ""} {when "*"}} {
    set grp [expr {$table in {rise_power fall_power} ? "internal_power" : "timing"}]
    foreach key [dict keys $flat] {
        if {[regexp "^library\\(\[^/\]*\\)#0/cell\\($cell\\)#0/pin\\($pin\\)#0/($grp\\(\\)#\\d+)/related_pin#0\$" $key - g]
            && [dict get $flat $key] eq $related} {
            set base [regsub {/related_pin#0$} $key ""]
            if {$pg ne "" && !([dict exists $flat $base/related_pg_pin#0] && [dict get $flat $base/related_pg_pin#0] eq $pg)} continue
            set w [expr {[dict exists $flat $base/when#0] ? [dict get $flat $base/when#0] : ""}]
            if {$when ne "*" && $w ne $when} continue
            foreach k2 [dict keys $flat "$base/$table\\(*\\)#0/values#0"] {
                set t [regsub {/values#0$} $k2 ""]
                set i1 [ox_lib_numbers [dict get $flat $t/index_1#0]]
                set i2 [ox_lib_numbers [dict get $flat $t/index_2#0]]
                set vals [ox_lib_numbers [dict get $flat $t/values#0]]
                set rows {}
                for {set r 0} {$r < [llength $i1]} {incr r} {
                    lappend rows [lrange $vals [expr {$r * [llength $i2]}] [expr {($r + 1) * [llength $i2] - 1}]]
                }
                return [list $i1 $i2 $rows]
            }
        }
    }
    error "no $table table for $cell/$pin related to $related[expr {$pg ne "" ? " and to $pg" : ""}][expr {$when ni {* ""} ? " when $when" : ""}]"
}

proc ox_lib_seg {idx x} {
    set n [llength $idx]
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set x0 [lindex $idx $k]; set x1 [lindex $idx [expr {$k + 1}]]
    return [list $k [expr {($x - $x0) / double($x1 - $x0)}]]
}

proc ox_lib_interp {table slew load} {
    lassign $table i1 i2 rows
    lassign [ox_lib_seg $i1 $slew] r u
    lassign [ox_lib_seg $i2 $load] c v
    set r1 [expr {$r + 1}]; set c1 [expr {$c + 1}]
    set a [lindex $rows $r $c]; set b [lindex $rows $r $c1]
    set d [lindex $rows $r1 $c]; set e [lindex $rows $r1 $c1]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $d + $v * $e)}]
}

# The form of cell CELL in the parsed Liberty FLAT against its SPEC (inputs, func, phases, complements,
# vectors, depth). Returns the departures (empty when it holds):
#  - every pg pin of the cell in the library's voltage_map;
#  - pg_pins exactly: each power clock PCk primary_power, NCk primary_ground (voltage_name the pin itself),
#    VDD nwell, VSS pwell;
#  - inputs related to level 1's clocks (related_power_pin PC/PC1, related_ground_pin NC/NC1), Y to the
#    last level's (PC/PC2 ...); Y's function the spec's;
#  - leakage_power "when"s: exactly one per valid input vector (a vector with a complement pair equal is
#    not one), each naming every input once;
#  - timing: one group per arc state of each input (char/charlib.tcl ox_arc_states: a valid side state in
#    which it switches Y, a pin with a complement partner switching with it), with that state's
#    timing_sense; no `when` for an input of one arc state, the state's `when` (any literal order) and
#    sdf_cond for an input of several; none for an input that never switches Y;
#  - internal_power: per arc state (its `when`), exactly one group per power clock (related_pg_pin PC, or
#    PC1 and PC2).
proc ox_lib_form {flat cell spec} {
    set out {}
    set L "library([ox_lib_name $flat])#0"
    set C "$L/cell($cell)#0"
    if {![dict exists $flat $C]} { return [list "$cell: no such cell in the library"] }
    set inputs [dict get $spec inputs]
    set phases [dict get $spec phases]
    set pgwant [dict create]
    foreach pair $phases {
        dict set pgwant [lindex $pair 0] primary_power
        dict set pgwant [lindex $pair 1] primary_ground
    }
    dict set pgwant VDD nwell
    dict set pgwant VSS pwell
    # voltage_map of the library
    set vmap {}
    foreach k [dict keys $flat "$L/voltage_map#*"] { lappend vmap [string trim [lindex [split [dict get $flat $k] ,] 0]] }
    dict for {p t} $pgwant {
        if {$p ni $vmap} { lappend out "$cell: pg_pin $p has no voltage_map in the library (voltage_map: $vmap)" }
    }
    # pg_pins
    set pghave [dict create]
    foreach k [dict keys $flat "$C/pg_pin(*)#*"] {
        if {![regexp {/pg_pin\(([^/]*)\)#(\d+)$} $k - p nth]} continue
        if {$nth > 0 || [dict exists $pghave $p]} { lappend out "$cell: pg_pin $p twice"; continue }
        set t [expr {[dict exists $flat $k/pg_type#0] ? [dict get $flat $k/pg_type#0] : ""}]
        dict set pghave $p $t
        set vn [expr {[dict exists $flat $k/voltage_name#0] ? [dict get $flat $k/voltage_name#0] : ""}]
        if {$vn ne $p} { lappend out "$cell: pg_pin $p voltage_name '$vn', want '$p'" }
    }
    dict for {p t} $pgwant {
        if {![dict exists $pghave $p]} { lappend out "$cell: no pg_pin $p ($t)"; continue }
        if {[dict get $pghave $p] ne $t} { lappend out "$cell: pg_pin $p pg_type [dict get $pghave $p], want $t" }
    }
    dict for {p t} $pghave {
        if {![dict exists $pgwant $p]} { lappend out "$cell: pg_pin $p ($t) is not a pin of the cell's clocks or bias" }
    }
    if {![llength $inputs]} { return $out }
    # related power pins
    set attr {{pin a} {
        upvar 1 flat flat C C
        set k "$C/pin($pin)#0/$a#0"
        expr {[dict exists $flat $k] ? [dict get $flat $k] : ""}
    }}
    foreach pin [concat $inputs Y] {
        if {![dict exists $flat "$C/pin($pin)#0"]} { lappend out "$cell: no pin $pin"; continue }
        set pair [expr {$pin eq "Y" ? [lindex $phases end] : [lindex $phases 0]}]
        foreach a {related_power_pin related_ground_pin} want $pair {
            set have [apply $attr $pin $a]
            if {$have ne $want} {
                lappend out "$cell: pin $pin $a '$have', want '$want' ([expr {$pin eq "Y" ? "the output stage's clocks" : "level 1's clocks"}])"
            }
        }
    }
    set func [apply $attr Y function]
    if {$func ne [dict get $spec func]} { lappend out "$cell: Y function '$func', want '[dict get $spec func]'" }
    # leakage whens: the valid vectors, each once
    set n [llength $inputs]
    set valid [dict create]
    foreach i [ox_valid_vectors $inputs [dict get $spec complements]] { dict set valid [ox_vector_bits $i $n] 0 }
    foreach k [dict keys $flat "$C/leakage_power()#*/when#0"] {
        set w [dict get $flat $k]
        set bits [lrepeat $n ""]
        set bad ""
        foreach lit [split $w &] {
            set lit [string trim $lit]
            set neg [expr {[string index $lit 0] eq "!"}]
            set p [string trimleft $lit !]
            set j [lsearch -exact $inputs $p]
            if {$j < 0} { set bad "names $p, not an input"; break }
            if {[lindex $bits $j] ne ""} { set bad "names $p twice"; break }
            lset bits $j [expr {$neg ? 0 : 1}]
        }
        if {$bad eq "" && "" in $bits} { set bad "does not name every input ($inputs)" }
        if {$bad ne ""} { lappend out "$cell: leakage when \"$w\" $bad"; continue }
        if {![dict exists $valid $bits]} {
            lappend out "$cell: leakage when \"$w\" is not a valid input vector (complement pairs: [dict get $spec complements])"
            continue
        }
        if {[dict get $valid $bits]} { lappend out "$cell: leakage when \"$w\" twice"; continue }
        dict set valid $bits 1
    }
    dict for {bits seen} $valid {
        if {!$seen} {
            set t {}
            foreach p $inputs b $bits { lappend t [expr {$b ? $p : "!$p"}] }
            lappend out "$cell: no leakage_power for the valid vector \"[join $t &]\""
        }
    }
    # timing arcs: one per arc state of each input (ox_arc_states), with its `when` where there are several
    set pcs [lmap pair $phases {lindex $pair 0}]
    foreach pin $inputs {
        set want {}
        foreach st [ox_arc_states $spec $pin] { dict set want [ox_arc_when $spec $pin $st] [dict get $st sense] }
        set groups [ox_lib_groups_of $flat "$C/pin(Y)#0" timing $pin]
        if {![dict size $want]} {
            if {[llength $groups]} { lappend out "$cell: timing related to $pin, which never switches Y" }
            continue
        }
        set seen {}
        foreach g $groups {
            set w [ox_lib_when_of $flat $g $inputs]
            if {![dict exists $want $w]} {
                lappend out "$cell: $pin->Y timing when \"$w\": not a state in which $pin switches Y (want [ox_lib_whens $want])"
                continue
            }
            if {$w in $seen} { lappend out "$cell: $pin->Y timing when \"$w\" twice"; continue }
            lappend seen $w
            set sense [expr {[dict exists $flat $g/timing_sense#0] ? [dict get $flat $g/timing_sense#0] : ""}]
            if {$sense ne [dict get $want $w]} { lappend out "$cell: $pin->Y[ox_lib_in $w] timing_sense '$sense', want [dict get $want $w]" }
            set sdf [expr {[dict exists $flat $g/sdf_cond#0] ? [dict get $flat $g/sdf_cond#0] : ""}]
            if {$w ne "" && $sdf ne [ox_sdf_cond $w]} { lappend out "$cell: $pin->Y[ox_lib_in $w] sdf_cond '$sdf', want '[ox_sdf_cond $w]'" }
        }
        dict for {w -} $want {
            if {$w ni $seen} { lappend out "$cell: no $pin->Y timing[ox_lib_in $w]" }
        }
        # internal_power: per arc state, one group per power clock
        dict for {w -} $want {
            set pgs {}
            foreach g [ox_lib_groups_of $flat "$C/pin(Y)#0" internal_power $pin] {
                if {[ox_lib_when_of $flat $g $inputs] ne $w} continue
                lappend pgs [expr {[dict exists $flat $g/related_pg_pin#0] ? [dict get $flat $g/related_pg_pin#0] : "(none)"}]
            }
            if {[lsort $pgs] ne [lsort $pcs]} {
                lappend out "$cell: $pin->Y[ox_lib_in $w] internal_power related_pg_pin {[lsort $pgs]}, want one per power clock {[lsort $pcs]}"
            }
        }
    }
    return $out
}
