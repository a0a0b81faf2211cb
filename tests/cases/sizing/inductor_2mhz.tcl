# Sizing case: an inductor alone at 2 MHz
# At review the inductor_ac bench measured at a fixed 1 MHz, so a target
# at another frequency was predicted at one frequency and simulated at
# another. This target's L and Q are those at 2 MHz.
# I1 takes three output fingers and I2 seven, because with five and
# eleven the core at 4 um leaves MB1 no headroom at the upper codes.
set target {
    cell duiren_inductor
    l_uh 200
    q 1.8
    frequency_hz 2e6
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
