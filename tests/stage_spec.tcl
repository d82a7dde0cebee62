# Stage spec: the project's own files carry every value of the sign-off spec
# ../shared/spec/signoff.tcl (read, never copied: the project's files are written directly, not generated from it):
#   tech/signoff.tcl          ox_corners (name, models, temp, vdd, rc), ox_limit, ox_conv, ox_bennett
#   block/oxrail.sdc          clock, input/output delay, input transition, load, derates, design limits
#   views/oxrail__<corner>.lib   per spec corner: nom_temperature, nom_voltage, operating_conditions,
#                             thresholds, units, default_max_transition, default_max_capacitance,
#                             default_max_fanout (the spec's Liberty defaults, spec_limit's comment)
# Numbers compare numerically (1.80 equals 1.8), lists element by element, words exactly. Each
# mismatch names the file, the key and both values.
# Each pin's own limit is no library value: the spec (spec_limit's comment) allows a pin a tighter
# max_transition or max_capacitance than the library's where its cell cannot meet the library's,
# never a looser one. So every input pin must carry a max_transition and every output pin a
# max_capacitance, and each max_transition, max_capacitance or max_fanout a pin carries must lie in
# (0, spec_limit]: a looser one, 0, a negative or a word fails naming the cell, pin and value.
# The spec and tech/signoff.tcl are sourced in a safe child interpreter; the SDC is read there too,
# with its commands recorded, not run.
# Gate cases (build/tests/spec): copies with one value moved just past equality (or past a pin's
# ceiling, or to 0 or below) each fail with exactly one new mismatch naming file, key and both
# values; the same value written differently but equal, or a tighter pin limit (just inside), adds
# none. Bad input (a missing spec, a Tcl error) is an error naming the file.

source [file join $ox_root scripts lef.tcl]
set spec_file [file normalize [file join $ox_root .. shared spec signoff.tcl]]
set spec_dir [ox_scratch spec]

# A path for messages: relative to the project (../ for its parent folder, where shared/ is).
proc ox_spec_rel {f} {
    set f [file normalize $f]
    if {[string first $::ox_root/ $f] == 0} { return [string range $f [string length $::ox_root/] end] }
    set up [file dirname $::ox_root]/
    if {[string first $up $f] == 0} { return ../[string range $f [string length $up] end] }
    return $f
}

# Source the Tcl FILE in a fresh safe interpreter. Returns a dict: variable -> {array {k v ...}}
# or {scalar value}, for the variables the file set.
proc ox_spec_source {file} {
    if {![file exists $file]} { error "[ox_spec_rel $file] is missing" }
    if {[catch {ox_read $file} text]} { error "[ox_spec_rel $file]: cannot be read: $text" }
    set i [interp create -safe]
    set before [$i eval {info globals}]
    set rc [catch {$i eval $text} err]
    set out [dict create]
    if {!$rc} {
        foreach v [$i eval {info globals}] {
            if {$v in $before} continue
            if {[$i eval [list array exists $v]]} {
                dict set out $v [list array [$i eval [list array get $v]]]
            } else {
                dict set out $v [list scalar [$i eval [list set ::$v]]]
            }
        }
    }
    interp delete $i
    if {$rc} { error "[ox_spec_rel $file]: not plain Tcl arrays: $err" }
    return $out
}

# Array NAME of a loaded file as a dict; error naming FILE when it is not there.
proc ox_spec_array {vars file name} {
    if {![dict exists $vars $name] || [lindex [dict get $vars $name] 0] ne "array"} {
        error "[ox_spec_rel $file]: no array $name"
    }
    return [lindex [dict get $vars $name] 1]
}

# The spec's arrays: {corner {...} sdc {...} derate {...} limit {...} char {...} bennett {...}}.
proc ox_spec_load {file} {
    set vars [ox_spec_source $file]
    set spec [dict create file $file]
    foreach {k a} {corner spec_corner sdc spec_sdc derate spec_derate limit spec_limit
                   char spec_char bennett spec_bennett} {
        dict set spec $k [ox_spec_array $vars $file $a]
    }
    dict for {n v} [dict get $spec corner] {
        if {[catch {llength $v} len] || $len != 4} {
            error "[ox_spec_rel $file]: spec_corner($n) is '$v', not {process temperature voltage rc_corner}"
        }
    }
    return $spec
}

# Value of KEY in dict D as written (no expr: it would rewrite 0.9e-18 as 9e-19), or "".
proc ox_spec_get {d key} {
    if {[dict exists $d $key]} { return [dict get $d $key] }
    return ""
}

# 1 when A and B are the same value: the same number of words, numbers numerically equal,
# other words exactly equal.
proc ox_spec_same {a b} {
    if {[catch {llength $a} na] || [catch {llength $b} nb]} { return [expr {$a eq $b}] }
    if {$na != $nb} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {$x != $y} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}

# Append to list variable OUTVAR a mismatch when GOT (KEY of FILE) differs from WANT (SKEY of the spec).
# GOT "" with MISSING 1 reports the key as missing.
proc ox_spec_cmp {outvar spec file key got skey want {missing 0}} {
    upvar 1 $outvar out
    set sf [ox_spec_rel [dict get $spec file]]
    if {$missing} {
        lappend out "[ox_spec_rel $file]: $key is missing; $sf $skey is '$want'"
    } elseif {![ox_spec_same $got $want]} {
        lappend out "[ox_spec_rel $file]: $key is '$got'; $sf $skey is '$want'"
    }
}

# ---- tech/signoff.tcl ----------------------------------------------------------------
proc ox_spec_check_signoff {spec file} {
    set out {}
    set vars [ox_spec_source $file]
    set f [ox_spec_rel $file]
    set sf [ox_spec_rel [dict get $spec file]]
    if {[catch {ox_spec_array $vars $file ox_corners} corners]} {
        lappend out $corners
        set corners {}
    }
    # project corner short name by corner name
    set byname [dict create]
    dict for {c v} $corners {
        if {[catch {dict get $v name} n]} { lappend out "$f: ox_corners($c) is '$v', not a dict with a name"; continue }
        dict set byname $n $c
        if {![dict exists [dict get $spec corner] $n]} {
            lappend out "$f: ox_corners($c) name '$n' is not a corner of $sf (spec_corner: [join [dict keys [dict get $spec corner]] {, }])"
        }
    }
    dict for {n sv} [dict get $spec corner] {
        if {![dict exists $byname $n]} {
            lappend out "$f: no corner named $n in ox_corners; $sf spec_corner($n) is '$sv'"
            continue
        }
        set c [dict get $byname $n]
        set v [dict get $corners $c]
        foreach key {models temp vdd rc} skey {process temperature voltage rc_corner} want $sv {
            set has [dict exists $v $key]
            ox_spec_cmp out $spec $file "ox_corners($c) $key" [ox_spec_get $v $key] \
                "spec_corner($n) $skey" $want [expr {!$has}]
        }
    }
    foreach {arr sarr skey} {ox_limit spec_limit limit ox_conv spec_char char ox_bennett spec_bennett bennett} {
        if {[catch {ox_spec_array $vars $file $arr} a]} { lappend out $a; continue }
        dict for {k want} [dict get $spec $skey] {
            set has [dict exists $a $k]
            ox_spec_cmp out $spec $file "$arr\($k\)" [ox_spec_get $a $k] "$sarr\($k\)" $want [expr {!$has}]
        }
    }
    return $out
}

