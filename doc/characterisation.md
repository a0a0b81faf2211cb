# Device characterisation

The gyrator of `duiren_inductor` is built from the two thick-oxide devices of SKY130, nfet_g5v0d10v5 for the transconductors, the NMOS mirrors and the MOS-cap C1, and pfet_g5v0d10v5 for the PMOS mirrors. The characterisation tables give their small-signal figures over a grid of bias points at all eleven sign-off corners, so that you can size a gm-C section from gm/ID, the intrinsic gain, the gate capacitance and the input-referred noise without a new simulation. `char/characterise.tcl` writes them with ngspice 45, one ngspice process per corner, and the tables are committed in `tests/cases/char/`, where sign-off holds them equal to a rebuild.

## Rebuilding the tables and plots

| Command | Writes |
| --- | --- |
| `make characterise` | The tables of every corner in `build/char/`, with the decks and ngspice logs in `build/char/run/` |
| `make refresh-char` | Copies the rebuilt tables over the committed ones in `tests/cases/char/` |
| `make char-plots` | The plots of the committed tt tables in `doc/char/` |

`JOBS` sets how many corners run at once (2 by default). After a change of the sweep, run `make refresh-char` and then `make char-plots`, because the tests hold the committed plots equal to the committed tables.

## Sweep grid

Every device table covers the full grid below. The devices have one finger each, and their widths are those of the hand-sized mirror units.

| Quantity | Values | Points |
| --- | --- | --- |
| Device width W | 4 um (nfet), 16 um (pfet), nf 1 | 1 |
| Length L | 0.5, 1, 2, 4, 8 um | 5 |
| VGS | 0.30 to 2.50 V in steps of 0.05 V | 45 |
| VDS | 1.0, 1.65, 2.5 V | 3 |
| VSB | 0 to 1.5 V in steps of 0.25 V | 7 |
| Noise, VGS | 0.4 to 2.4 V in steps of 0.1 V, at VDS 1.65 V and VSB 0 V | 21 |
| Noise, frequency | 10 kHz and 1 MHz | 2 |
| MOS-cap, W/L | 5/5, 10/10 and 22.5/20 um | 3 |
| MOS-cap, VG | -1.00 to 3.30 V in steps of 0.05 V | 87 |

The rows are not limited to saturation. At VDS 1.0 V and a high VGS the long devices are in the linear region, where gm/gds falls to a few (2.2 for the nfet at L 8 um and VGS 2.5 V). Read the saturated figures of a device from the rows with a VDS above its VDS,sat.

## Table files

For each corner C there are five tables. Each begins with two header lines starting with `#`, which say that the file is generated and give the model, the library section and the temperature, and in the device tables also W. Line 3 names the columns, separated by tabs.

| File | Contents | Rows |
| --- | --- | --- |
| `nfet_C.tsv` | nfet_g5v0d10v5 over the full grid, sorted by L, VDS, VSB and VGS | 4725 |
| `pfet_C.tsv` | pfet_g5v0d10v5 over the full grid, in the same order | 4725 |
| `nfet_C_noise.tsv` | Input-referred noise of the nfet, sorted by L and VGS | 105 |
| `pfet_C_noise.tsv` | Input-referred noise of the pfet, in the same order | 105 |
| `moscap_C.tsv` | C-V curve of the nfet_g5v0d10v5 MOS-cap, sorted by size and VG | 261 |

A corner therefore has 9921 rows, and the eleven corners 109131 rows.

| Column | Unit | Meaning |
| --- | --- | --- |
| `l_um` | um | Drawn length L |
| `vgs_v`, `vds_v`, `vsb_v` | V | Gate, drain and body bias against the source, as magnitudes |
| `id_w_ua_um` | uA/um | Drain current density abs(ID)/W |
| `gm_id_per_v` | 1/V | gm/ID |
| `gm_gds` | | Intrinsic gain gm/gds |
| `gmb_gm` | | Body transconductance over gm, gmb/gm |
| `cgg_w_ff_um` | fF/um | Gate capacitance Cgg/W as the model reports it |
| `vn_10k_nv`, `vn_1m_nv` | nV/sqrt(Hz) | Input-referred noise density at 10 kHz and 1 MHz, the drain noise current divided by gm |
| `w_um`, `l_um` | um | Size of the MOS-cap |
| `vg_v` | V | Gate voltage of the MOS-cap, with source, drain and body at 0 V |
| `c_area_ff_um2` | fF/um² | Cgg/(W*L) of the MOS-cap |

The noise tables repeat `id_w_ua_um` and `gm_id_per_v` from the row of the device table at the same L and VGS with VDS 1.65 V and VSB 0 V.

## Sign conventions

Every voltage in the pfet tables is a magnitude relative to the source. A pfet row at VGS 1.2 V, VDS 1.65 V and VSB 0.5 V was simulated with the source at 0 V, the gate at -1.2 V, the drain at -1.65 V and the body at +0.5 V. ID/W is the magnitude of the drain current, and gm, gds, gmb and Cgg are positive for both devices. A nonzero VSB is always a reverse bias of the body, so that in both tables the threshold rises and gmb/gm falls as VSB grows.

