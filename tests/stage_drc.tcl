# Stage DRC: Magic drc(full) and the kit's KLayout deck (floating_met on) report zero errors
# on tap | cell | tap for every cell and on the abutment array: every cell beside every cell
# (the tap and each cell itself included), left and right, in R0 and MX rows stacked R0/MX/R0.
set tdir [ox_scratch drc]
set cdir [file join $ox_root build cells]
set tops {}
ox_test "DRC contexts built (tap | cell | tap rows, all-pairs array)" {
    set ::tops [ox_drc_contexts $cdir $tdir [ox_logic_cells] oxrail__tap_1]
    join $::tops " "
}
set drc_names [concat oxrail__tap_1 [ox_logic_cells]]
ox_test "array: every ordered pair of [llength $drc_names] cells abuts in an R0 and in an MX row" {
    set miss [ox_pairs_missing [file join $tdir array.mag] $drc_names]
    ox_expect {![llength $miss]} "pairs not abutting: [join $miss {, }]"
    format "%d pairs in each orientation" [expr {[llength $drc_names] ** 2}]
}
# The pair check can fail: the same rows with one pair's only R0 occurrence broken.
ox_test "array pair check: a row without the pair tap|tap is caught" {
    set seq [ox_pair_sequence $drc_names]
    set k [lsearch -exact $seq oxrail__tap_1]
    ox_expect {[lindex $seq $k+1] eq "oxrail__tap_1"} "sequence does not start tap tap: $seq"
    set cut [lreplace $seq $k $k]
    ox_array_mag $cdir array_cut [list [concat R0 $cut] [concat MX [lreverse $seq]]] $tdir
    set miss [ox_pairs_missing [file join $tdir array_cut.mag] $drc_names]
    ox_expect {"R0 oxrail__tap_1|oxrail__tap_1" in $miss && [llength $miss] == 1} "missing: {$miss}, want only R0 tap|tap"
    set miss
}
foreach t $tops {
    ox_test "Magic DRC: $t" { ox_chk_magic_drc $tdir $t }
    ox_test "KLayout DRC: $t" { ox_chk_klayout_drc [file join $tdir $t.gds] 1 }
}
