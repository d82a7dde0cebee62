# Stage spec: the project's own files carry every value of the sign-off spec
# ../shared/spec/signoff.tcl (read, never copied: the project writes its files by hand):
#   tech/signoff.tcl          ox_corners (name, models, temp, vdd, rc), ox_limit, ox_conv, ox_bennett
#   block/oxrail.sdc          clock, input/output delay, input transition, load, derates, design limits
#   views/oxrail__<corner>.lib   per spec corner: nom_temperature, nom_voltage, operating_conditions,
#                             thresholds, units, default_max_transition and every input pin's
#                             max_transition, every output pin's max_capacitance, default_max_fanout
# Numbers compare numerically (1.80 equals 1.8), lists element by element, words exactly. Each
# mismatch names the file, the key and both values. The spec and tech/signoff.tcl are sourced in
# a safe child interpreter; the SDC is read there too, with its commands recorded, not run.
# Gate cases (build/tests/spec): copies with one value moved just past equality each fail with
# exactly one new mismatch naming file, key and both values; the same value written differently
# but equal (just inside) adds none. Bad input (a missing spec, a Tcl error) is an error naming
# the file.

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
    lappend want default_max_fanout spec_limit(max_fanout) [dict get $lim max_fanout]
    # every input pin's max_transition, every output pin's max_capacitance
    set npin [dict create input 0 output 0]
    foreach k [lsort -dictionary [dict keys $flat]] {
        if {![regexp "^[regsub -all {[()\[\]\\.*+?]} $lib {\\&}]/(cell\\(\[^)\]*\\)#\\d+/pin\\(\[^)\]*\\)#\\d+)/direction#0\$" $k - pin]} continue
        set dir [dict get $flat $k]
        if {$dir eq "input"} {
            dict incr npin input
            lappend want $pin/max_transition spec_limit(max_transition_ns) [dict get $lim max_transition_ns]
        } elseif {$dir eq "output"} {
            dict incr npin output
            lappend want $pin/max_capacitance spec_limit(max_capacitance_pf) [dict get $lim max_capacitance_pf]
        }
    }
    foreach d {input output} {
        if {![dict get $npin $d]} { lappend out "[ox_spec_rel $file]: no $d pin to check" }
    }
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
    return $out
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
# baseline. Each copy with EXP -> SUB of PASTS {SUB VALUE ...} (one value moved just past equality,
# above and below) must fail with exactly one new mismatch that names its file, KEY, the moved
# VALUE and the spec value WANT; the copy with EXP -> INSIDE (the same number written otherwise)
# adds none.
proc ox_spec_gate {check src name exp pasts inside key want} {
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
    set fi [ox_spec_mutant $src $name-inside $exp $inside]
    set mi [ox_spec_rest [{*}$check $fi]]
    set extra [lmap x $mi { expr {$x in $m0 ? [continue] : $x} }]
    if {[llength $extra]} { ox_fail "[ox_spec_rel $fi] (equal value written otherwise) fails: [join $extra { | }]" }
    return "[join $res { | }] | [file tail [file dirname $fi]] passes"
}

set spec_tech [file join $ox_root tech signoff.tcl]
set spec_sdc  [file join $ox_root block oxrail.sdc]
# the Liberty gate runs on the project's first corner
set spec_lib_corner [dict get $ox_corners([lindex $ox_corner_order 0]) name]
set spec_lib  [file join $ox_root views oxrail__$spec_lib_corner.lib]

ox_test "spec gate: tech/signoff.tcl ff temp -40 -> -39 and -41 fail, -40.0 passes" {
    ox_spec_gate [list ox_spec_check_signoff [ox_spec_need]] $spec_tech ff_temp \
        {(\mff\s+\{[^\}]*\mtemp\s+)-40\M} {{\1-39} -39 {\1-41} -41} {\1-40.0} "ox_corners(ff) temp" -40
}

ox_test "spec gate: tech/signoff.tcl gmin 1e-18 -> 1.1e-18 and 0.9e-18 fail, 1.0e-18 passes" {
    ox_spec_gate [list ox_spec_check_signoff [ox_spec_need]] $spec_tech gmin \
        {(\mgmin\s+)1e-18\M} {{\11.1e-18} 1.1e-18 {\10.9e-18} 0.9e-18} {\11.0e-18} "ox_bennett(gmin)" 1e-18
}

ox_test "spec gate: block/oxrail.sdc derate late 1.05 -> 1.051 and 1.049 fail, 1.050 passes" {
    ox_spec_gate [list ox_spec_check_sdc [ox_spec_need]] $spec_sdc derate_late \
        {(set_timing_derate\s+-late\s+)1\.05\M} {{\11.051} 1.051 {\11.049} 1.049} {\11.050} "set_timing_derate -late" 1.05
}

ox_test "spec gate: block/oxrail.sdc output delay 0.5 -> 0.501 and 0.499 fail, 0.50 passes" {
    ox_spec_gate [list ox_spec_check_sdc [ox_spec_need]] $spec_sdc output_delay \
        {(set_output_delay\s+)0\.5\M} {{\10.501} 0.501 {\10.499} 0.499} {\10.50} "set_output_delay" 0.5
}

# (the pin of that cell only: every cell's every input carries the same max_transition; the first
#  quantifier .*? is non-greedy, which makes the whole Tcl RE prefer the shortest match)
ox_test "spec gate: views/oxrail__$spec_lib_corner.lib pin max_transition 1.5 -> 1.501 and 1.499 fail, 1.5 passes" {
    ox_spec_gate [list ox_spec_check_lib [ox_spec_need] $spec_lib_corner] $spec_lib max_transition \
        {(cell \("oxrail__inv_1"\).*?pin \("A"\).*?\n\s+max_transition\s*:\s*)1\.50*\s*;} \
        {{\11.501;} 1.501 {\11.499;} 1.499} {\11.5;} \
        "cell(oxrail__inv_1)/pin(A)/max_transition" 1.5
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
