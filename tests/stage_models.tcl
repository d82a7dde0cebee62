# Stage models: the model include of every deck (build/models/sky130_<section>.spice, scripts/spice_models.tcl)
# against the kit's full library. Runs after every stage that writes decks, and reads theirs from build/.
# (1) The include holds every nfet_01v8* / pfet_01v8* the kit's models_fet.spice defines, is made again
#     when made from other files, and a wrong kit (PDK=nokit) is refused naming nokit.
# (2) A sample of decks, the smallest of each kind that the stages wrote (characterisation leakage and
#     timing, stage sim, the off-grid re-simulation, the bench's leakage and kit timing, the Bennett block's
#     kit deck, a damaged cell, the lab's planted pfet_01v8 layout), each run twice, with the include and
#     with the kit's full library (.lib, same section): every value the deck prints (.meas results, printed
#     vectors, OXV lines) must be the same text.
# (3) Planted: one value one digit off fails the comparison naming it; an include without the pfet_01v8_hvt
#     fails the inverter's deck naming that device, and the runners' fallback swaps the full library in
#     for it; a deck calling the kit's conb_1 (a poly resistor, not held) runs with the full library under
#     both runners (scripts/sim.tcl, tests/bench/simulate.tcl) and gives its values; a deck including the kit's
#     whole sky130_fd_sc_hd.spice but calling only its inverter keeps the include.
# Each test's work is a proc (md_*): the stage runs in tests/run.tcl's own scope, so it sets no global
# but those named md_*.
source [file join $ox_root scripts sim.tcl]
source [file join $ox_root tests bench simulate.tcl]

set md_dir [ox_scratch models]
set md_jobs [ox_nproc]

# ---------------------------------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------------------------------
# The section of a deck's models line: its model include's, or its full library's (.lib ... SECTION).
set md_re_inc {(?n)^[ \t]*\.include[ \t]+"?[^"\n]*/models/sky130_([A-Za-z0-9_]+)\.spice"?[ \t]*$}
set md_re_lib {(?n)^[ \t]*\.lib[ \t]+"?[^"\n]*sky130\.lib\.spice"?[ \t]+([A-Za-z0-9_]+)[ \t]*$}
set md_re_note {(?n)^\* oxrail: .* the kit's full library\n}

# TEXT (a deck from FILE) with its models line set to MODELS: "include" (the model include of its
# section, or the file INC) or "full" (the kit's library). Errors naming FILE when it has no models line.
proc md_deck_with {file text models {inc ""}} {
    set text [regsub $::md_re_note $text ""]
    if {![regexp -indices $::md_re_inc $text span sec] && ![regexp -indices $::md_re_lib $text span sec]} {
        error "$file: no model include or kit library line"
    }
    set section [string range $text {*}$sec]
    if {$models eq "full"} {
        set line ".lib \"[ox_spice_kit_lib]\" $section"
    } else {
        set line ".include \"[expr {$inc eq "" ? [ox_spice_models_include $section] : $inc}]\""
    }
    return [string replace $text {*}$span $line]
}

# Run decks RUNS (list of {dir text}) as written (no fallback), md_jobs at a time, each in its folder
# with the kit's spinit and one thread; returns {exit-code seconds} of each, logs in DIR/deck.log.
proc md_run {runs} {
    set init "[ox_read [file join [ox_kit] libs.tech combined spinit]]\nset num_threads=1\n"
    set cmds {}
    foreach r $runs {
        lassign $r dir text
        file delete -force $dir
        file mkdir $dir
        ox_write [file join $dir .spiceinit] $init
        ox_write [file join $dir deck.sp] $text
        lappend cmds [list [list sh -c {cd "$1" && s=$(date +%s.%N) && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.log 2>&1 < /dev/null; rc=$?; echo "$s $(date +%s.%N)"; exit $rc} sh $dir]]
    }
    set out {}
    foreach r [ox_exec_all $cmds $::md_jobs] {
        lassign $r rc txt
        lassign [lindex [split $txt \n] end] t0 t1
        lappend out [list $rc [expr {[string is double -strict $t0] && [string is double -strict $t1] ? $t1 - $t0 : -1}]]
    }
    return $out
}

# The values a log prints: dict key -> text. "name = ..." lines (.meas results with their targ/trig or
# from/to, printed vectors) keyed by name, the whole line the value; "OXV name value" lines keyed OXV:name.
# ngspice's own statistics (names with spaces, and Stack) are not values of the deck.
proc md_values {log} {
    set v [dict create]
    foreach line [split [ox_read $log] \n] {
        set t [string trim $line]
        if {[regexp {^OXV\s+(\S+)\s+(.*)$} $t - n x]} {
            dict set v OXV:$n $x
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $t - n x] && $n ne "Stack"} {
            dict set v [string tolower $n] [regsub -all {\s+} $x " "]
        }
    }
    return $v
}

