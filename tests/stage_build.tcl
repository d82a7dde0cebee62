# Stage build: everything regenerated from source into build/ (cells, GDS, netlists, views).
set tdir [ox_scratch build]
foreach d {cells sch views} { file delete -force [file join $ox_root build $d] }
set nproc [ox_nproc]

proc ox_build_step {name log args} {
    ox_test $name [list ox_run $::ox_root [file join $::tdir $log] {*}$args]
}
ox_build_step "build: cell layouts, GDS, LVS and R+C netlists, schematics" cells.log \
    tclsh scripts/build_cells.tcl
ox_test "build: every cell's outputs present" {
    set miss {}
    foreach c [dict keys [ox_cells]] {
        foreach f [list cells/$c.mag cells/$c.gds cells/$c.lvs.spice cells/$c.rc.spice cells/$c.lef sch/$c.spice] {
            if {![file exists [file join $ox_root build $f]]} { lappend miss build/$f }
        }
    }
    if {[llength $miss]} { ox_fail "missing: $miss" }
    join [dict keys [ox_cells]] " "
}
ox_build_step "build: LEF views" lef.log tclsh scripts/write_lef.tcl build/views
ox_build_step "build: Liberty (ngspice, extracted netlists)" lib.log \
    tclsh char/characterize.tcl -j $nproc build/views
ox_build_step "build: Verilog model from the Liberty" verilog.log tclsh char/write_verilog.tcl build/views
