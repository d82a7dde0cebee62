# Stage liberty: the regenerated views (build/views, written by the build stage with
# char/characterize.tcl and char/write_verilog.tcl; not re-characterised here) against the committed
# views/: Liberty through ox_lib_compare (1 %, times 1 % or 0.5 ps), oxrail.v byte for byte; off the
# grid, at every corner, each input's grid cells where its committed tables bend most (lib_bend_cells)
# re-simulated at their midpoints in every arc state (char/charlib.tcl ox_arc_states) must match the
# bilinear interpolation of the table of its `when` within 5 % or 2 ps (the larger), and so must the
# points of ../shared/cases/c-6-between-grid-points. (A halved delay is among the damaged copies,
# tests/stage_damaged.tcl.)
# The NOR2's A->Y rise after the input histories of ../shared/cases/c-3-nor2-stack-history against the
# committed tables (a table holds the slowest history: each edge from the operating point).
# The form of every cell (ox_lib_form: pg_pins and voltage_map per power clock, related pins per level,
# leakage "when" over the valid vectors only, one arc per arc state with its sense, `when` and sdf_cond
# where an input has several, one internal_power per arc and clock), with copies each one step off that
# must fail on exactly that; the Verilog models (the function on valid vectors, x where a complement pair
# is equal; one specify path per Liberty arc, a conditional arc's under its sdf_cond, and iverilog taking
# each state's delay); function.txt's extra lines and their refusals.
source [file join $ox_root char charlib.tcl]
source [file join $ox_root char libcheck.tcl]

set lib_dir [ox_scratch liberty]
set lib_names [lmap c $ox_corner_order { string cat oxrail__ [dict get [ox_corner $c] name] .lib }]

# Re-simulation gate: a value re-simulated off the table grid against the table's bilinear
# interpolation; the limit is 5 % of the simulated value or 2 ps, the larger. "" when it holds.
proc ox_resim_judge {what sim tab} {
    set lim [expr {max(0.05 * abs($sim), 0.002)}]
    if {abs($tab - $sim) > $lim} {
        return [format "%s: simulated %.4f ns, table interpolation %.4f ns (limit %.4f ns)" $what $sim $tab $lim]
    }
    return ""
}