# Why a run failed (exit code RC, log LOG), or "".
proc md_run_problem {rc log} {
    set t [expr {[file exists $log] ? [ox_read $log] : ""}]
    if {[regexp -line {^.*(?:[Ee]rror|aborted|Timestep too small|[Uu]nknown subckt|could not find).*$} $t first]} {
        return "ngspice: [string trim $first] (see [ox_rel $log])"
    }
    if {$rc} { return "ngspice exit $rc (see [ox_rel $log])" }
    return ""
}

# The differences between value dicts A (include) and B (full library): one text each.
proc md_diff {a b} {
    set out {}
    dict for {k x} $a {
        if {![dict exists $b $k]} {
            lappend out "$k only with the include ($x)"
        } elseif {[dict get $b $k] ne $x} {
            lappend out "$k: '$x' with the include, '[dict get $b $k]' with the full library"
        }
    }
    dict for {k x} $b { if {![dict exists $a $k]} { lappend out "$k only with the full library ($x)" } }
    return $out
}

# The judgement of one deck's pair of runs: its detail, or an error naming what differs.
proc md_judge {deck inc full} {
    lassign $inc rci ti logi
    lassign $full rcf tf logf
    foreach {rc log what} [list $rci $logi include $rcf $logf "full library"] {
        set p [md_run_problem $rc $log]
        if {$p ne ""} { ox_fail "[ox_rel $deck] with the $what: $p" }
    }
    set vi [md_values $logi]
    set vf [md_values $logf]
    set d [md_diff $vi $vf]
    if {[llength $d]} {
        ox_fail "[ox_rel $deck]: [llength $d] of [dict size $vf] values differ: [join [lrange $d 0 4] {; }]"
    }
    if {![dict size $vi]} { ox_fail "[ox_rel $deck]: no values printed" }
    format "%d values the same text (e.g. %s = %s); ngspice %.2f s with the include, %.2f s with the full library" \
        [dict size $vi] [lindex [dict keys $vi] 0] [lindex [dict values $vi] 0] $ti $tf
}

# TEXT of an include without the .subckt ... .ends block of DEVICE.
proc md_without {text device} {
    set out {}
    set skip 0
    foreach line [split $text \n] {
        if {!$skip && [regexp -nocase "^\\.subckt\\s+$device\\s" $line]} { set skip 1 }
        if {!$skip} { lappend out $line }
        if {$skip && [regexp -nocase {^\.ends\M} [string trim $line]]} { set skip 0 }
    }
    return [join $out \n]
}

# Value text X with one digit changed: the last digit of its first number's mantissa, plus one (9: 8).
proc md_one_digit_off {x} {
    if {![regexp -indices {^\s*[-+]?(\d*\.?\d+)} $x - m]} { error "no number in '$x'" }
    set k [lindex $m 1]
    set d [string index $x $k]
    return [string replace $x $k $k [expr {$d == 9 ? 8 : $d + 1}]]
}

# ---------------------------------------------------------------------------------------------------
# (1) The include
# ---------------------------------------------------------------------------------------------------
# Every nfet_01v8* / pfet_01v8* .subckt of the kit's models_fet.spice held by each corner's include.
proc md_held_check {} {
    global ox ox_corner_order
    set fet [file join [ox_kit] libs.tech combined continuous models_fet.spice]
    set kit {}
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(sky130_fd_pr__[np]fet_01v8\S*)} [ox_read $fet]] {
        lappend kit [string tolower $n]
    }
    ox_expect {[llength $kit] > 0} "$fet: no nfet_01v8 or pfet_01v8"
    foreach corner $ox_corner_order {
        set inc [ox_spice_models_include [dict get [ox_corner $corner] models]]
        set held [ox_spice_models_held $inc]
        set lack [lmap n $kit {expr {$n in $held ? [continue] : $n}}]
        ox_expect {![llength $lack]} "[ox_rel $inc] lacks [join $lack {, }]"
        foreach n [list $ox(nfet) $ox(pfet) sky130_fd_pr__pfet_01v8] {
            ox_expect {[string tolower $n] in $held} "[ox_rel $inc] lacks $n"
        }
    }
    format "%s each hold %s" [join [lmap c $ox_corner_order {ox_rel [ox_spice_models_file [dict get [ox_corner $c] models]]}] {, }] [join [lsort $kit] { }]
}

