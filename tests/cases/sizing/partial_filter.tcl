# Sizing case: a band-pass target without its dynamic-range budget
set target {
    cell duiren_inductor
    l_uh 300
    q 2.4
    frequency_hz 1e6
    f0_mhz 5
    code 4
    c1 moscap
    iref_ua 2.0
    i1_units 5
    i2_units 11
    supply_budget_ua 100
    vdd 3.3
    rf_kohm 20
    c_load_ff 100
    core_lengths {4}
    mirror_lengths {8}
    vov1_min_v 0.3
    wiring_ff {x 72 ind 42}
}
