# Duiren 7 MHz band-pass target with a MIM C1

# Give the inductor and the filter at tuning code 4
# L and Q are those at frequency_hz, as the inductor_ac bench measures them.
# The wiring capacitance at x and ind is the sum that Magic extracted from
# the layout of the first sizing of this target, made with the committed
# target's wiring (C1 of two fingers of 21.65 um), in the signoff run of
# 25 December 2026, less the coupling between x and ind and between x and
# pbias. Most of it at x is the metal4 of the MIM's top plate over its
# bottom plate, which the extraction counts on top of the MIM itself.
# I1 takes three output fingers and I2 seven, because with five and
# eleven the core at 4 um leaves MB1 no headroom at the upper codes.
set target {
    cell duiren_inductor
    l_uh 300
    q 2.4
    frequency_hz 1e6
    f0_mhz 7
    code 4
    c1 mim
    iref_ua 2.0
    i1_units 3
    i2_units 7
    supply_budget_ua 100
    vdd 3.3
    rf_kohm 20
    c_load_ff 100
    dr_budget_db 54
    core_lengths {2 4 8}
    mirror_lengths {4 8}
    vov1_min_v 0.3
    wiring_ff {x 162 ind 47}
}