# A fresh process's ox_spice_models_include SECTION: {exit-code output}, with the environment SET.
proc md_include_in_child {section {set {}}} {
    set script "source [file join $::ox_root scripts oxrail.tcl]; puts \[ox_spice_models_include $section\]"
    return [ox_exec [list [info nameofexecutable] << $script] $set]
}

# The tt include made again when a stamp line differs (the kit library's size one more) and when missing,
# the same text; kept (not written) when current.
proc md_remade_check {} {
    set sec [dict get [ox_corner tt] models]
    set inc [ox_spice_models_file $sec]
    set text [ox_read $inc]
    set lines [split $text \n]
    if {![regexp {^(\*\s+\S+\s+)(\d+)(\s.*)$} [lindex $lines 2] - pre size rest]} {
        ox_fail "[ox_rel $inc]: no stamp line of the kit's library on line 3"
    }
    lset lines 2 "$pre[expr {$size + 1}]$rest"
    ox_write $inc [join $lines \n]
    file stat $inc st
    set ino $st(ino)
    lassign [md_include_in_child $sec] rc out
    ox_expect {$rc == 0} "ox_spice_models_include: $out"
    file stat $inc st
    ox_expect {[ox_read $inc] eq $text && $st(ino) != $ino} "[ox_rel $inc] not made again after its stamp changed"
    file delete $inc
    lassign [md_include_in_child $sec] rc out
    ox_expect {$rc == 0 && [file exists $inc] && [ox_read $inc] eq $text} "[ox_rel $inc] not made when missing: $out"
    # kept: the same file (a remade include is a new file, renamed over the old)
    file stat $inc st
    set ino $st(ino)
    lassign [md_include_in_child $sec] rc out
    file stat $inc st
    ox_expect {$rc == 0 && $st(ino) == $ino} "[ox_rel $inc] written again although current"
    string cat "a kit file's size changed in its stamp: made again; missing: made; current: kept"
}

proc md_nokit_check {} {
    lassign [md_include_in_child tt {PDK nokit}] rc out
    ox_expect {$rc != 0} "exit 0 with PDK=nokit: $out"
    ox_expect {[string match "*nokit*" $out]} "no 'nokit' in: $out"
    return $out
}

ox_test "models: the include of every corner holds every nfet_01v8* and pfet_01v8* of the kit's models_fet.spice" md_held_check
ox_test "models: the include is made again when made from other files, else kept" md_remade_check
ox_test "models: PDK=nokit: the model include is refused naming nokit" md_nokit_check