# ---- block/oxrail.sdc ----------------------------------------------------------------
# Read the SDC FILE in a safe interpreter: every command is recorded with its words, object
# commands return a placeholder. Returns the list of commands {name arg ...}.
proc ox_spec_sdc_commands {file} {
    if {![file exists $file]} { error "[ox_spec_rel $file] is missing" }
    set text [ox_read $file]
    set i [interp create -safe]
    # drop the safe interpreter's commands but a few, so that every SDC command reaches 'unknown'
    foreach c [$i eval {info commands}] {
        if {$c ni {set proc return list lappend foreach rename if expr string}} {
            catch {$i eval [list rename $c {}]}
        }
    }
    $i eval {
        set ::ox_cmds {}
        foreach c {all_inputs all_outputs all_clocks current_design get_ports get_pins get_nets get_cells get_clocks} {
            proc $c args "return \[list <$c {*}\$args>\]"
        }
        proc unknown {name args} { lappend ::ox_cmds [list $name {*}$args]; return "" }
    }
    set rc [catch {$i eval $text} err]
    set cmds [expr {$rc ? "" : [$i eval {set ::ox_cmds}]}]
    interp delete $i
    if {$rc} { error "[ox_spec_rel $file]: not readable as SDC: $err" }
    return $cmds
}

# Options of each SDC command that take a value (the rest of the dash words are flags).
array set ox_spec_sdc_valopts {
    create_clock       {-name -period -waveform}
    set_input_delay    {-clock -reference_pin}
    set_output_delay   {-clock -reference_pin}
    set_input_transition {-clock}
    set_load           {}
    set_timing_derate  {}
    set_max_transition {}
    set_max_capacitance {}
    set_max_fanout     {}
}

# Split the words of one command: {opts {opt value|1 ...} pos {positional ...}}.
proc ox_spec_sdc_split {cmd} {
    set name [lindex $cmd 0]
    set valopts $::ox_spec_sdc_valopts($name)
    set opts [dict create]
    set pos {}
    set words [lrange $cmd 1 end]
    for {set k 0} {$k < [llength $words]} {incr k} {
        set w [lindex $words $k]
        if {[string match -* $w] && ![string is double -strict $w]} {
            if {$w in $valopts} { dict set opts $w [lindex $words [incr k]] } else { dict set opts $w 1 }
        } else {
            lappend pos $w
        }
    }
    return [list opts $opts pos $pos]
}

proc ox_spec_check_sdc {spec file} {
    set out {}
    set cmds [ox_spec_sdc_commands $file]
    set sdc [dict get $spec sdc]
    set clk [dict get $sdc clock_name]
    # key -> list of values found; key: {label spec-array spec-key}
    set found [dict create]
    foreach cmd $cmds {
        set name [lindex $cmd 0]
        if {![info exists ::ox_spec_sdc_valopts($name)]} continue
        lassign [ox_spec_sdc_split $cmd] - opts - pos
        set v [lindex $pos 0]
        switch -- $name {
            create_clock {
                dict lappend found "create_clock -name" [ox_spec_get $opts -name]
                dict lappend found "create_clock -period" [ox_spec_get $opts -period]
            }
            set_input_delay - set_output_delay {
                dict lappend found $name $v
                dict lappend found "$name -clock" [ox_spec_get $opts -clock]
            }
            set_timing_derate {
                set sides [lmap s {-early -late} { expr {[dict exists $opts $s] ? $s : [continue]} }]
                if {![llength $sides]} { set sides {-early -late} }
                foreach s $sides { dict lappend found "set_timing_derate $s" $v }
            }
            default { dict lappend found $name $v }
        }
    }
    set want [list \
        "create_clock -name"      spec_sdc(clock_name)          [dict get $sdc clock_name] \
        "create_clock -period"    spec_sdc(clock_period_ns)     [dict get $sdc clock_period_ns] \
        set_input_delay           spec_sdc(input_delay_ns)      [dict get $sdc input_delay_ns] \
        "set_input_delay -clock"  spec_sdc(clock_name)          $clk \
        set_output_delay          spec_sdc(output_delay_ns)     [dict get $sdc output_delay_ns] \
        "set_output_delay -clock" spec_sdc(clock_name)          $clk \
        set_input_transition      spec_sdc(input_transition_ns) [dict get $sdc input_transition_ns] \
        set_load                  spec_sdc(output_load_pf)      [dict get $sdc output_load_pf] \
        "set_timing_derate -early" spec_derate(early)           [dict get $spec derate early] \
        "set_timing_derate -late" spec_derate(late)             [dict get $spec derate late] \
        set_max_transition        spec_limit(max_transition_ns) [dict get $spec limit max_transition_ns] \
        set_max_capacitance       spec_limit(max_capacitance_pf) [dict get $spec limit max_capacitance_pf] \
        set_max_fanout            spec_limit(max_fanout)        [dict get $spec limit max_fanout]]
    foreach {key skey w} $want {
        if {![dict exists $found $key]} {
            ox_spec_cmp out $spec $file $key "" $skey $w 1
            continue
        }
        foreach got [dict get $found $key] { ox_spec_cmp out $spec $file $key $got $skey $w }
    }
    return $out
}

# ---- views/oxrail__<corner>.lib ------------------------------------------------------
# A pin's own limit attribute -> the key of spec_limit that is its ceiling.
set ox_spec_pin_limits {max_transition max_transition_ns max_capacitance max_capacitance_pf max_fanout max_fanout}
# The limit a pin of each direction must carry (a pin may carry the others too).
set ox_spec_pin_needs {input max_transition output max_capacitance}

# The pins of library group LIB in the parsed Liberty FLAT: dict "cell(C)#i/pin(P)#j" -> dict
# direction (or "") and limits {attr#n value ...}, every limit attribute of ox_spec_pin_limits the
# pin carries (a repeated attribute too, as #1).
proc ox_spec_lib_pins {flat lib} {
    set pins [dict create]
    set head "^[regsub -all {[()\[\]\\.*+?]} $lib {\\&}]/(cell\\(\[^)\]*\\)#\\d+/pin\\(\[^)\]*\\)#\\d+)/"
    set attrs [join [dict keys $::ox_spec_pin_limits] |]
    foreach k [lsort -dictionary [dict keys $flat]] {
        if {[regexp "${head}direction#0\$" $k - pin]} {
            dict set pins $pin direction [dict get $flat $k]
            if {![dict exists $pins $pin limits]} { dict set pins $pin limits {} }
        } elseif {[regexp "${head}(($attrs)#\\d+)\$" $k - pin a]} {
            if {![dict exists $pins $pin direction]} { dict set pins $pin direction "" }
            dict set pins $pin limits $a [dict get $flat $k]
        }
    }
    return $pins
}

# Append to list variable OUTVAR a problem when a pin's own limit GOT (KEY of FILE) is not a number,
# not above 0, or looser than its ceiling CEIL (SKEY of the spec). Tighter passes: the spec allows a
# pin a tighter limit than the library's where its cell cannot meet the library's, never a looser one.
proc ox_spec_ceiling {outvar spec file key got skey ceil} {
    upvar 1 $outvar out
    set f [ox_spec_rel $file]
    set sf [ox_spec_rel [dict get $spec file]]
    if {![string is double -strict $got]} {
        lappend out "$f: $key is '$got', not a number; $sf $skey is '$ceil'"
    } elseif {$got <= 0} {
        lappend out "$f: $key is '$got', not above 0; $sf $skey is '$ceil'"
    } elseif {$got > $ceil} {
        lappend out "$f: $key is '$got', looser than $sf $skey '$ceil' (a pin's own limit may be tighter, never looser)"
    }
}

