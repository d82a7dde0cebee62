# Magic batch: a copy of a GDS with one rectangle painted in its top cell (damaged-block cases).
#   magic -dnull -noconsole -rcfile <magicrc> tests/cases/block_paint.tcl <in.gds> <out.gds> <layer> x1 y1 x2 y2
# Coordinates in um; <layer> a Magic layer name (metal2, metal3 ...). The top cell keeps its name.
lassign [lrange $argv end-6 end] in out layer x1 y1 x2 y2
if {![file exists $in]} { puts stderr "block_paint: $in: no such GDS"; quit -noprompt }
gds read $in
set top [file rootname [file tail $in]]
if {[catch {load $top -silent} err]} { puts stderr "block_paint: $in: $err"; quit -noprompt }
select top cell
snap internal
box values ${x1}um ${y1}um ${x2}um ${y2}um
paint $layer
select top cell
gds write $out
puts "block_paint: $layer ($x1 $y1) - ($x2 $y2) painted in $top, wrote $out"
quit -noprompt
