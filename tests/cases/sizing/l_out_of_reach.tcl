# Sizing case: an L that the parallel conductance of M2 forbids
# With I2 of six fingers, gm2 + gmb2 holds L at 1 MHz near 1.36 mH, so
# 1.5 mH must be refused with that cause rather than a table range. With
# eleven fingers one M2 finger would need VGS2 of 1.8 V, and the stack
# would be refused for headroom first.
set target {
    cell duiren_inductor
    l_uh 1500
    q 2.4
    frequency_hz 1e6
    f0_mhz 2
    code 4
    c1 moscap
    iref_ua 2.0
    i1_units 5
    i2_units 6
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
