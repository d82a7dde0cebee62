# oxrail block synthesis: map the RTL onto the oxrail Liberty with yosys and ABC.
#   OX_LIB=<liberty> OX_RTL=<rtl.v> OX_TOP=<module> OX_OUT=<out.v> yosys -c block/synth.tcl
# (block/block_lib.tcl: ox_blk_synth sets the environment, runs this, then checks and renames
# the result into build/block/oxrail_add2.mapped.v.)
#
# The library has inverters, NAND2 and NOR2 only: no buffer, no tie cell, no flip-flop. The taps
# are dont_use in the Liberty, so ABC never picks them. ABC's default -liberty script ends in &nf,
# which stops (status B) on a library without a buffer gate ("genlib library reader cannot detect
# the buffer gate"); the classic structural mapper `map` (delay-oriented, on the Liberty's tables)
# runs on such a library, after the same strash / dch choice computation.
# The script stops on anything the library cannot build: unmapped gates ($_..._ cells, buffers
# included), undriven or multiply driven nets (check -assert), and, written out, no assign
# statement and no constant may remain (checked again in tclsh by ox_blk_synth on the file).
yosys -import

foreach v {OX_LIB OX_RTL OX_TOP OX_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "synth.tcl: environment variable $v is not set"
        exit 1
    }
}
set lib $::env(OX_LIB)
set rtl $::env(OX_RTL)
set top $::env(OX_TOP)
set out $::env(OX_OUT)
foreach f [list $lib $rtl] {
    if {![file readable $f]} { puts stderr "synth.tcl: $f: no such file"; exit 1 }
}

read_liberty -lib $lib
read_verilog $rtl
hierarchy -check -top $top
synth -top $top -flatten
abc -liberty $lib -script {+strash;dch,-f;map;}
opt_clean -purge
# nothing the library does not have: every cell is a Liberty cell (no $_..._ gate, no $_BUF_)
select -assert-none {t:$*}
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out

# What the library cannot build, in the written netlist: an assign (a buffer or a port tied to
# another net) or a constant (a tie cell). Fail naming the line.
set h [open $out]; set text [read $h]; close $h
set bad {}
foreach line [split $text \n] {
    if {[regexp {^\s*assign\s} $line] || [regexp {[0-9]*'[bhdo][0-9a-fA-FxXzZ_]+} $line]} {
        lappend bad [string trim $line]
    }
}
if {[llength $bad]} {
    puts stderr "synth.tcl: $out: yosys left [llength $bad] line(s) the oxrail library cannot build\
        (no buffer, no tie cell): [join $bad { | }]"
    exit 1
}