## Scaling to another device

At the same ID/W, L and bias, ID, gm, gds, gmb and Cgg scale with the total width W*nf, and the input-referred noise density scales with the inverse square root of the total width. The models are binned in W, and the table widths fall in the bins of 3 to 5 um (nfet) and 15 to 20 um (pfet). M1, M2, MR and the NMOS mirror units (3.5 and 4 um fingers) and the PMOS mirror units (16 um fingers) lie in the same bins. A finger outside them uses other model parameters, so check it with a simulation.

## Corners

Each corner takes the process section of `sky130.lib.spice` in the PDK's combined model library, with the resistor and capacitor files of its own resistor and capacitor corner, at the temperature given. The list is in `char/corners.tcl`.

| Corner | Library section | Temperature (C) | Resistor and capacitor corner |
| --- | --- | --- | --- |
| tt | tt | 27 | nom |
| tt_cold | tt | -40 | nom |
| tt_hot | tt | 125 | nom |
| ss_cold | ss | -40 | high |
| ss_hot | ss | 125 | high |
| ff_cold | ff | -40 | low |
| ff_hot | ff | 125 | low |
| sf_cold | sf | -40 | nom |
| sf_hot | sf | 125 | nom |
| fs_cold | fs | -40 | nom |
| fs_hot | fs | 125 | nom |

The resistor and capacitor corner changes no figure of the tables, because the tables hold no resistor or MIM capacitor.

## Plots at tt

The plots come from the committed tt tables, run as `make char-plots`. The device plots show the rows at VDS 1.65 V and VSB 0 V against ID/W on a log axis.

![gm/ID of the nfet against ID/W](char/nfet_tt_gm_id.svg)

![Intrinsic gain of the nfet against ID/W](char/nfet_tt_gain.svg)

![Cgg/W of the nfet against ID/W](char/nfet_tt_cgg.svg)

![gm/ID of the pfet against ID/W](char/pfet_tt_gm_id.svg)

![Intrinsic gain of the pfet against ID/W](char/pfet_tt_gain.svg)

![Cgg/W of the pfet against ID/W](char/pfet_tt_cgg.svg)

![MOS-cap C-V curve against Cgg/(W*L) of the nfet at L 8 um](char/moscap_tt_cv.svg)

The nfet's gm/ID shows a small hump near 0.01 to 0.1 uA/um at L 1 to 8 um, and rises again at the lowest currents at L 4 and 8 um. Both come from the model, as does the pfet's intrinsic gain at L 8 um, which lies below that at L 4 um over most of the range. Below about 0.001 uA/um the drain current of a 4 um nfet is 4 nA or less, so these rows are of little use for the design.

## Figures at tt

The figures below are read from the committed tt tables. The operating points of the hand sizing are those of Hand sizing of the inductor (section Hand calculation at tt) and of Operating point of duiren_inductor (section Corner tt).

| Device and bias | Table and rows | Figures |
| --- | --- | --- |
| M1, 10 uA in 7 um (1.43 uA/um), VDS 2.56 V | `nfet_tt.tsv`, L 4, VDS 2.5, VSB 0, VGS 1.10 and 1.15 | ID/W 1.199 and 1.593 uA/um, gm/ID 6.108 and 5.298 /V, gm/gds 1220 and 1081 |
| M1, interpolated in log ID/W to 1.43 uA/um | the same two rows | VGS 1.131 V, gm/ID 5.61 /V, gm/gds 1130 |
| M2, 20 uA in 21 um (0.95 uA/um), VSB 1.13 V, VDS 2.17 V | `nfet_tt.tsv`, L 4, VDS 2.5, VSB 1.0 at VGS 1.40, and VSB 1.25 at VGS 1.45 | ID/W 1.012 and 0.9085 uA/um, gm/ID 6.994 and 7.439 /V, gmb/gm 0.2695 and 0.2513 |
| NMOS mirror unit, 2 uA in 4 um (0.5 uA/um) | `nfet_tt.tsv`, L 8, VDS 1.0, VSB 0, VGS 1.05 and 1.10 | ID/W 0.4223 and 0.586 uA/um, gm/ID 7.096 and 6.058 /V |
| PMOS mirror unit, 2 uA in 16 um (0.125 uA/um) | `pfet_tt.tsv`, L 8, VDS 1.0, VSB 0, VGS 1.25 | ID/W 0.122 uA/um, gm/ID 8.251 /V, gm/gds 370 |
| C1, two 22.5/20 um fingers at VG 2.56 V | `moscap_tt.tsv`, 22.5/20, VG 2.55 | 2.86 fF/um², so 2.574 pF for 900 um² |

