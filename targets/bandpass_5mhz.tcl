# Duiren 5 MHz band-pass target

# Give the inductor and the filter at tuning code 4
# L and Q are those at frequency_hz, as the inductor_ac bench measures them.
# The wiring capacitance to ground at x and ind, and xi between them, are
# the sums that Magic extracted (make wiring) from the layout of the coded
# bias with the sizing before this one (M2 of 11 fingers), on 25 December
# 2026.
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
    core_lengths {2 4 8}
    mirror_lengths {4 8}
    vov1_min_v 0.3
    wiring_ff {x 136 ind 75 xi 22}
}
