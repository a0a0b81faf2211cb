# Sizing case: a larger L at a lower centre frequency
# At review this target was sized with Q at about 0.63 to 0.74 of its own
# and exit 0. One M2 finger already loads ind too much for Q 2.4 at 600 uH
# with I1 of six fingers and I2 of eleven, so the engine must refuse it by
# its Q. Five I1 fingers would leave one M1 finger of 2 um below the least
# overdrive first.
set target {
    cell duiren_inductor
    l_uh 600
    q 2.4
    frequency_hz 1e6
    f0_mhz 3
    code 4
    c1 moscap
    iref_ua 2.0
    i1_units 6
    i2_units 11
    supply_budget_ua 100
    vdd 3.3
    rf_kohm 20
    c_load_ff 100
    dr_budget_db 54
    core_lengths {2}
    mirror_lengths {4}
    vov1_min_v 0.3
    wiring_ff {x 72 ind 42}
}
