# Magic batch: the layout a lab grades, taken into <cell>.mag in the current folder.
#   magic ... scripts/magic_take.tcl mag <name> <cell> <hier.gds>
#       loads <name>.mag from the current folder (the subcells it places beside it); flat, it is
#       saved as <cell>.mag; placing subcells, it is written with them to <hier.gds> for flattening,
#       and "SUBCELLS name ..." printed.
#   magic ... scripts/magic_take.tcl gds <flat.gds> <cell> <site> <site_dbl> <dbl_height>
#       reads <flat.gds>, which holds <cell> flat, gives it the LEF properties a GDS cannot carry
#       (those of the template's single or double-height form, by its height, <dbl_height> in
#       internal units) and saves it as <cell>.mag.
# Names come in as arguments, never as script text. What Magic says of a malformed file is in its log.
set args [lrange $argv [lsearch -glob $argv *magic_take.tcl]+1 end]
switch -- [lindex $args 0] {
    mag {
        lassign [lrange $args 1 end] name cell hier
        load $name -silent
        set subs [cellname list children]
        if {[llength $subs]} {
            puts "SUBCELLS $subs"
            gds write $hier
        } else {
            save $cell
        }
    }
    gds {
        lassign [lrange $args 1 end] flat cell site site_dbl dbl_height
        gds read $flat
        if {[lsearch [cellname list allcells] $cell] < 0} { puts "NOCELL $cell"; quit -noprompt }
        load $cell
        set bb [property FIXED_BBOX]
        set dbl [expr {[llength $bb] == 4 && [lindex $bb 3] - [lindex $bb 1] == $dbl_height}]
        property LEFclass CORE
        property LEFsite [expr {$dbl ? $site_dbl : $site}]
        property LEFsymmetry [expr {$dbl ? "Y" : "X Y"}]
        save $cell
    }
}
quit -noprompt
