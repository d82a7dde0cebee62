# Magic batch: DRC of one top cell in a given style (the checks give drc(full), ox_magic_drc_style).
#   magic -dnull -noconsole -rcfile <magicrc> scripts/magic_drc.tcl <report> <top> <style>
# Reads <top>.gds if given as a .gds path, else <top>.mag from the current folder.
# Writes to <report> "style S" (the style Magic then says it runs, `drc list style`), "count N"
# (Magic's count of the top cell's errors, `drc list count total`) and one line per error area,
# "error x1 y1 x2 y2 WHY" (`drc listall why`), in um in the top cell's coordinates; WHY is Magic's
# text, its rule in parentheses at the end.
lassign [lrange $argv end-2 end] out top style
if {[string match *.gds $top]} {
    gds read $top
    set top [file rootname [file tail $top]]
}
# load makes an empty cell of a name it cannot find: a missing layout would pass
if {[lsearch [cellname list allcells] $top] < 0 && ![file exists $top.mag]} {
    puts stderr "magic_drc: no layout $top.mag in [pwd]"
    quit -noprompt
}
if {[catch {load $top -silent} err]} { puts stderr "magic_drc: $top: $err"; quit -noprompt }
drc style $style
select top cell
drc check
drc catchup
set um [cif scale out]
set lines {}
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lappend lines [format "error %.3f %.3f %.3f %.3f %s" {*}[lmap v $b {expr {$v * $um}}] $why]
    }
}
set f [open $out w]
puts $f "style [drc list style]"
puts $f "count [drc list count total]"
if {[llength $lines]} { puts $f [join $lines \n] }
close $f
quit -noprompt
