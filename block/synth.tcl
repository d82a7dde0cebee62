# oxrail block synthesis: map the RTL onto the oxrail Liberty with yosys and ABC.
#   OX_LIB=<liberty> OX_RTL=<rtl.v> OX_TOP=<module> OX_OUT=<out.v> OX_ABC_CELLS="<cell> ..." \
#     yosys -c block/synth.tcl
# (block/block_lib.tcl: ox_blk_synth sets the environment, runs this, then checks and renames
# the result into build/block/<top>.mapped.v.)
#
# ABC maps onto the cells of OX_ABC_CELLS only (the inverter, NAND2 and NOR2): every other cell of
# the Liberty is -dont_use for it. The TG multiplexer (its S_N must be driven as the complement of S)
# and the two-level conditional inverter are placed by the RTL as instances, never by ABC; the taps
# are dont_use in the Liberty besides. So there is no buffer, no tie cell, no flip-flop.
# ABC's default -liberty script ends in &nf, which stops (status B) on a library without a buffer
# gate ("genlib library reader cannot detect the buffer gate"); the classic structural mapper `map` (delay-oriented, on the Liberty's tables)
# runs on such a library, after the same strash / dch choice computation.
# The script stops on anything the library cannot build: unmapped gates ($_..._ cells, buffers
# included), undriven or multiply driven nets (check -assert), and, written out, no assign
# statement and no constant may remain (checked again in tclsh by ox_blk_synth on the file).
yosys -import

foreach v {OX_LIB OX_RTL OX_TOP OX_OUT OX_ABC_CELLS} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "synth.tcl: environment variable $v is not set"
        exit 1
    }
}
set lib $::env(OX_LIB)
set rtl $::env(OX_RTL)
set top $::env(OX_TOP)
set out $::env(OX_OUT)
set abc_cells $::env(OX_ABC_CELLS)
foreach f [list $lib $rtl] {
    if {![file readable $f]} { puts stderr "synth.tcl: $f: no such file"; exit 1 }
}
# every cell of the Liberty that ABC may not use
set h [open $lib]; set libtext [read $h]; close $h
set lib_cells [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $libtext]
set lib_cells [lmap {- c} $lib_cells {set c}]
foreach c $abc_cells {
    if {$c ni $lib_cells} { puts stderr "synth.tcl: $lib: no cell $c (OX_ABC_CELLS)"; exit 1 }
}
set dont_use {}
foreach c $lib_cells { if {$c ni $abc_cells} { lappend dont_use -dont_use $c } }

read_liberty -lib $lib
read_verilog $rtl
hierarchy -check -top $top
synth -top $top -flatten
abc -liberty $lib {*}$dont_use -script {+strash;dch,-f;map;}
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
