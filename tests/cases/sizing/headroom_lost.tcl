# Sizing case: a stack that leaves MB1 no headroom at the upper codes
# At review a sizing of this target read MB1 from the 1.0 V rows while it
# sat near 0.23 V. With the core at 4 um, one M1 finger and I1 of five
# fingers, VGS1 + VGS2 at codes 6 and 7 takes nearly all of the 3.3 V
# supply, so the engine must refuse it. L is 300 uH, because at 600 uH
# the coded bias misses Q before the stack is reached.
set target {
    cell duiren_inductor
    l_uh 300
    q 2.4
    frequency_hz 1e6
    f0_mhz 3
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
    core_lengths {4}
    mirror_lengths {4}
    vov1_min_v 0.3
    wiring_ff {x 72 ind 42}
}
