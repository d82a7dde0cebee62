# oxrail sign-off values: the project's own corner table, Liberty limits, characterisation
# conventions and Bennett bench settings. Written directly, never generated from the sign-off spec
# (../shared/spec/signoff.tcl); tests/stage_spec.tcl compares every value with it.
# The block's constraints and derates are in block/oxrail.sdc.
# Plain Tcl (array sets only): tclsh, openroad, sta and magic can all source it.

# Corners: short name -> dict. models: the kit's model section; rc: the OpenRCX rule set
# ($PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.*) timed with it.
array set ox_corners {
    tt {name tt_025C_1v80 models tt temp 25  vdd 1.80 rc nom}
    ss {name ss_100C_1v60 models ss temp 100 vdd 1.60 rc max}
    ff {name ff_n40C_1v95 models ff temp -40 vdd 1.95 rc min}
}
set ox_corner_order {tt ss ff}

# The library's limits: default_max_transition, default_max_capacitance, default_max_fanout and the
# block's SDC design rules; the ceiling of each pin's own max_transition (inputs) and max_capacitance
# (outputs), which are these unless the cell cannot meet them (char/limits.tcl), then tighter.
array set ox_limit {
    max_transition_ns  1.5
    max_capacitance_pf 0.05
    max_fanout         8
}

# Characterisation conventions every Liberty file declares and every bench measures by.
array set ox_conv {
    slew_lower_pct 20
    slew_upper_pct 80
    delay_pct      50
    time_unit      1ns
    cap_unit       pf
    leakage_unit   1nW
}

# Bennett clocking of the benches: clocks rest at rest_v_fraction of the corner voltage; a
# Bennett-clocked output reaches swing_min_fraction of the rail; the energy sweep runs over
# ramps_ns and must fall at every step up to falls_through_ns; gmin of every leakage and
# energy bench.
array set ox_bennett {
    rest_v_fraction    0.5
    swing_min_fraction 0.95
    ramps_ns           {1 3 10 30 100 300 1000}
    falls_through_ns   300
    gmin               1e-18
}