# ---------------------------------------------------------------------------------------------------
# (2) A sample of the stages' decks, with the include and with the full library
# ---------------------------------------------------------------------------------------------------
# label, the stage that writes them, their pattern under build/ (the smallest file of it is run; the lab's
# newest).
set md_groups {
    "characterisation leakage" build   char/*/leak_*/*.sp
    "characterisation timing"  build   char/*/timing_*/*.sp
    "sim"                      sim     tests/sim/oxrail__*/*.sp
    "liberty off-grid"         liberty tests/liberty/offgrid_*/*/*.sp
    "bench leakage"            bench   tests/bench/runs/leak_*/deck.sp
    "bench kit timing"         bench   tests/bench/runs/timing_*_kit_*/deck.sp
    "bennett block kit"        bennett tests/bennett/run/kit/*.sp
    "damaged"                  damaged tests/damaged/*/sim/*.sp
    "lab planted pfet_01v8"    lab     labs/01_inv_1/oxrail__inv_1_pfet01v8.mag-*/sim_tt/*.sp
}

# The deck matching PATTERN under build/: the smallest, or with NEWEST the newest;
# "" when there is none.
proc md_pick {pattern newest} {
    set files [glob -nocomplain [file join $::ox_root build {*}[file split $pattern]]]
    if {![llength $files]} { return "" }
    if {$newest} {
        return [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $files] end]
    }
    return [lindex [lsort -command {apply {{a b} {expr {[file size $a] - [file size $b]}}}} $files] 0]
}

# The runs of the sample (md_runs: {dir text} each) and, per deck, its label, path and first run's index
# (md_pairs); a group without a deck, or a deck without a models line, is a failed test here.
set md_runs {}
set md_pairs {}
foreach {md_label md_stage md_pattern} $md_groups {
    set md_deck [md_pick $md_pattern [string match lab* $md_label]]
    if {$md_deck eq ""} {
        ox_test "models: $md_label" [list ox_fail "no deck build/$md_pattern (run stage $md_stage first)"]
        continue
    }
    set md_d [file join $md_dir [string map {" " _} $md_label]]
    set md_text [ox_read $md_deck]
    if {[catch {list [md_deck_with $md_deck $md_text include] [md_deck_with $md_deck $md_text full]} md_both]} {
        ox_test "models: $md_label" [list ox_fail $md_both]
        continue
    }
    lappend md_pairs $md_label $md_deck [llength $md_runs]
    lappend md_runs [list [file join $md_d include] [lindex $md_both 0]] [list [file join $md_d full] [lindex $md_both 1]]
}

# (3) planted: an include without the pfet_01v8_hvt, run on the sim stage's inverter deck as it is
set md_sim [file join $ox_root build tests sim oxrail__inv_1 sim_oxrail__inv_1_tt.sp]
set md_missing [file join $md_dir missing models sky130_tt.spice]
file mkdir [file dirname $md_missing]
ox_write $md_missing [md_without [ox_read [ox_spice_models_include tt]] $ox(pfet)]
set md_missing_run -1
if {[file exists $md_sim]} {
    set md_missing_run [llength $md_runs]
    lappend md_runs [list [file join $md_dir missing run] [md_deck_with $md_sim [ox_read $md_sim] include $md_missing]]
}

# Every run: {exit-code seconds log}.
set md_res [lmap md_r [md_run $md_runs] md_s $md_runs {list {*}$md_r [file join [lindex $md_s 0] deck.log]}]

foreach {md_label md_deck md_i} $md_pairs {
    ox_test "models: $md_label ([ox_rel $md_deck]): every value the same with the include and the full library" \
        [list md_judge $md_deck [lindex $md_res $md_i] [lindex $md_res [expr {$md_i + 1}]]]
}

# ---------------------------------------------------------------------------------------------------
# (3) Planted cases and the fallback
# ---------------------------------------------------------------------------------------------------
# The last value of the first sample deck one digit off: exactly it reported; unchanged: none.
proc md_digit_check {deck inc full} {
    set vi [md_values [lindex $inc 2]]
    set vf [md_values [lindex $full 2]]
    ox_expect {[dict size $vi] > 0} "[ox_rel $deck]: no values"
    set k [lindex [dict keys $vi] end]
    set d [md_diff [dict replace $vi $k [md_one_digit_off [dict get $vi $k]]] $vf]
    ox_expect {[llength $d] == 1 && [string match "$k: *" [lindex $d 0]]} "not exactly $k reported: $d"
    set same [md_diff $vi $vf]
    ox_expect {![llength $same]} "the unchanged values differ: $same"
    return [lindex $d 0]
}

# The run RES of the inverter's deck with an include without DEVICE: failed naming it; and
# ox_spice_models_fit swaps the full library in for it.
proc md_missing_check {res device} {
    lassign $res rc t log
    set p [md_run_problem $rc $log]
    ox_expect {$p ne ""} "[ox_rel $log]: ran without $device"
    ox_expect {[string match -nocase "*$device*" $p]} "failed, but not naming $device: $p"
    set fit [ox_spice_models_fit [ox_read [file join [file dirname $log] deck.sp]]]
    ox_expect {[regexp $::md_re_lib $fit] && [string match "*$device not held by*" $fit]} \
        "ox_spice_models_fit kept the include: [string range $fit 0 300]"
    string cat "$p; ox_spice_models_fit: [lindex [regexp -inline -line {^\* oxrail: .*$} $fit] 0]"
}

if {[llength $md_pairs]} {
    ox_test "models planted: one value one digit off fails the comparison, naming it" \
        [list md_digit_check [lindex $md_pairs 1] [lindex $md_res [lindex $md_pairs 2]] [lindex $md_res [expr {[lindex $md_pairs 2] + 1}]]]
}
if {$md_missing_run < 0} {
    ox_test "models planted: an include without $ox(pfet)" [list ox_fail "no deck [ox_rel $md_sim] (run stage sim first)"]
} else {
    ox_test "models planted: an include without $ox(pfet) fails the inverter's deck naming it; the fallback swaps the full library in" \
        [list md_missing_check [lindex $md_res $md_missing_run] $ox(pfet)]
}

# A deck calling the kit's conb_1: its two poly resistors (sky130_fd_pr__res_generic_po) are not held.
proc md_conb_deck {head} {
    set hd [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    append head ".include \"$hd\"\nVvdd vdd 0 1.8\nX1 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1\n"
    append head "Rhi hi 0 10k\nRlo lo vdd 10k\n.control\nop\nlet vhi = v(hi)\nlet vlo = v(lo)\nprint vhi vlo\n"
    append head "echo OXV hi \$&v(hi)\necho OXV lo \$&v(lo)\n.endc\n.end\n"
    return $head
}
# The conb deck's written text SP (WHERE) holds the full library and the note naming the resistor, and
# its values HI and LO lie between the rails, off them (the resistors were simulated).
proc md_conb_judge {sp where hi lo} {
    ox_expect {[regexp $::md_re_lib $sp] && ![regexp $::md_re_inc $sp]} "$where kept the include"
    ox_expect {[string match "*sky130_fd_pr__res_generic_po not held by*" $sp]} "no note naming sky130_fd_pr__res_generic_po in $where"
    ox_expect {$hi > 0.9 && $hi < 1.8 && $lo > 0 && $lo < 0.9} "$where: HI $hi V, LO $lo V (the resistors not simulated?)"
    return "$where with the full library: HI $hi V, LO $lo V through 10 kohm"
}
proc md_fallback_sim {dir} {
    set log [ox_spice_run $dir conb [md_conb_deck [ox_spice_header tt]]]
    set v [ox_spice_values $log]
    md_conb_judge [ox_read [file join $dir conb.sp]] [ox_rel $dir]/conb.sp [ox_need $v hi conb.sp] [ox_need $v lo conb.sp]
}
proc md_fallback_bench {dir} {
    file mkdir $dir
    set logs [bn_run [list [dict create name conb kind leak text [md_conb_deck [bn_header tt "conb fallback" ""]]]] $dir 1]
    set v [bn_values [dict get $logs conb]]
    md_conb_judge [ox_read [file join $dir conb deck.sp]] [ox_rel $dir]/conb/deck.sp [bn_need $v vhi conb] [bn_need $v vlo conb]
}
# A deck including the kit's whole sky130_fd_sc_hd.spice and calling its inv_1 only: kept as it is.
proc md_fallback_hd {} {
    global ox
    set hd [file join [ox_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set deck "[ox_spice_header tt].include $hd\nX1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n.end\n"
    set fit [ox_spice_models_fit $deck]
    ox_expect {$fit eq $deck} "changed: [string range $fit 0 300]"
    set devs [ox_spice_deck_devices $deck . [list [ox_spice_models_include tt]]]
    ox_expect {$devs eq [lsort [string tolower [list $ox(nfet) $ox(pfet)]]]} "devices found: $devs"
    string cat "it instantiates [join $devs {, }], both held"
}

ox_test "models fallback: scripts/sim.tcl runs a deck calling the kit's conb_1 with the full library, and it gives its values" \
    [list md_fallback_sim [file join $md_dir fallback_sim]]
ox_test "models fallback: the bench's runner runs a deck calling the kit's conb_1 with the full library, and it gives its values" \
    [list md_fallback_bench [file join $md_dir fallback_bench]]
ox_test "models fallback: a deck including the kit's whole sky130_fd_sc_hd.spice but calling only its inverter keeps the include" \
    md_fallback_hd