# Problems of the pins' own limits in the parsed Liberty FLAT (library group LIB) of FILE: every
# pin needs the limit of its direction (ox_spec_pin_needs), and each limit it carries lies in
# (0, spec_limit]. The file must hold pins of each direction that needs one.
proc ox_spec_check_pin_limits {spec file flat lib} {
    set out {}
    set lim [dict get $spec limit]
    set pins [ox_spec_lib_pins $flat $lib]
    set count [dict create]
    dict for {pin p} $pins {
        set dir [dict get $p direction]
        dict incr count $dir
        set limits [dict get $p limits]
        if {[dict exists $::ox_spec_pin_needs $dir]} {
            set need [dict get $::ox_spec_pin_needs $dir]
            if {![dict exists $limits $need#0]} {
                set skey [dict get $::ox_spec_pin_limits $need]
                ox_spec_cmp out $spec $file [regsub -all {#\d+} $pin/$need ""] "" \
                    "spec_limit($skey) (its ceiling)" [dict get $lim $skey] 1
            }
        }
        dict for {a v} $limits {
            set skey [dict get $::ox_spec_pin_limits [regsub {#\d+$} $a ""]]
            ox_spec_ceiling out $spec $file [regsub -all {#\d+} $pin/$a ""] $v spec_limit($skey) [dict get $lim $skey]
        }
    }
    foreach dir [dict keys $::ox_spec_pin_needs] {
        if {![dict exists $count $dir]} { lappend out "[ox_spec_rel $file]: no $dir pin to check" }
    }
    return $out
}

# Problems of the Liberty FILE of spec corner CORNER: the library's own values (corner, thresholds,
# units, default_max_transition, default_max_capacitance, default_max_fanout) equal the spec's; each pin's own limits within
# the spec's ceiling (ox_spec_check_pin_limits).
proc ox_spec_check_lib {spec corner file} {
    set out {}
    set sf [ox_spec_rel [dict get $spec file]]
    if {![file exists $file]} {
        return [list "[ox_spec_rel $file] is missing: no Liberty file for $sf corner $corner"]
    }
    if {[catch {ox_lib_parse $file} flat]} { return [list "[ox_spec_rel $file]: $flat"] }
    set lib "library(oxrail__$corner)#0"
    if {![dict exists $flat $lib]} {
        return [list "[ox_spec_rel $file]: no library group oxrail__$corner (spec corner $corner)"]
    }
    lassign [dict get $spec corner $corner] - temp volt -
    set char [dict get $spec char]
    set lim [dict get $spec limit]
    # {attribute path below the library, spec key, spec value}
    set want [list \
        nom_temperature "spec_corner($corner) temperature" $temp \
        nom_voltage     "spec_corner($corner) voltage" $volt \
        operating_conditions($corner)#0/temperature "spec_corner($corner) temperature" $temp \
        operating_conditions($corner)#0/voltage     "spec_corner($corner) voltage" $volt \
        default_operating_conditions "spec_corner name" $corner]
    foreach rf {rise fall} {
        lappend want slew_lower_threshold_pct_$rf spec_char(slew_lower_pct) [dict get $char slew_lower_pct]
        lappend want slew_upper_threshold_pct_$rf spec_char(slew_upper_pct) [dict get $char slew_upper_pct]
        lappend want input_threshold_pct_$rf  spec_char(delay_pct) [dict get $char delay_pct]
        lappend want output_threshold_pct_$rf spec_char(delay_pct) [dict get $char delay_pct]
    }
    lappend want time_unit spec_char(time_unit) [dict get $char time_unit]
    lappend want capacitive_load_unit spec_char(cap_unit) [list 1 [dict get $char cap_unit]]
    lappend want leakage_power_unit spec_char(leakage_unit) [dict get $char leakage_unit]
    lappend want default_max_transition spec_limit(max_transition_ns) [dict get $lim max_transition_ns]
    lappend want default_max_capacitance spec_limit(max_capacitance_pf) [dict get $lim max_capacitance_pf]
    lappend want default_max_fanout spec_limit(max_fanout) [dict get $lim max_fanout]
    foreach {path skey w} $want {
        set key [expr {[string match *#* [lindex [split $path /] end]] ? "$lib/$path" : "$lib/$path#0"}]
        set label [regsub -all {#\d+} $path ""]
        if {![dict exists $flat $key]} {
            ox_spec_cmp out $spec $file $label "" $skey $w 1
            continue
        }
        set got [dict get $flat $key]
        if {$path eq "capacitive_load_unit"} { set got [split [string map {, " "} $got]] ; set got [lsearch -all -inline -not $got ""] }
        ox_spec_cmp out $spec $file $label $got $skey $w
    }
    return [concat $out [ox_spec_check_pin_limits $spec $file $flat $lib]]
}

# ---- the checks on the project's files ------------------------------------------------
set spec_spec ""
ox_test "spec: [ox_spec_rel $spec_file] loads (spec_corner, spec_sdc, spec_derate, spec_limit, spec_char, spec_bennett)" {
    set spec_spec [ox_spec_load $spec_file]
    string cat "[dict size [dict get $spec_spec corner]] corners: [join [dict keys [dict get $spec_spec corner]] {, }]"
}

# Run CHECK (a command prefix taking spec then more args) with the loaded spec, or fail.
proc ox_spec_need {} {
    if {$::spec_spec eq ""} { ox_fail "no spec: [ox_spec_rel $::spec_file] did not load" }
    return $::spec_spec
}

ox_test "spec: tech/signoff.tcl carries every corner, limit, convention and Bennett value of the spec" {
    set spec_m [ox_spec_check_signoff [ox_spec_need] [file join $ox_root tech signoff.tcl]]
    if {[llength $spec_m]} { ox_fail [join $spec_m { | }] }
    string cat "ox_corners, ox_limit, ox_conv, ox_bennett match"
}

ox_test "spec: block/oxrail.sdc carries the spec's clock, delays, transition, load, derates and limits" {
    set spec_m [ox_spec_check_sdc [ox_spec_need] [file join $ox_root block oxrail.sdc]]
    if {[llength $spec_m]} { ox_fail [join $spec_m { | }] }
    string cat "clock, input/output delay, input transition, load, derates and design limits match"
}

if {$spec_spec ne ""} {
    set spec_corners [lsort [dict keys [dict get $spec_spec corner]]]
} else {
    set spec_corners {}
    ox_test "spec: Liberty files" { ox_spec_need }
}
foreach spec_c $spec_corners {
    ox_test "spec: views/oxrail__$spec_c.lib carries the spec corner $spec_c, thresholds, units and limits" {
        set spec_m [ox_spec_check_lib [ox_spec_need] $spec_c [file join $ox_root views oxrail__$spec_c.lib]]
        if {[llength $spec_m]} { ox_fail [join $spec_m { | }] }
        string cat "matches"
    }
}

# ---- gate cases -------------------------------------------------------------------------
# Mismatches without their file: the part after "<file>: ".
proc ox_spec_rest {msgs} {
    lmap m $msgs { regsub {^[^:]*: } $m "" }
}

# Copy SRC to DIR/NAME/<tail> with regsub EXP -> SUB applied to exactly one match.
proc ox_spec_mutant {src name exp sub} {
    if {![file exists $src]} { error "[ox_spec_rel $src] is missing: no file to copy for the gate case" }
    set t [ox_read $src]
    set n [regsub -all $exp $t $sub t]
    if {$n != 1} { error "[ox_spec_rel $src]: $n matches of '$exp', the gate case needs exactly one" }
    set d [file join $::spec_dir $name]
    file mkdir $d
    set f [file join $d [file tail $src]]
    ox_write $f $t
    return $f
}

# One gate case: CHECK is a command prefix run as {*}CHECK FILE. The verbatim copy sets the
# baseline. Each copy with EXP -> SUB of PASTS {SUB VALUE ...} (one value moved just past its limit:
# past equality above and below, or past a pin's ceiling, or to 0 or below) must fail with exactly
# one new mismatch that names its file, KEY, the moved VALUE and the spec value WANT; each copy with
# EXP -> one SUB of INSIDES (the same number written otherwise, or a tighter pin limit) adds none.
proc ox_spec_gate {check src name exp pasts insides key want} {
    set base [ox_spec_mutant $src $name-base {^} {}]
    set m0 [ox_spec_rest [{*}$check $base]]
    set res {}
    set k 0
    foreach {sub val} $pasts {
        set fp [ox_spec_mutant $src $name-past[incr k] $exp $sub]
        set mp [{*}$check $fp]
        set new [lmap m $mp { expr {[regsub {^[^:]*: } $m ""] in $m0 ? [continue] : $m} }]
        if {[llength $new] != 1} {
            ox_fail "[ox_spec_rel $fp]: [llength $new] new mismatches, want 1: [join $new { | }]"
        }
        set m [lindex $new 0]
        foreach part [list [ox_spec_rel $fp] $key '$val' '$want'] {
            if {[string first $part $m] < 0} { ox_fail "the mismatch does not name $part: $m" }
        }
        lappend res $m
    }
    set passed {}
    set k 0
    foreach inside $insides {
        set fi [ox_spec_mutant $src $name-inside[incr k] $exp $inside]
        set mi [ox_spec_rest [{*}$check $fi]]
        set extra [lmap x $mi { expr {$x in $m0 ? [continue] : $x} }]
        if {[llength $extra]} { ox_fail "[ox_spec_rel $fi] (a value inside) fails: [join $extra { | }]" }
        lappend passed [file tail [file dirname $fi]]
    }
    return "[join $res { | }] | [join $passed {, }] pass"
}

set spec_tech [file join $ox_root tech signoff.tcl]
set spec_sdc  [file join $ox_root block oxrail.sdc]
# the Liberty gate runs on the project's first corner
set spec_lib_corner [dict get $ox_corners([lindex $ox_corner_order 0]) name]
set spec_lib  [file join $ox_root views oxrail__$spec_lib_corner.lib]

ox_test "spec gate: tech/signoff.tcl ff temp -40 -> -39 and -41 fail, -40.0 passes" {
    ox_spec_gate [list ox_spec_check_signoff [ox_spec_need]] $spec_tech ff_temp \
        {(\mff\s+\{[^\}]*\mtemp\s+)-40\M} {{\1-39} -39 {\1-41} -41} {{\1-40.0}} "ox_corners(ff) temp" -40
}

ox_test "spec gate: tech/signoff.tcl gmin 1e-18 -> 1.1e-18 and 0.9e-18 fail, 1.0e-18 passes" {
    ox_spec_gate [list ox_spec_check_signoff [ox_spec_need]] $spec_tech gmin \
        {(\mgmin\s+)1e-18\M} {{\11.1e-18} 1.1e-18 {\10.9e-18} 0.9e-18} {{\11.0e-18}} "ox_bennett(gmin)" 1e-18
}

ox_test "spec gate: block/oxrail.sdc derate late 1.05 -> 1.051 and 1.049 fail, 1.050 passes" {
    ox_spec_gate [list ox_spec_check_sdc [ox_spec_need]] $spec_sdc derate_late \
        {(set_timing_derate\s+-late\s+)1\.05\M} {{\11.051} 1.051 {\11.049} 1.049} {{\11.050}} "set_timing_derate -late" 1.05
}

ox_test "spec gate: block/oxrail.sdc output delay 0.5 -> 0.501 and 0.499 fail, 0.50 passes" {
    ox_spec_gate [list ox_spec_check_sdc [ox_spec_need]] $spec_sdc output_delay \
        {(set_output_delay\s+)0\.5\M} {{\10.501} 0.501 {\10.499} 0.499} {{\10.50}} "set_output_delay" 0.5
}

# The design's limits in block/oxrail.sdc are the spec's values, not ceilings: equal, each side fails.
foreach {spec_cmd spec_key spec_v spec_up spec_down spec_same} {
    set_max_transition  max_transition_ns  1.5  1.501  1.499  1.50
    set_max_capacitance max_capacitance_pf 0.05 0.0501 0.0499 0.050
    set_max_fanout      max_fanout         8    8.001  7.999  8.0
} {
    ox_test "spec gate: block/oxrail.sdc $spec_cmd $spec_v -> $spec_up and $spec_down fail, $spec_same passes" {
        ox_spec_gate [list ox_spec_check_sdc [ox_spec_need]] $spec_sdc $spec_cmd \
            "(\\m$spec_cmd\\s+)\[-+0-9.eE\]+(\\s)" [list "\\1$spec_up\\2" $spec_up "\\1$spec_down\\2" $spec_down] \
            [list "\\1$spec_same\\2"] $spec_cmd [dict get [ox_spec_need] limit $spec_key]
    }
}

# The library's defaults in the Liberty are the spec's values too: equal, each side fails.
foreach {spec_attr spec_key spec_v spec_up spec_down spec_same} {
    default_max_transition  max_transition_ns  1.5  1.501  1.499  1.50
    default_max_capacitance max_capacitance_pf 0.05 0.0501 0.0499 0.050
    default_max_fanout      max_fanout         8    8.001  7.999  8.0
} {
    ox_test "spec gate: views/oxrail__$spec_lib_corner.lib $spec_attr $spec_v -> $spec_up and $spec_down fail, $spec_same passes" {
        ox_spec_gate [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner] $spec_lib $spec_attr \
            "(\\m$spec_attr\\s*:\\s*)\[-+0-9.eE\]+(\\s*;)" [list "\\1$spec_up\\2" $spec_up "\\1$spec_down\\2" $spec_down] \
            [list "\\1$spec_same\\2"] $spec_attr [dict get [ox_spec_need] limit $spec_key]
    }
}

# A pin's own limit is a ceiling: the spec's value and a tighter one pass, a looser one, 0 and a
# negative fail. The pin is inv_1's, whatever its value in the file (the first quantifier .*? is
# non-greedy, which makes the whole Tcl RE prefer the shortest match; the ';' ends the number).
# A max_fanout no pin carries today is added to inv_1's Y (after its max_capacitance).
set spec_pin_cases {
    A max_transition max_transition_ns {1.501 0 -1.5} {1.5 1.2}
    Y max_capacitance max_capacitance_pf {0.0501 0 -0.05} {0.05 0.04}
}
foreach {spec_pin spec_attr spec_key spec_pasts spec_insides} $spec_pin_cases {
    ox_test "spec gate: views/oxrail__$spec_lib_corner.lib pin $spec_pin $spec_attr -> [join $spec_pasts {, }] fail, [join $spec_insides {, }] pass" {
        ox_spec_gate [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner] $spec_lib pin_$spec_attr \
            "(cell \\(\"oxrail__inv_1\"\\).*?pin \\(\"$spec_pin\"\\).*?\\n\\s+$spec_attr\\s*:\\s*)\[-+0-9.eE\]+(\\s*;)" \
            [concat {*}[lmap v $spec_pasts {list "\\1$v\\2" $v}]] [lmap v $spec_insides {string cat "\\1$v\\2"}] \
            "cell(oxrail__inv_1)/pin($spec_pin)/$spec_attr" [dict get [ox_spec_need] limit $spec_key]
    }
}
ox_test "spec gate: views/oxrail__$spec_lib_corner.lib a pin max_fanout 8.001, 0 fail; 8, 4 pass" {
    ox_spec_gate [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner] $spec_lib pin_max_fanout \
        {(cell \("oxrail__inv_1"\).*?pin \("Y"\).*?\n(\s+)max_capacitance\s*:[^;]*;)} \
        [concat {*}[lmap v {8.001 0} {list "\\1\n\\2max_fanout : $v;" $v}]] \
        [lmap v {8 4} {string cat "\\1\n\\2max_fanout : $v;"}] \
        "cell(oxrail__inv_1)/pin(Y)/max_fanout" [dict get [ox_spec_need] limit max_fanout]
}

# A pin without the limit of its direction fails (the library's default is no pin's own limit),
# and so does a limit that is no number.
foreach {spec_pin spec_attr} {A max_transition Y max_capacitance} {
    ox_test "spec gate: inv_1 $spec_pin without its own $spec_attr fails, one that is a word fails" {
        set spec_check [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner]
        set spec_m0 [ox_spec_rest [{*}$spec_check $spec_lib]]
        set spec_exp "(cell \\(\"oxrail__inv_1\"\\).*?pin \\(\"$spec_pin\"\\)\[^\}\]*?\\n)\\s+$spec_attr\\s*:\\s*\[-+0-9.eE\]+\\s*;\\n"
        set spec_res {}
        foreach {spec_case spec_sub spec_must} [list no_$spec_attr {\1} "/$spec_attr is missing" \
                word_$spec_attr "\\1            $spec_attr : limit;\n" "/$spec_attr is 'limit', not a number"] {
            set spec_f [ox_spec_mutant $spec_lib $spec_case $spec_exp $spec_sub]
            set spec_new [lmap m [{*}$spec_check $spec_f] { expr {[regsub {^[^:]*: } $m ""] in $spec_m0 ? [continue] : $m} }]
            ox_expect {[llength $spec_new] == 1} "[ox_spec_rel $spec_f]: [llength $spec_new] new mismatches, want 1: [join $spec_new { | }]"
            ox_expect {[string first "cell(oxrail__inv_1)/pin($spec_pin)$spec_must" [lindex $spec_new 0]] >= 0} \
                "the mismatch does not name cell(oxrail__inv_1)/pin($spec_pin)$spec_must: [lindex $spec_new 0]"
            lappend spec_res [lindex $spec_new 0]
        }
        join $spec_res " | "
    }
}

# Copy of the Liberty SRC (named NAME) with every pin's own ATTR set to TIGHT, then the one of pin
# PIN of cell CELL set to VALUE ("" leaves it TIGHT).
proc ox_spec_pins_set {src name attr tight cell pin value} {
    set t [ox_read $src]
    set n [regsub -all "(\\n\\s+$attr\\s*:\\s*)\[-+0-9.eE\]+(\\s*;)" $t "\\1$tight\\2" t]
    if {!$n} { error "[ox_spec_rel $src]: no pin carries $attr" }
    if {$value ne ""} { set t [ox_lib_text_pin_set $t $cell $pin $attr $value [ox_spec_rel $src]] }
    set d [file join $::spec_dir $name]
    file mkdir $d
    set f [file join $d [file tail $src]]
    ox_write $f $t
    return $f
}

# Every pin's own limit within (tighter than the spec's) but one pin of one cell looser: the check
# reads each pin's own value, so it fails on that pin alone, naming it.
foreach {spec_attr spec_key spec_tight spec_cell spec_pin spec_loose} {
    max_transition  max_transition_ns  1.2  oxrail__mux2_1 A1 1.501
    max_capacitance max_capacitance_pf 0.04 oxrail__cinv_1 Y  0.0501
} {
    ox_test "spec gate: every pin's $spec_attr $spec_tight passes; $spec_cell $spec_pin alone at $spec_loose fails naming it" {
        set spec_check [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner]
        set spec_m0 [ox_spec_rest [{*}$spec_check $spec_lib]]
        set spec_ft [ox_spec_pins_set $spec_lib tight_$spec_attr $spec_attr $spec_tight $spec_cell $spec_pin ""]
        set spec_new [lmap m [{*}$spec_check $spec_ft] { expr {[regsub {^[^:]*: } $m ""] in $spec_m0 ? [continue] : $m} }]
        ox_expect {![llength $spec_new]} "[ox_spec_rel $spec_ft] (every pin $spec_tight) fails: [join $spec_new { | }]"
        set spec_fl [ox_spec_pins_set $spec_lib one_loose_$spec_attr $spec_attr $spec_tight $spec_cell $spec_pin $spec_loose]
        set spec_new [lmap m [{*}$spec_check $spec_fl] { expr {[regsub {^[^:]*: } $m ""] in $spec_m0 ? [continue] : $m} }]
        ox_expect {[llength $spec_new] == 1} "[ox_spec_rel $spec_fl]: [llength $spec_new] new mismatches, want 1: [join $spec_new { | }]"
        foreach spec_part [list [ox_spec_rel $spec_fl] "cell($spec_cell)/pin($spec_pin)/$spec_attr" '$spec_loose'] {
            ox_expect {[string first $spec_part [lindex $spec_new 0]] >= 0} "the mismatch does not name $spec_part: [lindex $spec_new 0]"
        }
        string cat "[ox_spec_rel $spec_ft] passes | [lindex $spec_new 0]"
    }
}

ox_test "spec gate: a spec corner with no project corner fails" {
    set spec_f [ox_spec_mutant $spec_tech no_ff {\n\s*ff\s+\{name ff_n40C_1v95[^\}]*\}} ""]
    set spec_m [ox_spec_check_signoff [ox_spec_need] $spec_f]
    set spec_hit [lsearch -inline $spec_m "*no corner named ff_n40C_1v95*"]
    ox_expect {$spec_hit ne ""} "[ox_spec_rel $spec_f] without corner ff passed: [join $spec_m { | }]"
    set spec_hit
}

ox_test "spec gate: a missing spec, a missing Liberty file, a Tcl error are named" {
    set spec_missing [file join $spec_dir nospec signoff.tcl]
    ox_expect {[catch {ox_spec_load $spec_missing} spec_e1]} "a missing spec loaded"
    ox_expect {[string match "*nospec/signoff.tcl is missing*" $spec_e1]} "unexpected message: $spec_e1"
    set spec_m [ox_spec_check_lib [ox_spec_need] $spec_lib_corner [file join $spec_dir nolib oxrail__$spec_lib_corner.lib]]
    ox_expect {[llength $spec_m] == 1 && [string match "*nolib/oxrail__$spec_lib_corner.lib is missing*" $spec_m]} \
        "a missing Liberty file: [join $spec_m { | }]"
    set spec_f [ox_spec_mutant $spec_tech tcl_error {\nset ox_corner_order} "\nset ox_corner_order \{"]
    ox_expect {[catch {ox_spec_check_signoff [ox_spec_need] $spec_f} spec_e3]} "a Tcl error in [ox_spec_rel $spec_f] was not reported"
    ox_expect {[string match "*tcl_error/signoff.tcl: not plain Tcl arrays*" $spec_e3]} "unexpected message: $spec_e3"
    string cat "$spec_e1 | [lindex $spec_m 0] | [lindex [split $spec_e3 \n] 0]"
}

# ---- the roster: ../shared/spec/library.tcl ------------------------------------------
# Every cell and planted fault of the roster is built, or is one row of UNMET.md whose reason is
# "not built yet". What "built" means, read from the spec's own words (library.tcl):
#   a cell (spec_cell NAME {lab kind levels function}) is built when
#   - its folder is where its lab puts it: lab NN -> the one lab folder labs/NN_*/ (one folder a lab
#     number; a lab may hold more than one cell, as lab 10 and lab 12 do), holding the cell's
#     schematic NAME.sch, reference layout source NAME.tcl, function.txt and check.tcl; lab "-" ->
#     cells/NAME/ holding NAME.sch and NAME.tcl;
#   - the project's cell list (ox_cells) finds it in that folder: every stage that runs over the
#     cells (build, template, drc, lvs, sim, lef, liberty, bench, xor, pictures) tests it, and stage
#     lab grades its lab's check.tcl;
#   - its views (spec_view) exist: layout and schematic (above); a MACRO in views/oxrail.lef, as many
#     rows high as its levels when it has any; a cell in the Liberty of every corner of
#     tech/signoff.tcl, with timing arcs unless it is physical (a sequential cell also with its ff or
#     latch group); a module in views/oxrail.v;
#   a planted fault (spec_fault NAME {cell what checks}) is built when one case
#   tests/cases/<cell>_<fault>.edits of the spec's cell names it ("# spec: NAME") and its "# fails:"
#   lines name every check the spec lists (lvs -> LVS, simulation -> sim): stages damaged and lab
#   run every case.
# A roster row of UNMET.md is a table row whose figure is the item's name alone in backticks:
#   | `oxrail__inv_4` | target | measured | not built yet |
# The check also fails on a built item that still has a row, two rows of one item, a row without
# that reason, a row naming no roster item, and a cell of the project the roster lacks.

set roster_file [file normalize [file join $ox_root .. shared spec library.tcl]]
# the views the check knows: a view the spec adds must be taught to it (ox_roster_cell_problems)
set ox_roster_views {layout schematic lef liberty verilog}
set ox_roster_kinds {bennett level0 sequential ecrl pfal physical}
# the spec's check names -> the "# fails:" names of tests/cases/*.edits
set ox_roster_checks {lvs LVS simulation sim}

# The roster of FILE: dict file, cells {NAME {lab kind levels function}}, views {NAME text},
# faults {NAME {cell what checks}}. Errors naming the file on a malformed entry.
proc ox_roster_load {file} {
    set vars [ox_spec_source $file]
    set f [ox_spec_rel $file]
    set r [dict create file $file]
    foreach {k a} {cells spec_cell views spec_view faults spec_fault} {
        dict set r $k [ox_spec_array $vars $file $a]
    }
    foreach v [dict keys [dict get $r views]] {
        if {$v ni $::ox_roster_views} { error "$f: spec_view($v) is a view the roster check does not know ([join $::ox_roster_views {, }])" }
    }
    dict for {c v} [dict get $r cells] {
        if {[catch {llength $v} n] || $n != 4} { error "$f: spec_cell($c) is '$v', not {lab kind levels function}" }
        lassign $v lab kind levels
        if {$lab ne "-" && ![regexp {^\d\d$} $lab]} { error "$f: spec_cell($c) lab '$lab' is neither a two-digit number nor -" }
        if {$kind ni $::ox_roster_kinds} { error "$f: spec_cell($c) kind '$kind' is none of [join $::ox_roster_kinds {, }]" }
        if {![string is integer -strict $levels] || $levels < 0} { error "$f: spec_cell($c) levels '$levels' is not a count" }
    }
    dict for {n v} [dict get $r faults] {
        if {[catch {llength $v} len] || $len != 3} { error "$f: spec_fault($n) is '$v', not {cell what checks}" }
        lassign $v cell - checks
        if {![dict exists [dict get $r cells] $cell]} { error "$f: spec_fault($n) is of cell $cell, not a cell of spec_cell" }
        foreach c $checks {
            if {![dict exists $::ox_roster_checks $c]} { error "$f: spec_fault($n) check '$c' is none of [join [dict keys $::ox_roster_checks] {, }]" }
        }
    }
    return $r
}

# What the project holds, for the roster: dict root, cells (ox_cells), lef and verilog (the text of
# views/oxrail.lef and views/oxrail.v, "" when missing), libs (corner name -> parsed Liberty, ""
# when missing), faults (ox_fault_cases). VIEWS: the views folder.
proc ox_roster_project {root views} {
    set p [dict create root $root cells [ox_cells] faults [ox_fault_cases] views $views libs {}]
    foreach {k f} {lef oxrail.lef verilog oxrail.v} {
        set f [file join $views $f]
        dict set p $k [expr {[file exists $f] ? [ox_read $f] : ""}]
    }
    foreach c $::ox_corner_order {
        set f [file join $views oxrail__[dict get $::ox_corners($c) name].lib]
        dict set p libs [file tail $f] [expr {[file exists $f] ? [ox_lib_parse $f] : ""}]
    }
    return $p
}

# Why cell CELL (spec entry ENTRY) is not built in project P (ox_roster_project): a list of reasons,
# empty when it is built.
proc ox_roster_cell_problems {p cell entry} {
    lassign $entry lab kind levels
    set root [dict get $p root]
    set out {}
    if {$lab eq "-"} {
        set dir [file join $root cells $cell]
        set need [list $cell.sch $cell.tcl]
    } else {
        set dirs [lsort [glob -nocomplain -types d -directory [file join $root labs] ${lab}_*]]
        set dir [expr {[llength $dirs] == 1 ? [lindex $dirs 0] : ""}]
        if {$dir eq ""} { lappend out "[llength $dirs] folders labs/${lab}_*/ (lab $lab wants one)" }
        set need [list $cell.sch $cell.tcl function.txt check.tcl]
    }
    if {$dir ne ""} {
        set missing [lmap f $need {expr {[file isfile [file join $dir $f]] ? [continue] : $f}}]
        if {[llength $missing]} { lappend out "[ox_spec_rel $dir]/ lacks [join $missing {, }]" }
        set cells [dict get $p cells]
        if {![dict exists $cells $cell]} {
            lappend out "not a cell of the project (ox_cells: no labs/*/$cell.tcl or cells/*/$cell.tcl)"
        } elseif {[file normalize [dict get $cells $cell]] ne [file normalize $dir]} {
            lappend out "its source is in [ox_spec_rel [dict get $cells $cell]]/, not [ox_spec_rel $dir]/"
        }
    }
    set views [ox_spec_rel [dict get $p views]]
    set lef "$views/oxrail.lef"
    if {[catch {ox_lef_macro_of [ox_lef_parse [dict get $p lef] $lef] $lef $cell} m]} {
        lappend out [expr {[string match "*: no MACRO $cell" $m] ? "no MACRO in $lef" : $m}]
    } elseif {$levels > 0} {
        set h [lindex [dict get $m size] 1]
        if {$h eq "" || abs($h - $levels * $::ox(height)) > 0.0005} {
            lappend out "its MACRO in $lef is not $levels rows ([expr {$levels * $::ox(height)}] um) high"
        }
    }
    dict for {lib flat} [dict get $p libs] {
        if {$flat eq ""} { lappend out "no $views/$lib"; continue }
        if {![llength [dict keys $flat "library(*)#0/cell($cell)#0"]]} { lappend out "no cell in $views/$lib"; continue }
        if {$kind ne "physical" && ![llength [dict keys $flat "library(*)#0/cell($cell)#0/pin(*)#*/timing()#*"]]} {
            lappend out "no timing arc in $views/$lib"
        }
        if {$kind eq "sequential" && ![llength [concat [dict keys $flat "library(*)#0/cell($cell)#0/ff(*)#*"] \
                                                       [dict keys $flat "library(*)#0/cell($cell)#0/latch(*)#*"]]]} {
            lappend out "no ff or latch group in $views/$lib"
        }
    }
    if {![regexp -line "^\\s*module\\s+$cell\\M" [dict get $p verilog]]} { lappend out "no module in $views/oxrail.v" }
    return $out
}

# Why planted fault NAME (spec entry ENTRY) is not built in project P: reasons, empty when built.
proc ox_roster_fault_problems {p name entry} {
    lassign $entry cell - checks
    set cases [lmap fc [dict get $p faults] {expr {[dict get $fc spec] eq $name ? $fc : [continue]}}]
    if {[llength $cases] != 1} {
        return [list "[llength $cases] cases of tests/cases/*.edits name it ('# spec: $name'; one is wanted)"]
    }
    set fc [lindex $cases 0]
    set f [ox_spec_rel [dict get $fc file]]
    set out {}
    if {[dict get $fc cell] ne $cell} { lappend out "$f is a case of [dict get $fc cell], the spec's fault is of $cell" }
    foreach c $checks {
        set w [dict get $::ox_roster_checks $c]
        if {$w ni [dict get $fc fails]} { lappend out "$f has no '# fails: $w' (the spec's check $c)" }
    }
    return $out
}

# The roster rows of UNMET.md text TEXT: table rows whose figure is one name in backticks.
# Returns {name reason line_number} for each, in order.
proc ox_roster_unmet_rows {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\|\s*`([^`\s]+)`\s*\|} $line - name]} continue
        set cols [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        lappend out [list $name [lindex $cols end] $n]
    }
    return $out
}

# Each roster item of ROSTER in project P: dict kind (cell or fault) -> name -> reasons it is not
# built (empty when built).
proc ox_roster_status {roster p} {
    set st [dict create cell {} fault {}]
    dict for {c e} [dict get $roster cells] { dict set st cell $c [ox_roster_cell_problems $p $c $e] }
    dict for {n e} [dict get $roster faults] { dict set st fault $n [ox_roster_fault_problems $p $n $e] }
    return $st
}

# Problems of STATUS (ox_roster_status) against the UNMET.md text TEXT (file UFILE, for messages)
# and the project's cells CELLS: each names the item. Empty when every item is built or has its row.
proc ox_roster_problems {status cells text ufile} {
    set uf [ox_spec_rel $ufile]
    set rows [dict create]
    foreach r [ox_roster_unmet_rows $text] { dict lappend rows [lindex $r 0] $r }
    set out {}
    foreach kind {cell fault} {
        dict for {n why} [dict get $status $kind] {
            set rs [expr {[dict exists $rows $n] ? [dict get $rows $n] : {}}]
            set lines [join [lmap r $rs {lindex $r 2}] ", "]
            if {![llength $why]} {
                if {[llength $rs]} { lappend out "$kind $n is built and still a row of $uf (line $lines)" }
            } elseif {![llength $rs]} {
                lappend out "$kind $n is not built ([join $why {; }]) and is no row of $uf"
            } elseif {[llength $rs] > 1} {
                lappend out "$kind $n has [llength $rs] rows in $uf (lines $lines), one is wanted"
            } elseif {[lindex $rs 0 1] ne "not built yet"} {
                lappend out "$kind $n: its row in $uf (line $lines) gives the reason '[lindex $rs 0 1]', not 'not built yet'"
            }
        }
    }
    dict for {n rs} $rows {
        if {![dict exists $status cell $n] && ![dict exists $status fault $n]} {
            lappend out "$uf line [lindex $rs 0 2]: `$n` is no cell or fault of the roster"
        }
    }
    foreach c [dict keys $cells] {
        if {![dict exists $status cell $c]} { lappend out "cell $c of the project is not in the roster" }
    }
    return $out
}

set roster ""
set roster_status ""
set roster_project ""
set roster_unmet [file join $ox_root UNMET.md]
ox_test "spec: [ox_spec_rel $roster_file] loads (spec_cell, spec_view, spec_fault)" {
    set roster [ox_roster_load $roster_file]
    set roster_project [ox_roster_project $ox_root [file join $ox_root views]]
    set roster_status [ox_roster_status $roster $roster_project]
    format "%d cells, %d planted faults, views %s" [dict size [dict get $roster cells]] \
        [dict size [dict get $roster faults]] [join [dict keys [dict get $roster views]] {, }]
}
proc ox_roster_need {} {
    if {$::roster_status eq ""} { ox_fail "no roster: [ox_spec_rel $::roster_file] did not load" }
    return $::roster_status
}
ox_test "spec: every cell and planted fault of the roster is built or a row of UNMET.md (not built yet)" {
    set st [ox_roster_need]
    set m [ox_roster_problems $st [dict get $roster_project cells] [ox_read $roster_unmet] $roster_unmet]
    if {[llength $m]} { ox_fail [join $m { | }] }
    set d {}
    foreach kind {cell fault} {
        set built [dict keys [dict filter [dict get $st $kind] value {}]]
        set unbuilt [dict keys [dict filter [dict get $st $kind] value ?*]]
        lappend d "[llength $built] ${kind}s built ([join [lsort $built] { }]), [llength $unbuilt] rows of UNMET.md[expr {[llength $unbuilt] ? " ([join [lsort $unbuilt] { }])" : ""}]"
    }
    join $d "; "
}

# Gate cases: UNMET.md or the project changed one step past; each must add exactly one problem to
# those of the project as it is, naming the item. The edited UNMET.md goes to build/tests/spec/roster/.
proc ox_roster_gate {status cells text must} {
    set f [file join $::spec_dir roster UNMET.md]
    file mkdir [file dirname $f]
    ox_write $f $text
    set base [ox_roster_problems $::roster_status [dict get $::roster_project cells] [ox_read $::roster_unmet] $f]
    set m [ox_roster_problems $status $cells $text $f]
    set new [lmap x $m {expr {$x in $base ? [continue] : $x}}]
    if {[llength $new] != 1 || [string first $must [lindex $new 0]] < 0} {
        ox_fail "[llength $new] new problems, want one naming '$must': [join $new { | }]"
    }
    lindex $new 0
}
# UNMET.md's text with regsub EXP -> SUB applied to exactly one match.
proc ox_roster_unmet_edit {exp sub} {
    set t [ox_read $::roster_unmet]
    if {[regsub -all -line $exp $t $sub t] != 1} { ox_fail "UNMET.md: not one match of '$exp' to edit" }
    return $t
}
set roster_row {^\|\s*`oxrail__inv_4`\s*\|.*$}
if {$roster_status ne ""} {
    set roster_cells [dict get $roster_project cells]
    ox_test "spec roster gate past: a built cell that is also a row of UNMET.md fails" {
        set t "[string trimright [ox_read $roster_unmet]]\n| `oxrail__inv_1` | built | - | not built yet |\n"
        ox_roster_gate $roster_status $roster_cells $t "cell oxrail__inv_1 is built and still a row"
    }
    ox_test "spec roster gate past: a roster cell neither built nor a row of UNMET.md fails" {
        ox_roster_gate $roster_status $roster_cells [ox_roster_unmet_edit "$roster_row\n" ""] \
            "cell oxrail__inv_4 is not built"
    }
    ox_test "spec roster gate past: a row of UNMET.md without the reason 'not built yet' fails" {
        ox_roster_gate $roster_status $roster_cells [ox_roster_unmet_edit {^(\|\s*`oxrail__inv_4`.*\|)\s*not built yet\s*\|$} {\1 not drawn yet |}] \
            "reason 'not drawn yet'"
    }
    ox_test "spec roster gate past: two rows of one cell in UNMET.md fail" {
        ox_roster_gate $roster_status $roster_cells [ox_roster_unmet_edit "($roster_row)" "\\1\n\\1"] \
            "cell oxrail__inv_4 has 2 rows"
    }
    ox_test "spec roster gate past: a row naming no roster item fails" {
        ox_roster_gate $roster_status $roster_cells [ox_roster_unmet_edit "($roster_row)" "\\1\n| `oxrail__inv_5` | - | - | not built yet |"] \
            "`oxrail__inv_5` is no cell or fault"
    }
    ox_test "spec roster gate inside: the row of a cell not built, written with other spacing, passes" {
        set t [ox_roster_unmet_edit {^\|\s*`oxrail__inv_4`\s*\|(.*)\|\s*not built yet\s*\|$} {|  `oxrail__inv_4`  |\1|   not built yet|}]
        set m [ox_roster_problems $roster_status $roster_cells $t $roster_unmet]
        if {[llength $m]} { ox_fail [join $m { | }] }
        string cat "no problem"
    }
    # what "built" means, each part one step past on the project: the cell or fault is then not
    # built and, having no row, fails naming why
    set roster_cinv [dict get $roster cells oxrail__cinv_1]
    foreach {what change must} [list \
        "the conditional inverter's spec lab 06 (its folder is labs/05_cinv_1/)" {cells oxrail__cinv_1 lab 06} "folders labs/06_*/" \
        "the conditional inverter's spec levels 1 (its LEF is 2 rows high)" {cells oxrail__cinv_1 levels 1} "not 1 rows" \
        "the tap without its lab (spec lab 05, its folder is cells/oxrail__tap_1/)" {cells oxrail__tap_1 lab 05} "labs/05_cinv_1/ lacks oxrail__tap_1.sch, oxrail__tap_1.tcl" \
        "the views without the conditional inverter's Verilog module" {verilog oxrail__cinv_1} "no module in views/oxrail.v" \
        "the views without the conditional inverter's tt Liberty cell" {lib oxrail__cinv_1} "no cell in views/oxrail__tt" \
        "the mux fault's case without its '# spec:' line" {fault_spec mux2_select_data_swapped} "0 cases of tests/cases/*.edits name it" \
        "the mux fault's case without '# fails: sim'" {fault_sim mux2_select_data_swapped} "has no '# fails: sim'" \
        "a cell of the project the roster lacks (oxrail__nand2_2 in labs/02_nand2_1/)" {extra oxrail__nand2_2} "cell oxrail__nand2_2 of the project is not in the roster"] {
        ox_test "spec roster gate past: $what fails" {
            set r $roster; set p $roster_project
            lassign $change k a b
            switch -- $k {
                cells {
                    set e [dict get $r cells $a]
                    lset e [expr {$b eq "lab" ? 0 : 2}] [lindex $change 3]
                    dict set r cells $a $e
                }
                extra { dict set p cells $a [file join $ox_root labs 02_nand2_1] }
                verilog { dict set p verilog [regsub -line "^\\s*module\\s+$a\\M" [dict get $p verilog] "module renamed_$a"] }
                lib {
                    set lib [lindex [dict keys [dict get $p libs]] 0]
                    set kept [dict create]
                    dict for {key v} [dict get $p libs $lib] { if {![string match "*/cell($a)#*" $key]} { dict set kept $key $v } }
                    dict set p libs $lib $kept
                }
                fault_spec - fault_sim {
                    set fcs [lmap fc [dict get $p faults] {
                        if {[dict get $fc spec] eq $a} {
                            if {$k eq "fault_spec"} { dict set fc spec "" } else { dict set fc fails [lsearch -all -inline -not [dict get $fc fails] sim] }
                        }
                        set fc
                    }]
                    dict set p faults $fcs
                }
            }
            ox_roster_gate [ox_roster_status $r $p] [dict get $p cells] [ox_read $roster_unmet] $must
        }
    }

    # one lab, two cells (as lab 10 holds and2_1 and or2_1): a made-up project in
    # build/tests/spec/roster/two/ with lab 10's folder holding both, and their views
    ox_test "spec roster gate: one lab folder holding two cells passes both; a second folder of that lab fails both" {
        set root [file join $spec_dir roster two]
        set dir [file join $root labs 10_and2_or2]
        file mkdir $dir
        set p [dict create root $root views [file join $root views] faults {} cells {} lef "" verilog "" libs {}]
        set flat [dict create]
        foreach c {oxrail__and2_1 oxrail__or2_1} {
            foreach f [list $c.sch $c.tcl function.txt check.tcl] { ox_write [file join $dir $f] "" }
            dict set p cells $c $dir
            dict append p lef "MACRO $c\n  SIZE 1.84 BY [expr {2 * $ox(height)}] ;\nEND $c\n"
            dict append p verilog "module $c (A, B, Y);\nendmodule\n"
            dict set flat "library(x)#0/cell($c)#0" ""
            dict set flat "library(x)#0/cell($c)#0/pin(Y)#0/timing()#0" ""
        }
        dict set p libs x.lib $flat
        set st {}
        foreach c {oxrail__and2_1 oxrail__or2_1} { lappend st [ox_roster_cell_problems $p $c [dict get $roster cells $c]] }
        ox_expect {$st eq {{} {}}} "one folder: [join [concat {*}$st] { | }]"
        file mkdir [file join $root labs 10_or2]
        set st {}
        foreach c {oxrail__and2_1 oxrail__or2_1} { lappend st [ox_roster_cell_problems $p $c [dict get $roster cells $c]] }
        foreach c {oxrail__and2_1 oxrail__or2_1} w $st {
            ox_expect {[llength $w] == 1 && [string match "2 folders labs/10_*" [lindex $w 0]]} "two folders, $c: [join $w { | }]"
        }
        string cat "labs/10_and2_or2/: both built; with labs/10_or2/ too: [lindex $st 0 0] (each)"
    }
}
