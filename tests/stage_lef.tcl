# Stage LEF: the regenerated LEF views equal the committed ones; every port of each cell's layout is
# a pin of the committed LEF with at least one shape, and every pin shape lies on the layout's own
# shapes of that layer (the gate's cases are in stage gates).
set vdir [file join $ox_root build views]
foreach {new old} [list \
        [file join $vdir oxrail.lef]      [file join $ox_root views oxrail.lef] \
        [file join $vdir oxrail_site.lef] [file join $ox_root tech oxrail_site.lef]] {
    ox_test "LEF regenerated equals committed: [file tail $old]" {
        ox_chk_same_file $new $old
    }
}
foreach c [dict keys [ox_cells]] {
    ox_test "LEF pins on their shapes: $c" {
        ox_chk_lef_pins [file join $ox_root views oxrail.lef] $c [file join $ox_root build cells $c.mag]
    }
}
