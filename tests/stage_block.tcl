# Stage block: place and route block/oxrail_chain.v (OpenROAD), extract it (OpenRCX, one SPEF
# per rc corner), merge the GDS (Magic), sign it off: Magic drc(full), the kit's KLayout deck,
# netgen LVS. Works in build/tests/block from build/views/oxrail.lef and build/cells (the build
# and lef stages make them); stage sta times the routed block left there.
# Gate cases of the router check: synthetic router logs and drt.rpt in the router's own format
# (build/tests/block_drt): one violation fails, zero passes, a log and report that disagree error.
source [file join $ox_root block block_lib.tcl]
set bdir [ox_scratch block]

ox_test "block: place and route, 0 detailed-route violations" {
    set blk_pnr [ox_blk_pnr $bdir]
    set blk_why [ox_blk_drt_problem $bdir]
    if {$blk_why ne ""} { ox_fail $blk_why }
    string cat "[dict get $blk_pnr cells] cells ([join [lmap {k v} [dict get $blk_pnr masters] {string cat "$v $k"}] {, }]),\
        [dict get $blk_pnr rows] rows of [dict get $blk_pnr site], wirelength [dict get $blk_pnr wirelength_um] um, 0 violations"
}

ox_test "block: OpenRCX SPEF per rc corner, every net, C min < nom < max" {
    set blk_rcx [ox_blk_rcx $bdir]
    set blk_c [dict create]
    dict for {rc x} $blk_rcx { dict set blk_c $rc [dict get $x total_pf] }
    foreach {lo hi} {min nom nom max} {
        if {[dict exists $blk_c $lo] && [dict exists $blk_c $hi]} {
            ox_expect {[dict get $blk_c $lo] < [dict get $blk_c $hi]} \
                "total net C of rc corner $lo ([dict get $blk_c $lo] pF) is not below $hi ([dict get $blk_c $hi] pF)"
        }
    }
    join [lmap {rc x} $blk_rcx {format "%s %d nets %.2f fF" $rc [dict get $x nets] [expr {[dict get $x total_pf] * 1000}]}] {, }
}

# Router check gate cases. Each case: the log's last "Number of violations", the report's entries.
set drt_dir [ox_scratch block_drt]
proc ox_drt_case {dir counts nrpt} {
    file mkdir $dir
    set log "\[INFO DRT-0194\] Start detail routing.\n"
    set i 0
    foreach n $counts {
        append log "\[INFO DRT-0195\] Start ${i}th optimization iteration.\n"
        append log "    Completing 100% with $n violations.\n    elapsed time = 00:00:00, memory = 163.08 (MB).\n"
        append log "\[INFO DRT-0199\]   Number of violations = $n.\n"
        if {$n} { append log "Viol/Layer        met1\nShort            [format %4d $n]\n" }
        incr i
    }
    append log "Total wire length = 102 um.\n"
    ox_write [file join $dir pnr.log] $log
    set rpt ""
    for {set k 0} {$k < $nrpt} {incr k} {
        append rpt "violation type: Short\n\tsrcs: net:n2[expr {$k % 10}] net:VDD\n"
        append rpt "\tbbox = ( 13.9600, 12.0000 ) - ( 14.1000, 12.4800 ) on Layer met1\n"
    }
    ox_write [file join $dir drt.rpt] $rpt
    return $dir
}

ox_test "block gate: one detailed-route violation fails" {
    set d [ox_drt_case [file join $drt_dir one] {3 1} 1]
    set why [ox_blk_drt_problem $d]
    ox_expect {$why ne ""} "the router check passed a log and drt.rpt with one violation ($d)"
    ox_expect {[string match "1 detailed-route violations*Short*" $why]} "the router check did not name the violation: $why"
    set why
}

ox_test "block gate: zero detailed-route violations pass" {
    set d [ox_drt_case [file join $drt_dir zero] {3 1 0} 0]
    set why [ox_blk_drt_problem $d]
    ox_expect {$why eq ""} "the router check failed a clean log and empty drt.rpt ($d): $why"
    string cat "0 violations after 3 iterations (3, 1, 0): passes"
}

ox_test "block gate: a log and drt.rpt that disagree are an error" {
    set d [ox_drt_case [file join $drt_dir disagree] {1 0} 1]
    ox_expect {[catch {ox_blk_drt_problem $d} why]} "the router check accepted log 0 with a report of 1 ($d)"
    ox_expect {[string match "*says 0 violations*lists 1*" $why]} "unexpected message: $why"
    set why
}

ox_test "block: Magic drc(full) 0 on the merged GDS" {
    ox_blk_merge $bdir
    set blk_r [ox_blk_magic_drc $bdir]
    if {[dict get $blk_r count] != 0} {
        ox_fail "Magic drc(full): [dict get $blk_r count] errors: [join [dict get $blk_r rules] {; }]"
    }
    string cat "Magic drc(full) 0 errors on [file tail [ox_blk_file $bdir .gds]]"
}

ox_test "block: KLayout sky130A_mr.drc 0 on the merged GDS" {
    set blk_r [ox_blk_klayout_drc $bdir]
    if {[dict get $blk_r count] != 0} {
        ox_fail "KLayout sky130A_mr.drc: [dict get $blk_r count] errors: [join [lmap {k v} [dict get $blk_r rules] {string cat "$v $k"}] {; }]"
    }
    string cat "KLayout sky130A_mr.drc (feol beol offgrid floating_met) 0 errors"
}

ox_test "block: netgen LVS of the merged GDS against the netlist" {
    set blk_r [ox_blk_lvs $bdir]
    if {[dict get $blk_r result] ne "Circuits match uniquely."} {
        ox_fail "netgen: [dict get $blk_r result] (see [dict get $blk_r report])"
    }
    string cat "netgen: circuits match uniquely ([dict get $blk_r devices] devices)"
}
