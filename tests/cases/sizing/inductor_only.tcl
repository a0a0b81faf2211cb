# Sizing case: an inductor alone
# No filter keys are given, so no CF, RF or dynamic-range estimate is
# sized, and an f0 out of CF's reach can't refuse the inductor.
# I1 takes three output fingers and I2 seven, because with five and
# eleven the core at 4 um leaves MB1 no headroom at the upper codes.
set target {
    cell duiren_inductor
    l_uh 400
    q 2.2
    frequency_hz 1e6
    code 4
    c1 moscap
    iref_ua 2.0
    i1_units 3
    i2_units 7
    supply_budget_ua 100
    vdd 3.3
    core_lengths {4}
    mirror_lengths {8}
    vov1_min_v 0.3
    wiring_ff {x 72 ind 42}
}
