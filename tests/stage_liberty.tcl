# Stage liberty: the regenerated views (build/views, written by the build stage with
# char/characterize.tcl and char/write_verilog.tcl; not re-characterised here) against the committed
# views/: Liberty through ox_lib_compare (1 %, times 1 % or 0.5 ps), oxrail.v byte for byte; one arc
# of oxrail__inv_1 re-simulated off the table grid must match the tt table's bilinear interpolation
# within 5 % or 2 ps (the larger). (A halved delay is among the damaged copies, tests/stage_damaged.tcl.)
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

ox_test "liberty off-grid arc oxrail__inv_1 A->Y tt" {
    set libf [file join $ox_root build views [lindex $lib_names 0]]
    ox_expect {[file exists $libf]} "$libf is missing"
    set flat [ox_lib_parse $libf]
    set slew 0.17; set load 0.017
    set spec [ox_spec_oxrail oxrail__inv_1]
    set job [ox_bench_timing $spec tt A [list $slew] [list $load] [file join $lib_dir offgrid]]
    set log [ox_spice_run {*}$job]
    set r [ox_parse_timing $spec tt A [list $slew] [list $load] $log [file join {*}[lrange $job 0 1]].sp]
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        set sim [lindex [dict get $r $t] 0 0]
        set tab [ox_lib_interp [ox_lib_table $flat oxrail__inv_1 Y A $t] $slew $load]
        set bad [ox_resim_judge "$t at $slew ns / $load pF" $sim $tab]
        if {$bad ne ""} { ox_fail $bad }
        lappend out [format "%s sim %.1f ps table %.1f ps" $t [expr {$sim * 1e3}] [expr {$tab * 1e3}]]
    }
    return "at $slew ns / [expr {$load * 1e3}] fF: [join $out {, }]"
}

# The re-simulation gate just past and just inside its limits: 5 % where it rules (a 100 ps value),
# 2 ps where the absolute limit rules (a 20 ps value), on each side.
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
