# Sizing case: a core length between two table lengths
# At review this target was accepted with exit 0, because a bare catch hid
# the look-up's refusal of L = 3 um and the 4 um pair alone was sized.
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
    dr_budget_db 54
    core_lengths {3 4}
    mirror_lengths {8}
    vov1_min_v 0.3
    wiring_ff {x 72 ind 42}
}