foreach lib_n $lib_names {
    ox_test "liberty $lib_n matches views/" {
        set new [file join $ox_root build views $lib_n]
        set ref [file join $ox_root views $lib_n]
        foreach f [list $new $ref] { ox_expect {[file exists $f]} "$f is missing" }
        set mm [ox_lib_compare $ref $new]
        if {[llength $mm]} {
            ox_fail "[llength $mm] mismatches: [join [lrange $mm 0 4] {; }][expr {[llength $mm] > 5 ? " ..." : ""}]"
        }
        set flat [ox_lib_parse $new]
        set cells [llength [lsearch -all -regexp [dict keys $flat] {^library\([^/]*\)#0/cell\([^/]*\)#0$}]]
        set tables [llength [dict keys $flat {*/cell_rise(*)#0/values#0}]]
        ox_expect {$cells == [dict size [ox_cells]]} "$new holds $cells cells, ox_cells has [dict size [ox_cells]]"
        format "%d cells, %d cell_rise tables, %d attributes compared" $cells $tables [dict size $flat]
    }
}

ox_test "liberty oxrail.v matches views/ byte for byte" {
    set new [file join $ox_root build views oxrail.v]
    set ref [file join $ox_root views oxrail.v]
    foreach f [list $new $ref] { ox_expect {[file exists $f]} "$f is missing" }
    if {[catch {ox_chk_same_file $new $ref} e]} { ox_fail $e }
    set b [ox_read $new]
    foreach def {{} -DUSE_POWER_PINS} {
        if {[catch {exec iverilog {*}$def -o [file join $lib_dir v.vvp] $new} e]} {
            ox_fail "iverilog $def $new: $e"
        }
    }
    set nmod [regexp -all -line {^module } $b]
    ox_expect {$nmod == [dict size [ox_cells]]} "$new has $nmod modules, ox_cells has [dict size [ox_cells]]"
    format "%d bytes, %d modules, compiles with and without USE_POWER_PINS" [string length $b] $nmod
}

# Specs of the library's cells, and the cells of each new kind: a complement pair (a level-0 mux), two
# power clock pairs.
set lib_specs [dict create]
set lib_comp {}; set lib_two {}
dict for {c -} [ox_cells] {
    if {[catch {ox_spec_oxrail $c} sp]} {
        ox_test "liberty spec $c" [list ox_fail $sp]
        continue
    }
    dict set lib_specs $c $sp
    if {[llength [dict get $sp complements]]} { lappend lib_comp $c }
    if {[llength [dict get $sp phases]] > 1} { lappend lib_two $c }
}

# Off the grid: STA interpolates each table bilinearly between its grid points, so the grid must be fine
# enough that the interpolation stays within the re-simulation gate of the cell everywhere between them.
# Where it bends most is read from the committed tables themselves: along each axis, each interval's
# midpoint error of the straight line against the parabolas through it and its neighbour on either side
# (lib_bend); each grid cell scores the largest over its edges, every arc state and the four timing tables,
# over the gate's limit there. At every corner the lib_offgrid_n highest-scoring cells of each input are
# re-simulated at their geometric midpoints, every arc state, and each table's interpolation must lie within
# 5 % or 2 ps (the larger) of the cell.
set lib_offgrid_n 4
# Midpoint error estimate of the interval [X(I), X(I+1)] of values F (same length as X): the largest gap at
# the geometric midpoint between the line through the interval's ends and the parabola through them and the
# point before, or after.
proc lib_bend {x f i} {
    set a [lindex $x $i]; set b [lindex $x $i+1]
    set m [expr {sqrt($a * $b)}]
    set lin [expr {[lindex $f $i] + ([lindex $f $i+1] - [lindex $f $i]) * ($m - $a) / ($b - $a)}]
    set e 0.0
    foreach k [list [expr {$i - 1}] [expr {$i + 2}]] {
        if {$k < 0 || $k >= [llength $x]} continue
        set q 0.0
        foreach p [list $k $i [expr {$i + 1}]] {
            set l 1.0
            foreach r [list $k $i [expr {$i + 1}]] {
                if {$r != $p} { set l [expr {$l * ($m - [lindex $x $r]) / ([lindex $x $p] - [lindex $x $r])}] }
            }
            set q [expr {$q + $l * [lindex $f $p]}]
        }
        set e [expr {max($e, abs($q - $lin))}]
    }
    return $e
}
# The grid cells {i j score} of the tables TABS ({i1 i2 rows} each) by score: each cell's largest midpoint
# error estimate (lib_bend) on its four edges over all TABS, divided by the gate's limit at the cell.
proc lib_bend_cells {tabs} {
    set score [dict create]
    foreach tb $tabs {
        lassign $tb i1 i2 rows
        for {set i 0} {$i < [llength $i1] - 1} {incr i} {
            for {set j 0} {$j < [llength $i2] - 1} {incr j} {
                set e 0.0
                foreach jj [list $j [expr {$j + 1}]] {
                    set e [expr {max($e, [lib_bend $i1 [lmap r $rows {lindex $r $jj}] $i])}]
                }
                foreach ii [list $i [expr {$i + 1}]] {
                    set e [expr {max($e, [lib_bend $i2 [lindex $rows $ii] $j])}]
                }
                set v [expr {min([lindex $rows $i $j], [lindex $rows $i+1 $j+1])}]
                set sc [expr {$e / max(0.05 * abs($v), 0.002)}]
                if {![dict exists $score "$i $j"] || $sc > [dict get $score "$i $j"]} { dict set score "$i $j" $sc }
            }
        }
    }
    lsort -real -decreasing -index 2 [lmap {k v} $score {list {*}$k $v}]
}
ox_test "liberty off the grid: the bend score ranks first the grid cell where a table bends, and a plane scores 0" {
    set x {0.01 0.1 1 10}; set y {0.001 0.01 0.1 1}
    set plane [list $x $y [lmap a $x {lmap b $y {expr {0.2 + 0.01 * $a + 0.3 * $b}}}]]
    ox_expect {[lindex [lib_bend_cells [list $plane]] 0 2] < 1e-9} "a plane scores [lindex [lib_bend_cells [list $plane]] 0 2]"
    # the same plane with its last slew row raised 0.5 ns: it bends between 1 and 10 ns
    set bent [list $x $y [lmap a $x {lmap b $y {expr {0.2 + 0.01 * $a + 0.3 * $b + ($a == 10 ? 0.5 : 0)}}}]]
    set top [lindex [lib_bend_cells [list $bent]] 0]
    ox_expect {[lindex $top 0] == 2} "the first cell is [lrange $top 0 1], not in the slew interval 1 .. 10"
    format "plane: 0; bent between 1 and 10 ns: cell %d %d first (score %.3g)" {*}$top
}
# The off-grid decks of every corner (one a pin and midpoint slew, the cells' midpoint loads), run together.
set lib_og_jobs {}; set lib_og_what {}
foreach corner $ox_corner_order {
    set flat [ox_lib_parse [file join $ox_root views oxrail__[dict get [ox_corner $corner] name].lib]]
    dict for {cell spec} $lib_specs {
        foreach pin [dict get $spec inputs] {
            set arcs [ox_arc_states $spec $pin]
            if {![llength $arcs]} continue
            set tabs {}
            foreach st $arcs {
                foreach t {cell_rise cell_fall rise_transition fall_transition} {
                    lappend tabs [ox_lib_table $flat $cell Y $pin $t "" [ox_arc_when $spec $pin $st]]
                }
            }
            lassign [lindex $tabs 0] i1 i2
            set pts [dict create]
            foreach c [lrange [lib_bend_cells $tabs] 0 [expr {$lib_offgrid_n - 1}]] {
                lassign $c i j
                dict lappend pts [format %.6g [expr {sqrt([lindex $i1 $i] * [lindex $i1 $i+1])}]] \
                    [format %.6g [expr {sqrt([lindex $i2 $j] * [lindex $i2 $j+1])}]]
            }
            set k 0
            dict for {slew loads} $pts {
                lappend lib_og_jobs [ox_bench_timing $spec $corner $pin [list $slew] $loads [file join $lib_dir offgrid_$corner ${cell}_${pin}_[incr k]]]
                lappend lib_og_what [list $corner $cell $pin $slew $loads]
            }
        }
    }
}
set lib_og_logs [ox_spice_parallel [ox_nproc] $lib_og_jobs]
foreach corner $ox_corner_order {
    ox_test "liberty off the grid, $corner: every input's $lib_offgrid_n most bending grid cells re-simulated at their midpoints within 5 % or 2 ps" {
        set flat [ox_lib_parse [file join $ox_root views oxrail__[dict get [ox_corner $corner] name].lib]]
        set bad {}; set n 0; set worst {0 ""}
        foreach w $lib_og_what job $lib_og_jobs log $lib_og_logs {
            lassign $w c cell pin slew loads
            if {$c ne $corner} continue
            set spec [dict get $lib_specs $cell]
            set r [ox_parse_timing $spec $corner $pin [list $slew] $loads $log [file join {*}[lrange $job 0 1]].sp]
            foreach arc [dict get $r arcs] {
                set wh [dict get $arc when]
                foreach t {cell_rise cell_fall rise_transition fall_transition} {
                    foreach load $loads sim [lindex [dict get $arc $t] 0] {
                        set tab [ox_lib_interp [ox_lib_table $flat $cell Y $pin $t "" $wh] $slew $load]
                        set what "$cell $pin->Y $t[ox_lib_in $wh] at $slew ns / $load pF"
                        set why [ox_resim_judge $what $sim $tab]
                        if {$why ne ""} { lappend bad $why }
                        set x [expr {abs($tab - $sim) / max(0.05 * abs($sim), 0.002)}]
                        if {$x > [lindex $worst 0]} { set worst [list $x [format "%s: %.5f ns, table %.5f" $what $sim $tab]] }
                        incr n
                    }
                }
            }
        }
        ox_expect {$n} "nothing re-simulated off the grid at $corner"
        if {[llength $bad]} { ox_fail "[llength $bad] of $n past the gate: [join [lrange $bad 0 5] {; }]" }
        format "%d values within the gate; the closest %.2f of its limit (%s)" $n {*}$worst
    }
}

# A timing deck whose DC solution fell back to a transient op starts its edges from another history:
# ox_parse_timing refuses its log, naming the deck; the same log without ngspice's note is read.
ox_test "liberty gate operating point: a timing log with ngspice's 'Transient op started' note is refused naming the deck, without it read" {
    lassign [lindex $lib_og_what 0] corner cell pin slew loads
    set job [lindex $lib_og_jobs 0]
    set where [file join {*}[lrange $job 0 1]].sp
    set log [lindex $lib_og_logs 0]
    set spec [dict get $lib_specs $cell]
    ox_expect {![catch {ox_parse_timing $spec $corner $pin [list $slew] $loads $log $where}]} "the log as run was refused"
    set bad [regsub {\n} $log "\nNote: Transient op started\n"]
    ox_expect {[catch {ox_parse_timing $spec $corner $pin [list $slew] $loads $bad $where} e]} "the log with the note was read"
    ox_expect {[string match "$where: *transient op*" $e]} "the refusal does not name the deck and the cause: $e"
    set e
}

# ---- ../shared/cases/c-3-nor2-stack-history, as it stands: the NOR2's A->Y rise (A falls, B = 0) after A
# was high 10 ns, 100 ns, 1000 ns and for ever (the operating point), at each point of the case's table
# (corner, slew, load); the committed cell_rise must be no faster than any of them beyond the bench's
# delay gate (0.5 % + 0.05 ps + half the table's last digit): a table holds the slowest history.
# The cell's delay D (ns) past table value T (ns, printed to 6 decimals) beyond the bench's delay gate.
proc lib_past_table {d t} { expr {$d - $t > 0.005 * $d + 5e-5 + 5e-7} }
ox_test "liberty gate history: a delay 1.1 x the gate above the table fails, 0.9 x passes, below passes" {
    set t 0.080000
    set out {}
    foreach k {1.1 0.9 -1.1} want {1 0 0} {
        # d - t = k * (0.005 d + 5.05e-5)  =>  d = (t + k * 5.05e-5) / (1 - 0.005 k)
        set d [expr {($t + $k * 5.05e-5) / (1 - 0.005 * $k)}]
        ox_expect {[lib_past_table $d $t] == $want} "$k x: delay $d against $t judged [expr {$want ? "inside" : "past"}]"
        lappend out [format "%.6f %s" $d [expr {$want ? "fails" : "passes"}]]
    }
    string cat "table $t: " [join $out ", "]
}
# Cells of the case README's table row LINE: {corner slew_ns load_pf} or "" for another line.
proc lib_case_point {line} {
    if {![regexp {^\| (tt|ss|ff) [^|]*\| ([0-9.]+) ns, ([0-9.]+) pF \|} $line - c s l]} { return "" }
    list $c $s $l
}
# Deck of the NOR2 at CORNER: per point {slew load} of PTS and per hold H of HOLDS (s, "op" for the
# operating point) one instance: A rises at 1 ns and falls H later, or is high from the start and falls at
# 1 ns; B = 0; measures the delay of A's fall to Y's rise (dK_M, M the hold's index).
proc lib_history_deck {corner pts holds dir} {
    set cell oxrail__nor2_1
    set nl [file join $::ox_root build cells $cell.rc.spice]
    set pins [ox_subckt_pins $nl $cell]
    set vdd [dict get [ox_corner $corner] vdd]
    set d [ox_spice_header $corner gmin=$::ox_bennett(gmin)]
    append d ".include $nl\nVvdd vdd 0 $vdd\n"
    set tend 0
    set edges {1e-9}
    set k 0
    foreach p $pts {
        lassign $p slew load
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set m 0
        foreach h $holds {
            set x ${k}_$m
            if {$h eq "op"} {
                set tf 1e-9
                append d "Va$x a$x 0 PWL(0 $vdd [ox_fmt $tf] $vdd [ox_fmt [expr {$tf + $ramp}]] 0)\n"
            } else {
                set tf [expr {1e-9 + $ramp + $h}]
                append d "Va$x a$x 0 PWL(0 0 1e-9 0 [ox_fmt [expr {1e-9 + $ramp}]] $vdd [ox_fmt $tf] $vdd [ox_fmt [expr {$tf + $ramp}]] 0)\n"
            }
            set tend [expr {max($tend, $tf + 10e-9)}]
            lappend edges $tf
            append d "Vpc$x pc$x 0 $vdd\n"
            append d [ox_spice_inst X$x $cell $pins [dict create A a$x B 0 Y y$x PC pc$x NC 0 VDD vdd VSS 0]]
            append d "Cl$x y$x 0 ${load}p\n"
            append d ".meas tran d$x TRIG v(a$x) VAL=[expr {$vdd / 2}] FALL=1 TARG v(y$x) VAL=[expr {$vdd / 2}] TD=[ox_fmt $tf] RISE=1\n"
            incr m
        }
        incr k
    }
    # the characterisation's steps at each edge (ox_step_guide), up to 1 ns in the holds between them
    set ramp0 [expr {[tcl::mathfunc::min {*}[lmap p $pts {lindex $p 0}]] * 1e-9 / 0.6}]
    set h [expr {min($::ox_char(max_step), $ramp0 / $::ox_char(steps_per_ramp))}]
    append d [ox_step_guide [lsort -real -unique $edges] $ramp0 $h 1e-9]
    append d ".tran [ox_fmt [expr {$h / 5}]] [ox_fmt $tend] 0 1e-9\n.end\n"
    return [list $dir history_$corner $d]
}
ox_test "liberty: the NOR2's A->Y rise after every history of ../shared/cases/c-3-nor2-stack-history no slower than the committed table" {
    set f [file normalize [file join $ox_root .. shared cases c-3-nor2-stack-history README.md]]
    ox_expect {[file readable $f]} "$f: no such case file"
    set pts [dict create]
    foreach line [split [ox_read $f] \n] {
        set p [lib_case_point $line]
        if {$p ne ""} { dict lappend pts [lindex $p 0] [lrange $p 1 2] }
    }
    ox_expect {[dict size $pts]} "$f: no table row \"| CORNER ... | SLEW ns, LOAD pF | ...\""
    set holds {10e-9 100e-9 1000e-9 op}
    set bad {}; set det {}
    dict for {corner ps} $pts {
        set flat [ox_lib_parse [file join $ox_root views oxrail__[dict get [ox_corner $corner] name].lib]]
        set tab [ox_lib_table $flat oxrail__nor2_1 Y A cell_rise]
        set job [lib_history_deck $corner $ps $holds [file join $lib_dir history]]
        set v [ox_spice_values [ox_spice_run {*}$job]]
        set k 0
        foreach p $ps {
            lassign $p slew load
            set t [ox_lib_interp $tab $slew $load]
            set sims {}
            for {set m 0} {$m < [llength $holds]} {incr m} {
                set d [expr {[ox_need $v d${k}_$m history_$corner] * 1e9}]
                lappend sims $d
                if {[lib_past_table $d $t]} {
                    lappend bad [format "%s %s ns / %s pF, A high %s: %.5f ns, table %.6f" $corner $slew $load \
                        [expr {[lindex $holds $m] eq "op" ? "from the start" : "[expr {[lindex $holds $m] * 1e9}] ns"}] $d $t]
                }
            }
            lappend det [format "%s %s/%s: %s ns (10, 100, 1000 ns, for ever), table %.5f" $corner $slew $load \
                [join [lmap d $sims {format %.5f $d}] ", "] $t]
            incr k
        }
    }
    if {[llength $bad]} { ox_fail "the table is faster than the cell: [join $bad {; }]" }
    join $det {; }
}

# ---- ../shared/cases/c-6-between-grid-points, as it stands: each arc, slew and load of the case's table,
# re-simulated (char/'s own decks) against the committed tt Liberty's bilinear interpolation there,
# every arc state, within the re-simulation gate (5 % or 2 ps).
ox_test "liberty: the points of ../shared/cases/c-6-between-grid-points, re-simulated, within 5 % or 2 ps of the tt tables' interpolation" {
    set f [file normalize [file join $ox_root .. shared cases c-6-between-grid-points README.md]]
    ox_expect {[file readable $f]} "$f: no such case file"
    set pts [dict create]
    foreach line [split [ox_read $f] \n] {
        if {[regexp {^\| (oxrail__\w+) (\w+)->Y (cell_rise|cell_fall|rise_transition|fall_transition) \| ([0-9.]+) \| ([0-9.]+) \|} $line - cell pin t slew load]} {
            dict lappend pts [list $cell $pin $slew] [list $load $t]
        }
    }
    ox_expect {[dict size $pts]} "$f: no row \"| CELL PIN->Y TABLE | SLEW | LOAD | ...\""
    set flat [ox_lib_parse [file join $ox_root views [lindex $lib_names 0]]]
    set bad {}; set det {}
    dict for {cps lts} $pts {
        lassign $cps cell pin slew
        set loads [lsort -real -unique [lmap x $lts {lindex $x 0}]]
        set spec [ox_spec_oxrail $cell]
        set job [ox_bench_timing $spec tt $pin [list $slew] $loads [file join $lib_dir c6_${cell}_$pin]]
        set r [ox_parse_timing $spec tt $pin [list $slew] $loads [ox_spice_run {*}$job] [file join {*}[lrange $job 0 1]].sp]
        foreach lt $lts {
            lassign $lt load t
            set j [lsearch -exact -real $loads $load]
            foreach arc [dict get $r arcs] {
                set w [dict get $arc when]
                set sim [lindex [dict get $arc $t] 0 $j]
                set tab [ox_lib_interp [ox_lib_table $flat $cell Y $pin $t "" $w] $slew $load]
                set why [ox_resim_judge "$cell $pin->Y $t[ox_lib_in $w] at $slew ns / $load pF" $sim $tab]
                if {$why ne ""} { lappend bad $why }
                lappend det [format "%s %s %s%s %s/%s: %.5f vs table %.5f (%+.1f %%)" $cell $pin $t [ox_lib_in $w] $slew $load $sim $tab [expr {($tab / $sim - 1) * 100}]]
            }
        }
    }
    if {[llength $bad]} { ox_fail "[llength $bad] past the gate: [join $bad {; }]" }
    join $det {; }
}

# ---- the form of every cell
foreach lib_n $lib_names {
    ox_test "liberty form: every cell of $lib_n as its spec asks (pg_pins, related pins, valid-vector whens, arcs, internal_power per clock)" {
        set f [file join $ox_root build views $lib_n]
        ox_expect {[file exists $f]} "$f is missing"
        set flat [ox_lib_parse $f]
        set bad {}
        set nw 0
        dict for {c sp} $lib_specs {
            set bad [concat $bad [ox_lib_form $flat $c $sp]]
            incr nw [llength [dict keys $flat "*/cell($c)#0/leakage_power()#*/when#0"]]
        }
        if {[llength $bad]} { ox_fail "[llength $bad] departures: [join [lrange $bad 0 5] {; }]" }
        format "%d cells, %d leakage whens (valid vectors only)" [dict size $lib_specs] $nw
    }
}

# Gate cases: copies of the tt Liberty with one thing of one cell changed; ox_lib_form must report
# exactly one departure, matching a pattern (past), or none (inside).
set lib_tt [file join $ox_root build views [lindex $lib_names 0]]
# TEXT with OLD replaced by NEW exactly once inside the group of cell CELL ("" CELL: the library header).
proc lib_edit {text cell old new} {
    if {$cell eq ""} {
        set a 0; set b [string first "\n    cell (" $text]
    } else {
        set a [string first "\n    cell (\"$cell\") \{" $text]
        if {$a < 0} { ox_fail "no cell $cell in the Liberty" }
        set b [string first "\n    cell (" $text [expr {$a + 1}]]
        if {$b < 0} { set b [string length $text] }
    }
    set part [string range $text $a [expr {$b - 1}]]
    set n 0
    for {set i [string first $old $part]} {$i >= 0} {set i [string first $old $part [expr {$i + 1}]]} { incr n }
    if {$n != 1} { ox_fail "'[string range $old 0 60]' found $n times in cell '$cell' (want 1)" }
    set i [string first $old $part]
    return [string replace $text $a [expr {$b - 1}] [string replace $part $i [expr {$i + [string length $old] - 1}] $new]]
}
# The text of group HEAD (its first line, exactly) of cell CELL, up to its closing brace at the same indent.
proc lib_group {text cell head} {
    set a [string first "\n    cell (\"$cell\") \{" $text]
    set i [string first $head $text $a]
    if {$a < 0 || $i < 0} { ox_fail "no '$head' in cell $cell" }
    regexp {^ *} $head ind
    set j [string first "\n$ind\}\n" $text $i]
    return [string range $text $i [expr {$j + [string length $ind] + 2}]]
}
proc lib_try {name text cell want why} {
    set f [file join $::lib_dir form_$name.lib]
    ox_write $f $text
    set bad [ox_lib_form [ox_lib_parse $f] $cell [dict get $::lib_specs $cell]]
    if {$want eq "pass"} {
        ox_expect {![llength $bad]} "should pass: [join $bad {; }]"
        return "no departure"
    }
    ox_expect {[llength $bad] == 1} "want exactly one departure /$why/, got [llength $bad]: [join $bad {; }]"
    ox_expect {[regexp -- $why [lindex $bad 0]]} "want /$why/, got: [lindex $bad 0]"
    return [lindex $bad 0]
}
set lib_t0 [expr {[file exists $lib_tt] ? [ox_read $lib_tt] : ""}]
foreach c $lib_comp {
    set sp [dict get $lib_specs $c]
    lassign [lindex [dict get $sp complements] 0] cp cq
    set ins [dict get $sp inputs]
    set data ""
    foreach p $ins { if {$p ni [list $cp $cq]} { set data $p; break } }
    # an invalid vector: every input 0 (both of the pair equal)
    set inval [join [lmap p $ins {string cat ! $p}] &]
    set v0 [lindex [dict get $sp vectors] 0]
    set when0 [join [lmap p $ins b [ox_vector_bits $v0 [llength $ins]] {expr {$b ? $p : "!$p"}}] &]
    ox_test "liberty form past: $c leakage when \"$inval\" ($cp == $cq, not a valid vector) added: fails" {
        set g [lib_group $lib_t0 $c "        leakage_power () \{"]
        set t [lib_edit $lib_t0 $c $g "$g[string map [list $when0 $inval] $g]"]
        lib_try inval_when $t $c fail "is not a valid input vector"
    }
    ox_test "liberty form past: $c leakage when \"$when0\" (a valid vector) dropped: fails" {
        set g [lib_group $lib_t0 $c "        leakage_power () \{"]
        lib_try drop_when [lib_edit $lib_t0 $c $g ""] $c fail "no leakage_power for the valid vector"
    }
    ox_test "liberty form inside: $c leakage when \"$when0\" written in another order: passes" {
        set re [join [lreverse [split $when0 &]] &]
        lib_try order_when [lib_edit $lib_t0 $c "when : \"$when0\";" "when : \"$re\";"] $c pass ""
    }
}
# A pin of several arc states (one conditional arc each): the first cell and input that has them.
set lib_multi ""
dict for {c sp} $lib_specs {
    foreach pin [dict get $sp inputs] {
        if {$lib_multi eq "" && [llength [ox_arc_states $sp $pin]] > 1} { set lib_multi [list $c $pin] }
    }
}
ox_test "liberty form: a cell with an input of several arc states (conditional arcs) is in the library" {
    ox_expect {$lib_multi ne ""} "no cell input switches Y in more than one side state"
    string cat [join $lib_multi " "]: [join [lmap st [ox_arc_states [dict get $lib_specs [lindex $lib_multi 0]] [lindex $lib_multi 1]] {dict get $st when}] ", "]
}
if {$lib_multi ne ""} {
    lassign $lib_multi c pin
    set sp [dict get $lib_specs $c]
    lassign [ox_arc_states $sp $pin] st0 st1
    set w0 [dict get $st0 when]; set w1 [dict get $st1 when]
    set s0 [dict get $st0 sense]
    set s0x [expr {$s0 eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    # the head of the first state's timing group, as written
    set head0 "related_pin : \"$pin\";\n                when : \"$w0\";\n                sdf_cond : \"[ox_sdf_cond $w0]\";\n                timing_sense : $s0;"
    ox_test "liberty form past: $c $pin->Y when \"$w0\" timing_sense $s0 -> $s0x: fails" {
        lib_try msense [lib_edit $lib_t0 $c $head0 [string map [list $s0 $s0x] $head0]] $c fail "$pin->Y when \"$w0\" timing_sense '$s0x', want $s0"
    }
    ox_test "liberty form past: $c $pin->Y timing when \"$w0\" dropped: fails" {
        set g [lib_group $lib_t0 $c "            timing () \{\n                $head0"]
        lib_try mdrop [lib_edit $lib_t0 $c $g ""] $c fail "no $pin->Y timing when \"$w0\""
    }
    ox_test "liberty form past: $c $pin->Y timing when \"$w0\" -> \"$w1\" (one state twice, one missing): fails" {
        set t [lib_edit $lib_t0 $c $head0 [string map [list "when : \"$w0\"" "when : \"$w1\"" [ox_sdf_cond $w0] [ox_sdf_cond $w1]] $head0]]
        set f [file join $::lib_dir form_mtwice.lib]
        ox_write $f $t
        set bad [ox_lib_form [ox_lib_parse $f] $c $sp]
        ox_expect {[lsearch -glob $bad "*when \"$w1\" twice*"] >= 0 && [lsearch -glob $bad "*no $pin->Y timing when \"$w0\"*"] >= 0} \
            "want the state twice and the other missing, got: [join $bad {; }]"
        join $bad "; "
    }
    ox_test "liberty form past: $c $pin->Y when \"$w0\" sdf_cond changed: fails" {
        set t [lib_edit $lib_t0 $c $head0 [string map [list [ox_sdf_cond $w0] [ox_sdf_cond $w1]] $head0]]
        lib_try msdf $t $c fail "$pin->Y when \"$w0\" sdf_cond"
    }
    ox_test "liberty form inside: $c $pin->Y when \"$w0\" with its literals in another order: passes" {
        set re [join [lreverse [split $w0 &]] &]
        ox_expect {$re ne $w0} "the state \"$w0\" has one literal: no other order"
        lib_try morder [lib_edit $lib_t0 $c $head0 [string map [list "when : \"$w0\"" "when : \"$re\""] $head0]] $c pass ""
    }
    ox_test "liberty form past: $c $pin->Y internal_power when \"$w0\" dropped (one clock): fails" {
        set pc [lindex [dict get $sp phases] end 0]
        set g [lib_group $lib_t0 $c "            internal_power () \{\n                related_pin : \"$pin\";\n                when : \"$w0\";\n                sdf_cond : \"[ox_sdf_cond $w0]\";\n                related_pg_pin : \"$pc\";"]
        lib_try mip [lib_edit $lib_t0 $c $g ""] $c fail "$pin->Y when \"$w0\" internal_power related_pg_pin"
    }
}
foreach c $lib_two {
    set sp [dict get $lib_specs $c]
    set ph [dict get $sp phases]
    lassign [lindex $ph 0] pc1 nc1
    lassign [lindex $ph end] pcl ncl
    set a [lindex [dict get $sp inputs] 0]
    # the first arc state of A: its `when` lines where A has several
    set aw [ox_arc_when $sp $a [lindex [ox_arc_states $sp $a] 0]]
    set acond [expr {$aw eq "" ? "" : "                when : \"$aw\";\n                sdf_cond : \"[ox_sdf_cond $aw]\";\n"}]
    ox_test "liberty form past: $c $a->Y[ox_lib_in $aw] internal_power of $pcl dropped: fails" {
        set g [lib_group $lib_t0 $c "            internal_power () \{\n                related_pin : \"$a\";\n$acond                related_pg_pin : \"$pcl\";"]
        lib_try drop_ip [lib_edit $lib_t0 $c $g ""] $c fail "$a->Y[ox_lib_in $aw] internal_power related_pg_pin"
    }
    ox_test "liberty form past: $c Y related_power_pin $pcl -> $pc1: fails" {
        set t [lib_edit $lib_t0 $c "related_power_pin : \"$pcl\";" "related_power_pin : \"$pc1\";"]
        lib_try y_rpp $t $c fail "pin Y related_power_pin '$pc1', want '$pcl'"
    }
    ox_test "liberty form past: $c input $a related_ground_pin $nc1 -> $ncl: fails" {
        set g [lib_group $lib_t0 $c "        pin (\"$a\") \{"]
        set t [lib_edit $lib_t0 $c $g [string map [list "related_ground_pin : \"$nc1\";" "related_ground_pin : \"$ncl\";"] $g]]
        lib_try in_rgp $t $c fail "pin $a related_ground_pin '$ncl', want '$nc1'"
    }
    ox_test "liberty form past: $c pg_pin $ncl pg_type primary_ground -> primary_power: fails" {
        set g [lib_group $lib_t0 $c "        pg_pin (\"$ncl\") \{"]
        set t [lib_edit $lib_t0 $c $g [string map {primary_ground primary_power} $g]]
        lib_try pgtype $t $c fail "pg_pin $ncl pg_type primary_power, want primary_ground"
    }
    ox_test "liberty form past: library voltage_map of $pcl dropped: fails" {
        ox_expect {[regexp -line "^    voltage_map \\(\"$pcl\", \[^)\]*\\);\$" $lib_t0 line]} "no voltage_map of $pcl"
        lib_try vmap [lib_edit $lib_t0 "" "$line\n" ""] $c fail "pg_pin $pcl has no voltage_map"
    }
}
ox_test "liberty form: a cell with a complement pair and a cell with two power clock pairs are in the library" {
    ox_expect {[llength $lib_comp]} "no cell with a 'complement' line in its function.txt"
    ox_expect {[llength $lib_two]} "no cell with two power clock pairs"
    string cat "complement: $lib_comp; two levels: $lib_two"
}

# ---- the Verilog models' specify paths against the Liberty's arcs
# Paths of each module of Verilog TEXT: dict cell -> sorted list of "PIN|CONDITION" ("" for none).
proc lib_v_paths {text} {
    set out [dict create]
    foreach part [lrange [split [string map {endmodule \x01} $text] \x01] 0 end-1] {
        if {![regexp {\nmodule\s+(\S+)\s*\((.*)$} $part - m body]} continue
        set l {}
        foreach {- cond pin} [regexp -all -inline -line {^\s*(?:if\s*\((.*)\)\s*)?\((\S+)\s*=>\s*Y\)\s*=} $body] {
            lappend l "$pin|$cond"
        }
        dict set out $m [lsort $l]
    }
    return $out
}
# The same from a parsed Liberty: one per timing group of Y, its related_pin and sdf_cond.
proc lib_arc_paths {flat} {
    set out [dict create]
    foreach g [ox_lib_timing_groups $flat] {
        if {[dict get $g pin] ne "Y"} continue
        dict lappend out [dict get $g cell] "[dict get $g related]|[dict get $g sdf_cond]"
    }
    return [dict map {c l} $out {lsort $l}]
}
# Departures of Verilog TEXT's paths from the Liberty FLAT's arcs (empty when they match).
proc lib_paths_bad {text flat} {
    set v [lib_v_paths $text]
    set bad {}
    dict for {c want} [lib_arc_paths $flat] {
        set have [expr {[dict exists $v $c] ? [dict get $v $c] : {}}]
        foreach p $want { if {$p ni $have} { lappend bad "$c: no specify path [lib_path_text $p]" } }
        foreach p $have { if {$p ni $want} { lappend bad "$c: specify path [lib_path_text $p] is no Liberty arc" } }
    }
    return $bad
}
proc lib_path_text {p} {
    lassign [split $p |] pin cond
    expr {$cond eq "" ? "($pin => Y)" : "if ($cond) ($pin => Y)"}
}
set lib_v0 [expr {[file exists [file join $ox_root build views oxrail.v]] ? [ox_read [file join $ox_root build views oxrail.v]] : ""}]
ox_test "liberty oxrail.v: one specify path per Liberty arc, a conditional arc's path under its sdf_cond" {
    set bad [lib_paths_bad $lib_v0 [ox_lib_parse $lib_tt]]
    if {[llength $bad]} { ox_fail [join $bad "; "] }
    set n 0; set nc 0
    dict for {c l} [lib_v_paths $lib_v0] { incr n [llength $l]; incr nc [llength [lsearch -all -not -glob $l *|]] }
    string cat "$n paths, $nc conditional"
}
if {$lib_multi ne ""} {
    lassign $lib_multi c pin
    set w0 [dict get [lindex [ox_arc_states [dict get $lib_specs $c] $pin] 0] when]
    set cond0 [ox_sdf_cond $w0]
    ox_test "liberty oxrail.v past: $c's path if ($cond0) ($pin => Y) dropped: fails" {
        set t [regsub -line "^\\s*if \\([string map {( \\( ) \\) . \\.} $cond0]\\) \\($pin => Y\\).*\n" $lib_v0 ""]
        ox_expect {$t ne $lib_v0} "no such path in oxrail.v"
        set bad [lib_paths_bad $t [ox_lib_parse $lib_tt]]
        ox_expect {[llength $bad] == 1 && [string match "*no specify path if ($cond0) ($pin => Y)*" [lindex $bad 0]]} "want that path missing, got: [join $bad {; }]"
        lindex $bad 0
    }
    ox_test "liberty oxrail.v past: $c's path if ($cond0) ($pin => Y) made unconditional: fails" {
        set t [string map [list "if ($cond0) ($pin => Y)" "($pin => Y)"] $lib_v0]
        set bad [lib_paths_bad $t [ox_lib_parse $lib_tt]]
        ox_expect {[llength $bad] == 2} "want the conditional path missing and an unconditional one extra, got: [join $bad {; }]"
        join $bad "; "
    }
}
# Y's delays {rise fall} (ns, 3 decimals) under iverilog of cell C's model in Verilog file VFILE as input PIN
# rises at 10 ns and falls at 20 ns, in each arc state of PIN, against WANT (a {rise fall} a state, in
# ox_arc_states order): {FAILURE TEXT}, FAILURE "" when every state's delays are the wanted ones.
proc lib_iverilog_bad {vfile c pin want} {
    set sp [dict get $::lib_specs $c]
    set ins [dict get $sp inputs]
    set partner [ox_spec_partner $sp $pin]
    set out {}
    foreach st [ox_arc_states $sp $pin] w_delays $want {
        set w [dict get $st when]
        set tb "`timescale 1ns/1ps\nmodule tb;\n"
        foreach p $ins { append tb "  reg $p;\n" }
        append tb "  wire Y;\n  $c dut (.Y(Y)[join [lmap p $ins {string cat ", .$p\($p\)"}] {}]);\n"
        append tb "  initial begin\n"
        foreach p $ins b [dict get $st bits] { append tb "    $p = 1'b$b;\n" }
        append tb "    #10 $pin = 1'b1;[expr {$partner ne "" ? " $partner = 1'b0;" : ""}]\n"
        append tb "    #10 $pin = 1'b0;[expr {$partner ne "" ? " $partner = 1'b1;" : ""}]\n    #10 \$finish;\n  end\n"
        append tb "  always @(Y) if (\$realtime > 1) \$display(\"OXY %.3f %b\", \$realtime, Y);\nendmodule\n"
        set f [file join $::lib_dir cond_tb.v]
        ox_write $f $tb
        if {[catch {exec iverilog -gspecify -o [file join $::lib_dir cond.vvp] $vfile $f} e]} { return [list "iverilog: $e" ""] }
        set log [exec vvp -n [file join $::lib_dir cond.vvp]]
        set ev [regexp -all -inline -line {^OXY (\S+) (\S)$} $log]
        if {[llength $ev] != 6} { return [list "$c $pin[ox_lib_in $w]: want two Y edges, got: $log" ""] }
        lassign $ev - t1 y1 - t2 y2
        # the pin's rise switches Y by the state's sense: a rise of Y takes cell_rise, a fall cell_fall
        set d1 [format %.3f [expr {$t1 - 10}]]; set d2 [format %.3f [expr {$t2 - 20}]]
        lassign [expr {$y1 ? [list $d1 $d2] : [list $d2 $d1]}] dr df
        lappend out "[string trim [ox_lib_in $w]]: $dr/$df ns"
        if {[list $dr $df] ne $w_delays} {
            return [list "$c $pin[ox_lib_in $w]: iverilog delays rise $dr fall $df ns, want the state's $w_delays" [join $out ", "]]
        }
    }
    return [list "" [join $out ", "]]
}

# iverilog takes the delay of the state the side inputs are in: every arc state of the pin of several
# whose states' delays differ most at the reference point, its output edges against the tt table's
# delays there.
# Delays {rise fall} (ns, 3 decimals, as the model writes them) of each arc state of PIN of cell C.
proc lib_state_delays {flat c pin} {
    set sp [dict get $::lib_specs $c]
    lmap st [ox_arc_states $sp $pin] {
        set w [ox_arc_when $sp $pin $st]
        lmap t {cell_rise cell_fall} {
            format %.3f [ox_lib_interp [ox_lib_table $flat $c Y $pin $t "" $w] $::ox_char(ref_slew) $::ox_char(ref_load)]
        }
    }
}
set lib_vpin ""
if {[file exists $lib_tt]} {
    set flat [ox_lib_parse $lib_tt]
    set spread 0
    dict for {c sp} $lib_specs {
        foreach pin [dict get $sp inputs] {
            set d [concat {*}[lib_state_delays $flat $c $pin]]
            if {[llength $d] <= 2} continue
            set x [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}]
            if {$x > $spread} { set spread $x; set lib_vpin [list $c $pin] }
        }
    }
}
ox_test "liberty: a cell input whose arc states differ in delay at the reference point is in the library" {
    ox_expect {$lib_vpin ne ""} "no input's arc states differ in delay (at 3 decimals) at the reference point"
    join $lib_vpin " "
}
if {$lib_vpin ne ""} {
    ox_test "liberty oxrail.v: iverilog times [join $lib_vpin { }]->Y by the path of each side state (conditional delays)" {
        lassign $lib_vpin c pin
        set bad [lib_iverilog_bad [file join $ox_root build views oxrail.v] $c $pin [lib_state_delays [ox_lib_parse $::lib_tt] $c $pin]]
        if {[lindex $bad 0] ne ""} { ox_fail [lindex $bad 0] }
        lindex $bad 1
    }
    ox_test "liberty oxrail.v past: [join $lib_vpin { }]'s first state's rise delay 0.001 ns longer in the model: fails" {
        lassign $lib_vpin c pin
        set want [lib_state_delays [ox_lib_parse $::lib_tt] $c $pin]
        set w0 [dict get [lindex [ox_arc_states [dict get $lib_specs $c] $pin] 0] when]
        set old "if ([ox_sdf_cond $w0]) ($pin => Y) = ([lindex $want 0 0],"
        set v [ox_read [file join $ox_root build views oxrail.v]]
        ox_expect {[string first $old $v] >= 0} "oxrail.v has no '$old'"
        set f [file join $::lib_dir mutated.v]
        ox_write $f [string map [list $old "if ([ox_sdf_cond $w0]) ($pin => Y) = ([format %.3f [expr {[lindex $want 0 0] + 0.001}]],"] $v]
        set bad [lib_iverilog_bad $f $c $pin $want]
        ox_expect {[string match "*when \"$w0\": iverilog delays rise*" [lindex $bad 0]]} "the model 0.001 ns off passes: [lindex $bad 1]"
        lindex $bad 0
    }
}
# ---- the Verilog models: each cell's function on its valid vectors, x on the others
ox_test "liberty oxrail.v: every model gives its function on the valid vectors and x where a complement pair is equal" {
    set v [file join $ox_root build views oxrail.v]
    set out {}
    dict for {c sp} $lib_specs {
        set ins [dict get $sp inputs]
        if {![llength $ins]} continue
        set ys [ox_verilog_eval $v $c $ins [file join $lib_dir veval]]
        set valid [dict get $sp vectors]
        set nx 0
        for {set i 0} {$i < [llength $ys]} {incr i} {
            set bits [ox_vector_bits $i [llength $ins]]
            set y [lindex $ys $i]
            if {$i in $valid} {
                set ywant [ox_func_eval [dict get $sp func] $ins $bits]
            } else {
                set ywant x; incr nx
            }
            ox_expect {$y eq $ywant} "$c [ox_vector_name $ins $bits]: model Y=$y, want $ywant"
        }
        lappend out "$c [llength $valid] valid[expr {$nx ? ", $nx x" : ""}]"
    }
    join $out ", "
}

# ---- function.txt: the extra lines, and malformed ones refused naming the file and line
ox_test "liberty function.txt: comments, complement and depth read; malformed lines refused naming the file" {
    set d [file join $lib_dir functxt]
    file mkdir $d
    set f [file join $d ok.txt]
    ox_write $f "# a mux\r\n\r\n(S&A1) | (!S&A0)\r\n# selects\r\ncomplement S_N S\r\ndepth 0\r\n"
    set r [ox_function_read $f]
    ox_expect {[dict get $r func] eq "(S&A1) | (!S&A0)" && [dict get $r complements] eq {{S_N S}} && [dict get $r depth] == 0} \
        "ok.txt read as $r"
    set lg [ox_cell_logic mux {A0 A1 S S_N} {{PC NC}} $f]
    ox_expect {[dict get $lg vectors] eq {1 2 5 6 9 10 13 14}} "valid vectors [dict get $lg vectors]"
    set out [list "ok.txt: [dict get $lg vectors]"]
    foreach {name text why} {
        one_pin    "!A\ncomplement S_N\n"            "line 2: 'complement S_N' is not 'complement P Q'"
        self       "!A\ncomplement S S\n"            "line 2: 'complement S S': a pin cannot be its own complement"
        twice      "!A\ncomplement S_N S\ncomplement T S\n" "line 3: .*pin S is already in"
        neg_depth  "!A\ndepth -1\n"                  "line 2: 'depth -1' is not 'depth N'"
        word_depth "!A\ndepth two\n"                 "line 2: 'depth two' is not 'depth N'"
        two_depth  "!A\ndepth 1\ndepth 1\n"         "line 3: a second 'depth' line"
        unknown    "!A\ncomplemnt S_N S\n"           "line 2: 'complemnt S_N S' is neither"
        first      "depth 0\n!A\n"                   "line 1: 'depth 0' comes before the function"
        empty      "# nothing\n\n"                   "empty function"
        names_p    "(S_N&A1)\ncomplement S_N S\n"    "names S_N, which is driven as the complement of S"
    } {
        set f [file join $d $name.txt]
        ox_write $f $text
        if {![catch {ox_function_read $f} e]} { ox_fail "$name.txt read without error: $e" }
        ox_expect {[string first $f $e] == 0 && [regexp -- $why $e]} "$name.txt: '$e', want the file and /$why/"
        lappend out "$name: [string range $e [string length $d/] end]"
    }
    foreach {name text ins phases why} {
        not_input "!A\ncomplement S_N S\n" {A S} {{PC NC}} "S_N is not an input"
        depth_two "!A\ndepth 2\n" {A} {{PC NC}} "depth 2, but x has 1 power clock pair"
        depth_one "A^C\ndepth 1\n" {A C} {{PC1 NC1} {PC2 NC2}} "depth 1, but x has 2 power clock pair"
    } {
        set f [file join $d $name.txt]
        ox_write $f $text
        if {![catch {ox_cell_logic x $ins $phases $f} e]} { ox_fail "$name.txt accepted: $e" }
        ox_expect {[string first $f $e] == 0 && [regexp -- $why $e]} "$name.txt: '$e', want the file and /$why/"
        lappend out "$name: [string range $e [string length $d/] end]"
    }
    join $out "; "
}

# The re-simulation gate just past and just inside its limits: 5 % where it rules (a 100 ps value),
# 2 ps where the absolute limit rules (a 20 ps value), on each side.
# ---- the limits each cell meets (char/limits.tcl)
source [file join $ox_root char limits.tcl]
ox_test "liberty limits gate: Y's worst transition at a cell's limits, 1.0001 x max_transition fails, 1.0 x and 0.9999 x pass" {
    set m $ox_limit(max_transition_ns)
    ox_expect {![ox_limit_met [expr {$m * 1.0001}]]} "1.0001 x max_transition passes"
    ox_expect {[ox_limit_met $m] && [ox_limit_met [expr {$m * 0.9999}]]} "max_transition or just under it fails"
    format "%.5f fails, %.4f and %.5f pass" [expr {$m * 1.0001}] $m [expr {$m * 0.9999}]
}
ox_test "liberty limits: read off a table between grid points, rounded down; none past keeps the last; the first past gives none" {
    # 0.9 at 0.6 ns, 1.8 at 1.5 ns: 1.5 is crossed at 1.2 ns
    set out {}
    foreach {ys want} {{0.5 0.9 1.8} 1.2  {0.5 0.9 1.5} 1.5  {0.5 0.9 1.2} 1.5  {1.6 1.7 1.8} ""  {0.5 1.51 1.8} 0.59} {
        set got [ox_limit_crossing {0.01 0.6 1.5} $ys 1.5 0.01]
        ox_expect {$want eq "" ? $got eq "" : ($got ne "" && abs($got - $want) < 1e-9)} "ys {$ys}: got '$got', want '$want'"
        lappend out "{$ys} -> [expr {$got eq "" ? "none" : [format %g $got]}]"
    }
    # one step down: the input's limit where it was tightened, else Y's max_capacitance
    set l [ox_limit_step [dict create ycap 0.05 slew {A 1.2 B 1.5}] A]
    ox_expect {abs([dict get $l slew A] - 1.19) < 1e-9 && [dict get $l ycap] == 0.05} "step of A: $l"
    set l [ox_limit_step [dict create ycap 0.049 slew {A 1.2 B 1.5}] B]
    ox_expect {abs([dict get $l ycap] - 0.048) < 1e-9 && [dict get $l slew B] == 1.5} "step of B: $l"
    lappend out "steps: A 1.2 -> 1.19 ns, Y 0.049 -> 0.048 pF"
    join $out ", "
}

ox_test "liberty re-simulation gate: 5 % / 2 ps, just past fails, just inside passes" {
    set out {}
    foreach {sim tab want} {
        0.100 0.1051 fail  0.100 0.0949 fail  0.100 0.1049 pass  0.100 0.0951 pass
        0.020 0.0221 fail  0.020 0.0179 fail  0.020 0.0219 pass  0.020 0.0181 pass
    } {
        set bad [ox_resim_judge test $sim $tab]
        set got [expr {$bad eq "" ? "pass" : "fail"}]
        ox_expect {$got eq $want} "simulated $sim ns, table $tab ns: $got, want $want ($bad)"
        lappend out "$sim/$tab $got"
    }
    join $out ", "
}
