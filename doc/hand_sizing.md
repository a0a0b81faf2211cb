# Hand sizing of the inductor

The cell `duiren_inductor` was sized by hand from the starting point of the architecture, with the corrections of the first design review. These sizes are kept in `tests/cases/hand_design.tcl`, where the emitter tests use them as their base design. The schematic emitter and the layout read them until the sizing engine took over, and the cell is now sized from a target by the engine (see the sizing guide). The bias described below is that of the first issue, which ran at the nominal tuning code 4 with no code pins. The test file now keeps the hand-sized core (M1, M2, MR and C1) on the engine's coded bias, with its switched diode stages and filtered gate lines, MB1 and MBR of five output fingers and MB2 of eleven, so that the emitter tests and the noise comparison of the sizing tests see the cell as it is built now.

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

The device figures come from an operating point of the core with ideal bias currents (`doc/reports/hand_sizing_trial.spice`, run as `ngspice -b hand_sizing_trial.spice` at tt, 27 C). ngspice takes the kit's path from `PDK_ROOT`, and the folder it runs in needs a `.spiceinit` of `set ngbehavior=hsa` and `set ng_nomodcheck`. A run of the deck in that form on 25 December 2026 gave the same L and Q as below (303.0 uH and 2.590).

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

The cell was simulated with the `inductor_ac` bench, a 1 A AC current into `ind` with L = Im(Z)/w and Q = Im(Z)/Re(Z) at 1 MHz. The schematic column comes from `signoff sim signoff/duiren.toml inductor_ac --schematic --corner C` and the extracted column from the same command without `--schematic`, which simulates the netlist that Magic extracts from the layout with its capacitances.

| Corner | L, schematic (uH) | Q, schematic | L, extracted (uH) | Q, extracted |
| --- | --- | --- | --- | --- |
| tt | 306.1 | 2.32 | 314.3 | 2.18 |
| tt_cold | 212.2 | 2.79 | 219.0 | 2.61 |
| tt_hot | 455.4 | 1.86 | 463.9 | 1.74 |
| ss_cold | 214.5 | 2.77 | 222.5 | 2.59 |
| ss_hot | 461.3 | 1.84 | 471.5 | 1.73 |
| ff_cold | 210.1 | 2.81 | 215.7 | 2.63 |
| ff_hot | 449.7 | 1.87 | 456.5 | 1.76 |
| sf_cold | 214.8 | 2.80 | 218.6 | 2.62 |
| sf_hot | 456.8 | 1.86 | 461.0 | 1.75 |
| fs_cold | 209.7 | 2.78 | 219.5 | 2.60 |
| fs_hot | 454.0 | 1.85 | 466.7 | 1.74 |

L follows temperature and hardly the process, because gm at a fixed current falls as the mobility falls with temperature. At tt the cell lies inside the starting point of 300 to 450 uH and a Q of 2.2 to 3 in the schematic. After extraction L rises by 2 to 5 % and Q falls by 6 to 7 %, because the wiring adds about 89 fF at `x` and the extracted junctions add to the losses. The supply carries I1 twice (MB1 and MBR), I2 and two reference units (MD and MN), which is 44 uA at code 4 with `iref` included. The supply bench that will measure it is not built yet.

The operating-point report (`make op-report`) of the hand-sized cell, before the sizing engine took over, found every transistor saturated and C1 in inversion at every corner. The least headroom of MB1 was 0.383 V over VDS,sat at fs_cold, and that of MB2 0.740 V at sf_hot. The report in the repository now describes the engine-sized cell.

## Known weaknesses

These come from a trial of the band-pass around this cell over the tuning code (`doc/reports/trial_code_range.md`, runs A to D, with ideal RF and CF and the bias scaled through `iref`). They bind the band-pass and the tuning code of later issues, and stand in `signoff/pending` until those rows are measured.

- The output noise is led by the bias block, not by M1. At tt and code 4 the reference diode MD gives 72.9 uV, MN 57.0 uV and MP 38.4 uV of the 124.4 uV total, against 42.5 uV from M1, because the mirror gains of 10 and 5 carry the noise of the mirror inputs into `ind` and `x`. The trial's dynamic range at code 4 is 50.4 dB at tt and 49.6 dB at ss_cold, under the 54 dB design target and at ss_cold under the 50 dB row.
- At code 0 THD at 60 mV is 4.68 % at tt and 5.29 % at ss_cold, because Vov1 falls to 0.11 to 0.13 V. The dynamic range there is 45.2 dB at tt.
- With code-7 currents MB1 keeps only 0.186 V over VDS,sat at fs_cold and 0.172 V at fs_hot.
- C1 is an nfet_g5v0d10v5 fully on with its drain at its source. It carries no channel current, and its noise terms were finite and non-negative in every noise run so far, but the noise bench must keep failing on any NaN or negative term.
