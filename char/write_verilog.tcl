#!/usr/bin/env tclsh
# oxrail: write OUTDIR/oxrail.v, the functional Verilog model of every cell in
# OUTDIR/oxrail__tt_025C_1v80.lib (run char/characterize.tcl first).
# Function: the Liberty "function" of pin Y. Specify delays: the tt Liberty cell_rise / cell_fall
# at input slew 0.05 ns and load 0.005 pF (a grid point of the tables: read by bilinear
# interpolation, which returns the table entry there), one path per timing group: a conditional arc
# (`when`) gives a state-dependent path, `if (<its sdf_cond>) (P => Y) = (rise, fall);`. Power ports under USE_POWER_PINS: the cell's pg_pins in Liberty order (PC NC VDD
# VSS, or PC1 NC1 PC2 NC2 VDD VSS). A cell whose function.txt says "complement P Q" gives Y = x whenever
# P == Q (not a valid input): assign Y = (Q ^ P) ? (function) : 1'bx.
# Usage: tclsh char/write_verilog.tcl OUTDIR
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]
source [file join $here libcheck.tcl]

if {[llength $argv] != 1} { puts stderr "usage: tclsh char/write_verilog.tcl OUTDIR"; exit 1 }
set outdir [lindex $argv 0]
set libf [file join $outdir oxrail__tt_025C_1v80.lib]
if {[catch {set flat [ox_lib_parse $libf]} e]} { puts stderr "write_verilog: $e"; exit 1 }

set slew $ox_char(ref_slew)
set load $ox_char(ref_load)
set cells {}
foreach k [dict keys $flat] {
    if {[regexp {^library\([^/]*\)#0/cell\(([^/]*)\)#0$} $k - c]} { lappend cells $c }
}
if {![llength $cells]} { puts stderr "write_verilog: $libf: no cells"; exit 1 }

proc pin_attr {flat cell pin attr} {
    foreach k [dict keys $flat "library(*)#0/cell($cell)#0/pin($pin)#0/$attr#0"] { return [dict get $flat $k] }
    return ""
}

set V "// oxrail: functional models of the oxrail cells, written by char/write_verilog.tcl from\n"
append V "// [file tail $libf]. Specify delays (ns): cell_rise / cell_fall of the tt tables at input slew\n"
append V "// $slew ns and load $load pF (a table grid point). Power ports under USE_POWER_PINS.\n"
append V "`timescale 1ns/1ps\n"
foreach cell [lsort $cells] {
    set inputs {}
    foreach k [dict keys $flat "library(*)#0/cell($cell)#0/pin(*)#0/direction#0"] {
        regexp {/pin\(([^/]*)\)#0/direction#0$} $k - p
        if {[dict get $flat $k] eq "input"} { lappend inputs $p }
    }
    set inputs [lsort $inputs]
    set pg {}
    foreach k [dict keys $flat "library(*)#0/cell($cell)#0/pg_pin(*)#0"] {
        regexp {/pg_pin\(([^/]*)\)#0$} $k - p
        lappend pg $p
    }
    if {![llength $pg]} { puts stderr "write_verilog: $libf: $cell has no pg_pin"; exit 1 }
    append V "\n`celldefine\nmodule $cell (\n`ifdef USE_POWER_PINS\n    [join $pg {, }][expr {[llength $inputs] ? "," : ""}]\n`endif\n"
    if {[llength $inputs]} { append V "    Y, [join $inputs {, }]\n" }
    append V ");\n`ifdef USE_POWER_PINS\n"
    foreach p $pg { append V "    inout $p;\n" }
    append V "`endif\n"
    if {[llength $inputs]} {
        set func [pin_attr $flat $cell Y function]
        if {$func eq ""} { puts stderr "write_verilog: $libf: $cell has inputs but Y has no function"; exit 1 }
        append V "    output Y;\n"
        foreach p $inputs { append V "    input $p;\n" }
        # dual-rail selects (function.txt): Y unknown unless each pair differs
        if {[catch {ox_function_read [ox_cell_function_file $cell]} fd]} { puts stderr "write_verilog: $fd"; exit 1 }
        if {[dict get $fd func] ne $func} {
            puts stderr "write_verilog: $libf: $cell function '$func', [dict get $fd file] says '[dict get $fd func]' (characterise again)"
            exit 1
        }
        set guard [lmap c [dict get $fd complements] {string cat "([lindex $c 1] ^ [lindex $c 0])"}]
        if {[llength $guard]} {
            append V "\n    assign Y = [join $guard { & }] ? ([ox_func_verilog $func]) : 1'bx;\n\n    specify\n"
        } else {
            append V "\n    assign Y = [ox_func_verilog $func];\n\n    specify\n"
        }
        foreach p $inputs {
            # one path per timing group: a conditional arc (its `when`) a state-dependent path
            foreach g [ox_lib_groups_of $flat "library([ox_lib_name $flat])#0/cell($cell)#0/pin(Y)#0" timing $p] {
                set w [expr {[dict exists $flat $g/when#0] ? [dict get $flat $g/when#0] : ""}]
                if {[catch {
                    set r [ox_lib_interp [ox_lib_table $flat $cell Y $p cell_rise "" $w] $slew $load]
                    set f [ox_lib_interp [ox_lib_table $flat $cell Y $p cell_fall "" $w] $slew $load]
                } e]} { puts stderr "write_verilog: $libf: $e"; exit 1 }
                set cond [expr {$w eq "" ? "" : "if ([ox_sdf_cond $w]) "}]
                append V [format "        %s(%s => Y) = (%.3f, %.3f);\n" $cond $p $r $f]
            }
        }
        append V "    endspecify\n"
    }
    append V "endmodule\n`endcelldefine\n"
}
ox_write [file join $outdir oxrail.v] $V
puts "wrote [file join $outdir oxrail.v]"
