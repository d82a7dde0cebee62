# Stage DRC: Magic drc(full) and the kit's KLayout deck (floating_met on) report zero errors
# on tap | cell | tap for every cell (a double-height cell between taps R0 with taps MX on top)
# and on the abutment array: every cell beside every cell (the tap and each cell itself included),
# left and right, in R0 and MX rows stacked R0/MX/R0, with two R0+MX bands of every cell (double
# cells across both their rows) between the MX row and the last R0 row when there is a double cell.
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
# The pair check can fail: the single-height cells' R0 and MX rows with one pair's only R0
# occurrence broken.
set drc_singles [lmap c $drc_names {expr {[ox_mag_rows [file join $cdir $c.mag]] == 1 ? $c : [continue]}}]
set drc_doubles [lmap c $drc_names {expr {[ox_mag_rows [file join $cdir $c.mag]] == 2 ? $c : [continue]}}]
ox_test "array pair check: a row without the pair tap|tap is caught" {
    set seq [ox_pair_sequence $drc_singles]
    set k [lsearch -exact $seq oxrail__tap_1]
    ox_expect {[lindex $seq $k+1] eq "oxrail__tap_1"} "sequence does not start tap tap: $seq"
    set cut [lreplace $seq $k $k]
    ox_array_mag $cdir array_cut [list [concat R0 $cut] [concat MX [lreverse $seq]]] $tdir
    set miss [ox_pairs_missing [file join $tdir array_cut.mag] $drc_singles]
    ox_expect {"R0 oxrail__tap_1|oxrail__tap_1" in $miss && [llength $miss] == 1} "missing: {$miss}, want only R0 tap|tap"
    set miss
}
# ... and with a double-height cell: an R0+MX band of every cell, one double cell's only
# occurrence beside itself broken, misses that pair in both of the band's rows (the band alone
# holds every other pair, in R0 and MX).
foreach d $drc_doubles {
    ox_test "array pair check: a band without the pair $d|$d is caught" {
        set seq [ox_pair_sequence $drc_names]
        set k [lsearch -exact $seq $d]
        while {$k >= 0 && [lindex $seq $k+1] ne $d} { incr k; set k [lsearch -exact -start $k $seq $d] }
        ox_expect {$k >= 0} "$d never stands beside itself in $seq"
        ox_array_mag $cdir array_cut_dbl [list [concat R0+MX $seq]] $tdir
        set miss [ox_pairs_missing [file join $tdir array_cut_dbl.mag] $drc_names]
        ox_expect {![llength $miss]} "the whole band misses {$miss}, want none"
        ox_array_mag $cdir array_cut_dbl [list [concat R0+MX [lreplace $seq $k $k]]] $tdir
        set miss [ox_pairs_missing [file join $tdir array_cut_dbl.mag] $drc_names]
        ox_expect {[lsort $miss] eq [lsort [list "R0 $d|$d" "MX $d|$d"]]} "missing: {$miss}, want only R0 and MX $d|$d"
        set miss
    }
}
# Taps in the array's rows (latch-up): a run of cells without a tap at most 2 * ox(tap_dist); a row
# that would run longer gets a tap and the cell before it once more. Rows of inverters: just within
# the limit no tap; one more inverter and one tap, every pair of the row kept.
ox_test "array taps: inverter rows within 2 x tap_dist ([format %g [expr {2 * $ox(tap_dist)}]] um) keep no tap, one inverter more gets one" {
    set c [lindex $drc_singles 1]
    set w [ox_mag_width [file join $cdir $c.mag]]
    set n [expr {int(2 * $ox(tap_dist) / $w + 1e-9)}]
    set in [ox_tap_runs $cdir [lrepeat $n $c] oxrail__tap_1]
    ox_expect {$in eq [lrepeat $n $c]} "$n x $c ([format %.2f [expr {$n * $w}]] um): $in"
    set past [ox_tap_runs $cdir [lrepeat [expr {$n + 1}] $c] oxrail__tap_1]
    ox_expect {$past eq [concat [lrepeat $n $c] oxrail__tap_1 $c $c]} "[expr {$n + 1}] x $c ([format %.2f [expr {($n + 1) * $w}]] um): $past"
    format "%d x %s (%.2f um): no tap; %d (%.2f um): a tap after the %dth" $n $c [expr {$n * $w}] [expr {$n + 1}] [expr {($n + 1) * $w}] $n
}
ox_test "array taps: no row of the array runs longer than 2 x tap_dist without a tap" {
    set worst 0.0
    foreach r [ox_array_rows $cdir [ox_logic_cells] oxrail__tap_1] {
        set run 0.0
        foreach c [lrange $r 1 end] {
            set run [expr {$c eq "oxrail__tap_1" ? 0.0 : $run + [ox_mag_width [file join $cdir $c.mag]]}]
            set worst [expr {max($worst, $run)}]
        }
    }
    ox_expect {$worst <= 2 * $ox(tap_dist) + 1e-9} "a run of [format %.2f $worst] um"
    format "longest run %.2f um" $worst
}
foreach t $tops {
    ox_test "Magic DRC: $t" { ox_chk_magic_drc $tdir $t }
    ox_test "KLayout DRC: $t" { ox_chk_klayout_drc [file join $tdir $t.gds] 1 }
}