These agree with the hand sizing. The interpolated VGS and gm/ID of M1 lie within 1 % of the hand calculation's 1.132 V and 5.57 /V. The gm2/ID2 of 7.22 /V and gmb2/gm2 of 0.259 of M2 fall between the two rows at VSB 1.0 and 1.25 V. The NMOS mirror rows bracket the VGS of 1.075 V of MD in the operating-point report at tt, and the PMOS row at VGS 1.25 V carries 0.122 uA/um where MP carries 0.125 uA/um at 1.253 V. The C1 figure equals the 2.574 pF of the hand calculation.

### Flicker corner

The flicker corner fc below is fitted to the two noise columns as a density S(f) = S_white * (1 + fc/f). It is the frequency at which the 1/f part equals the white part.

| Device and bias | Table and row | vn at 10 kHz, 1 MHz (nV/sqrt(Hz)) | fc | White level (nV/sqrt(Hz)) |
| --- | --- | --- | --- | --- |
| nfet near M1, 1.19 uA/um | `nfet_tt_noise.tsv`, L 4, VGS 1.1 | 102.4, 31.73 | 105 kHz | 30.2 |
| nfet near M1, 2.03 uA/um | `nfet_tt_noise.tsv`, L 4, VGS 1.2 | 109.2, 28.72 | 157 kHz | 26.7 |
| nfet near the mirror unit, 0.59 uA/um | `nfet_tt_noise.tsv`, L 8, VGS 1.1 | 76.12, 42.45 | 23 kHz | 42.0 |
| pfet near the mirror unit, 0.079 uA/um | `pfet_tt_noise.tsv`, L 8, VGS 1.2 | 29.76, 28.04 | 1.3 kHz | 28.0 |

The densities are those of a single 4 um nfet or 16 um pfet. For M1 (7 um in all) divide them by sqrt(7/4), which gives a white level of 20 to 23 nV/sqrt(Hz) near 1.43 uA/um. At 1 MHz, where the hand sizing quotes the inductor, the flicker part of M1 adds 10 to 16 % to the noise power.

### MOS-cap against a saturated device

In strong inversion the saturated nfet at L 8 um (VDS 1.65 V, VSB 0 V) has a Cgg/(W*L) 21 to 23 % below that of the MOS-cap at the same gate voltage, over VG 0.8 to 2.5 V and all three MOS-cap sizes. Put the other way, the MOS-cap reads 26 to 30 % above. At VG 1.2 V, for example, `nfet_tt.tsv` (L 8, VGS 1.2, VDS 1.65, VSB 0) gives Cgg/W 17.17 fF/um, or 2.146 fF/um², and `moscap_tt.tsv` gives 2.796 fF/um² for 22.5/20 um and 2.739 fF/um² for 5/5 um, ratios of 0.768 and 0.784. The design review findings (first review, R4) give the MOS-cap as 20 to 28 % above a saturated device. The tables place it at the upper end of that range and a little beyond. Below VG 0.8 V the gap closes, to 10 to 14 % at VG 0.3 V. Above VGS 2.4 V the nfet at VDS 1.65 V nears the edge of saturation, and its Cgg rises about 1 % over that at VDS 2.5 V.

## Known limits

- The Cgg columns hold the intrinsic gate capacitance that ngspice reports for the BSIM4 device, without the gate overlap capacitances. A check run at tt (a single nfet_g5v0d10v5 of W 4 um at VGS 1.2 V and VDS 1.65 V, with the gate capacitance taken from the AC gate current at 1 kHz in ngspice 45) gave 2.5 fF more than the table at every length, about 0.6 fF/um. That is 74 % of the table value at L 0.5 um, 7 % at L 4 um and 3.6 % at L 8 um. For the 22.5/20 um MOS-cap at VG 2.55 V it is 1.1 %. Add the overlap when you size Cx from short devices.
- The lowest VDS is 1.0 V. MB1 runs at a VDS of 0.56 to 0.96 V over the corners (0.742 V at tt), so its figures lie outside the grid.
- Below about 1e-6 uA/um the rows carry no design meaning. The currents there fall to 1e-21 uA/um at the cold corners, and 54 rows of `nfet_tt.tsv` (all below 1e-9 uA/um, at VSB 1.25 and 1.5 V) give a gm/ID above q/kT (38.7 /V at 27 C), which no MOSFET reaches.
- In 110 rows of the noise tables, 9 of them in `pfet_tt_noise.tsv` and all below 2e-6 uA/um, the density at 1 MHz is equal to or above that at 10 kHz, up to 100 times at sf_cold. There a term that rises with frequency outweighs the channel noise, so do not use these rows.
- The noise tables give only 10 kHz and 1 MHz, so the flicker corner can only be fitted, not read.

## Time of the sweep

The full sweep of the eleven corners took 9.3 s, run as `rm -rf build/char` followed by `time make characterise JOBS=2` on 25 December 2026, on a machine with 8 cores. Of that, `characterise.tcl` reported 5.4 s of simulation, and each corner simulated in 0.7 to 1.1 s. The tables of that run were equal byte for byte to the committed tables.
