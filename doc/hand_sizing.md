# Hand sizing of the inductor

The cell `duiren_inductor` was sized by hand from the starting point of the architecture, with the corrections of the first design review. These sizes stand in `sizing/hand/duiren_inductor.tcl`, which both the schematic emitter and the layout read, until the sizing engine writes `build/sizing/design.tcl` from a target. The cell runs at the nominal tuning code 4 with no code pins.

## Circuit

M1 senses the terminal `ind` and drives the integrating node `x`. M2 is a source follower from `x` back onto `ind`. C1 is a thick-oxide NMOS MOS-cap with its gate on `x`. MB1 sources I1 into `x` and MB2 sinks I2 from `ind`. MR is a diode-connected copy of M1, fed with I1 by MBR, and sets `vcm` to the DC level of `ind`. The reference current enters the diode MD. MN and the PMOS diode MP turn it into the PMOS gate line `pbias`.

With the output conductances kept, the input admittance is

    Y = (gm2 + gmb2 + gds2) + gm1*gm2 / (s*Cx + gds1 + gds_MB1)

so that L = Cx/(gm1*gm2), the parallel conductance is Gp = gm2 + gmb2 + gds2, and the series loss is R = (gds1 + gds_MB1)/(gm1*gm2). Cx is C1 plus the device capacitance at `x`. At 1 MHz the terminal reads L1 = L/(1 + 1/Q^2) with Q = 1/(w*L*Gp).

## Choices

| Quantity | Choice | Reason |
| --- | --- | --- |
| Unit current | 2 uA, equal to `iref` | One unit leg for each mirror finger, so that the code legs of a later issue are added as fingers |
| I1, I2 at code 4 | 10 uA, 20 uA (5 and 10 units) | k = code + 1 = 5 units for I1, two units a step for I2 |
| M1 | 2 fingers of 3.5/4 um | Vov1 of at least 0.3 V for THD (design review R6) at L = 4 um for flicker noise (R1) |
| M2 | 6 fingers of 3.5/4 um | A low VGS2 keeps `x` low, for the headroom of MB1 at fs_cold (R7) |
| MR | as M1 | `vcm` follows VGS1 |
| C1 | 2 fingers of 22.5/20 um MOS-cap | About 2.6 pF, which puts L near 300 uH and Q near 2.3 at 1 MHz |
| NMOS mirror unit | 4/8 um | Vov near 0.28 V at 2 uA, long for matching and flicker noise |
| PMOS mirror unit | 16/8 um | Low VDS,sat for MB1, which has the least headroom |

The code pins are not built yet, so the cell holds no switch. No nfet_g5v0d10v5 carries current with its drain at its source (R5).

## Hand calculation at tt

The device figures come from an operating point of the core with ideal bias currents (`doc/reports/hand_sizing_trial.spice`, run as `ngspice -b hand_sizing_trial.spice` at tt, 27 C).

| Figure | Value | Source |
| --- | --- | --- |
| VGS1, Vth1, Vov1 | 1.132 V, 0.802 V, 0.330 V | trial operating point |
| gm1, gm1/ID1 | 55.7 uS, 5.57 /V | trial operating point |
| gm2, gmb2, gds2 | 144.4 uS, 37.4 uS, 0.16 uS | trial operating point |
| gm1/gm2 | 0.386 | gm1 and gm2 above |
| V(x) | 2.559 V | trial operating point |
| Cgg of C1 | 2.574 pF | trial operating point |
| Cx | 2.63 pF | Cgg of C1, Cgb2 and Cgs2*(1 - gm2/Gp), from the trial |
| L = Cx/(gm1*gm2) | 327 uH | formula |
| Gp | 182 uS | formula |
| Q = 1/(w*L*Gp) at 1 MHz | 2.67 | formula |
| L at 1 MHz, L/(1 + 1/Q^2) | 286 uH | formula |
| R = gds1/(gm1*gm2) | 7.7 Ohm | formula, against w*L = 2.05 kOhm |

The trial deck itself gives L = 303 uH and Q = 2.59 at 1 MHz, so the hand figures lie 6 % low in L and 3 % high in Q. The rest of the difference is the capacitance that Cgs2 feeds from `x` to `ind`, which the hand calculation treats only as a load on `x`.

## Check by simulation

HAND_SIM_PLACEHOLDER

## Known weaknesses

NOISE_PLACEHOLDER
