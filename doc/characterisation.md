# Device characterisation

The gyrator of `duiren_inductor` is built from the two thick-oxide devices of SKY130, nfet_g5v0d10v5 for the transconductors, the NMOS mirrors and the MOS-cap C1, and pfet_g5v0d10v5 for the PMOS mirrors. The characterisation tables give their small-signal figures over a grid of bias points at all eleven sign-off corners, so that you can size a gm-C section from gm/ID, the intrinsic gain, the gate capacitance and the input-referred noise without a new simulation. `char/characterise.tcl` writes them with ngspice 45, one ngspice process per corner, and the tables are committed in `tests/cases/char/`, where sign-off holds them equal to a rebuild.

## Rebuilding the tables and plots

| Command | Writes |
| --- | --- |
| `make characterise` | The tables of every corner in `build/char/`, with the decks and ngspice logs in `build/char/run/` |
| `make refresh-char` | Copies the rebuilt tables over the committed ones in `tests/cases/char/` |
| `make char-plots` | The plots of the committed tt tables in `doc/char/` |

`JOBS` sets how many corners run at once (2 by default). After a change of the sweep, run `make refresh-char` and then `make char-plots`, because the tests hold the committed plots equal to the committed tables. Each run folder holds its own `.spiceinit` with the kit's compatibility mode (`set ngbehavior=hsa`, under which sign-off runs every bench and which bins a device by its finger width), so the ngspice settings in your home folder do not apply to the tables. Turning the mode on moved some table figures in their fourth digit.

## Sweep grid

Every device table covers the full grid below. The devices have one finger each, and their widths are those of the hand-sized mirror units.

| Quantity | Values | Points |
| --- | --- | --- |
| Device width W | 4 um (nfet), 16 um (pfet), nf 1 | 1 |
| Length L | 0.5, 1, 2, 4, 8 um | 5 |
| VGS | 0.30 to 2.50 V in steps of 0.05 V | 45 |
| VDS | 0.25, 0.5, 0.75, 1.0, 1.65, 2.5 and 3.3 V | 7 |
| VSB | 0 to 1.5 V in steps of 0.25 V | 7 |
| Noise, VGS | 0.4 to 2.4 V in steps of 0.1 V, at VDS 1.65 V and VSB 0 V | 21 |
| Noise, frequency | 10 kHz, 100 kHz and 1 MHz | 3 |
| MOS-cap, W/L | 5/5, 10/10 and 22.5/20 um | 3 |
| MOS-cap, VG | -1.00 to 3.30 V in steps of 0.05 V | 87 |

The VDS values reach down to the bias of the current sources MB1 and MB2 and up to the supply, so that M1, whose VDS is V(x) and reaches about 2.9 V, lies inside the grid.

The rows are not limited to saturation. At VDS 0.25 V and a high VGS the long devices are deep in the linear region, where gm/gds falls below 1 (0.165 for the nfet at L 8 um and VGS 2.5 V, where `vdsat_v` is 1.29 V). Read the saturated figures of a device only from the rows where `vds_v` exceeds `vdsat_v`, and note that gm/gds falls well before VDS reaches `vdsat_v`. The pfet at L 8 um and VGS 1.25 V, the bias of the PMOS mirror units at tt (`pfet_tt.tsv`, VSB 0), has a `vdsat_v` of 0.211 V. Its row at VDS 0.25 V lies only 39 mV above that and gives gm/gds 22.6, against 275 at 0.5 V and 370 at 1.0 V. A headroom VDS - VDS,sat of a few tens of millivolts therefore leaves a current source with a small part of its output resistance. Near 0.3 V of headroom (the row at 0.5 V) it keeps about three quarters of its gm/gds at 1.0 V.

## Table files

For each corner C there are five tables. Each begins with two header lines starting with `#`, which say that the file is generated and give the model, the library section and the temperature, and in the device tables also W and the current floor. Line 3 names the columns, separated by tabs.

| File | Contents | Rows |
| --- | --- | --- |
| `nfet_C.tsv` | nfet_g5v0d10v5 over the full grid, sorted by L, VDS, VSB and VGS | 11025 |
| `pfet_C.tsv` | pfet_g5v0d10v5 over the full grid, in the same order | 11025 |
| `nfet_C_noise.tsv` | Input-referred noise of the nfet, sorted by L and VGS | 105 |
| `pfet_C_noise.tsv` | Input-referred noise of the pfet, in the same order | 105 |
| `moscap_C.tsv` | C-V curve of the nfet_g5v0d10v5 MOS-cap, sorted by size and VG | 261 |

A corner therefore has 22521 rows, and the eleven corners 247731 rows.

| Column | Unit | Meaning |
| --- | --- | --- |
| `l_um` | um | Drawn length L |
| `vgs_v`, `vds_v`, `vsb_v` | V | Gate, drain and body bias against the source, as magnitudes |
| `id_w_ua_um` | uA/um | Drain current density abs(ID)/W |
| `gm_id_per_v` | 1/V | gm/ID |
| `gm_gds` | | Intrinsic gain gm/gds |
| `gmb_gm` | | Body transconductance over gm, gmb/gm |
| `cgg_w_ff_um` | fF/um | Gate capacitance Cgg/W, with the overlap capacitances to source, drain and body |
| `vth_v` | V | Threshold voltage VTH of the model, as a magnitude |
| `vdsat_v` | V | Saturation voltage VDS,sat of the model, as a magnitude |
| `cgs_w_ff_um` | fF/um | Gate-source capacitance Cgs/W, with the overlap |
| `cgd_w_ff_um` | fF/um | Gate-drain capacitance Cgd/W, with the overlap |
| `vn_10k_nv`, `vn_100k_nv`, `vn_1m_nv` | nV/sqrt(Hz) | Input-referred noise density at 10 kHz, 100 kHz and 1 MHz, the drain noise current divided by gm |
| `w_um`, `l_um` | um | Size of the MOS-cap |
| `vg_v` | V | Gate voltage of the MOS-cap, with source, drain and body at 0 V |
| `c_area_ff_um2` | fF/um² | Cgg/(W*L) of the MOS-cap, with the overlap capacitances |

The noise tables repeat `id_w_ua_um` and `gm_id_per_v` from the row of the device table at the same L and VGS with VDS 1.65 V and VSB 0 V.

The characterisation tests compare one row of each table at tt with a separate ngspice run, which takes the gate capacitance from the AC gate current. In the `make test` run of 25 December 2026, Cgg/W agreed within 0.1 % for the nfet and 0.2 % for the pfet (tests char-6.1 and char-6.2), and Cgs/W and Cgd/W, taken from the gate current when the source or the drain is driven, agreed within 1 % in the same tests, and the MOS-cap gave 2.892 fF/um² in the table and in the AC run at 22.5/20 um and VG 2.55 V (test char-8.1).

The low-VDS rows are checked in the same way. Test char-9.2 compares the rows of the pfet at L 8 um and VGS 1.4 V at VDS 0.25, 0.5, 0.75 and 1.0 V with four operating points of the same reference run. `vdsat_v` is 0.3325 V there, so the first of these rows lies in the linear region. In the `make test` run of 25 December 2026 after the grid was extended, ID/W, gm/ID, gm/gds and VDS,sat agreed within 1 %, and gm/gds was equal to four digits in table and simulation (2.537, 119.3, 284.1 and 327.6). Test char-9.1 checks at every corner that gm/gds of the pfet at L 8 um and VGS 1.55 V rises with VDS and, below `vdsat_v`, stays under a tenth of its least value at or above `vdsat_v`.

### Current floor

Rows with an ID/W below 1e-6 uA/um stay in the tables, but they lie outside the fitted range of the model, and there gm/ID can exceed q/kT at a large VSB. The sizing engine must not use these rows. Above the floor, `make characterise` fails if any row gives a gm/ID above q/kT.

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
| M1, 10 uA in 7 um (1.43 uA/um), VDS 2.56 V | `nfet_tt.tsv`, L 4, VDS 2.5, VSB 0, VGS 1.10 and 1.15 | ID/W 1.199 and 1.593 uA/um, gm/ID 6.108 and 5.298 /V, gm/gds 1220 and 1081, VTH 0.8024 V, VDS,sat 0.2538 and 0.2896 V |
| M1, interpolated in log ID/W to 1.43 uA/um | the same two rows | VGS 1.131 V, gm/ID 5.61 /V, gm/gds 1130 |
| M2, 20 uA in 21 um (0.95 uA/um), VSB 1.13 V, VDS 2.17 V | `nfet_tt.tsv`, L 4, VDS 2.5, VSB 1.0 at VGS 1.40, and VSB 1.25 at VGS 1.45 | ID/W 1.012 and 0.9085 uA/um, gm/ID 6.994 and 7.439 /V, gmb/gm 0.2695 and 0.2513 |
| NMOS mirror unit, 2 uA in 4 um (0.5 uA/um) | `nfet_tt.tsv`, L 8, VDS 1.0, VSB 0, VGS 1.05 and 1.10 | ID/W 0.4223 and 0.586 uA/um, gm/ID 7.096 and 6.058 /V |
| PMOS mirror unit, 2 uA in 16 um (0.125 uA/um) | `pfet_tt.tsv`, L 8, VDS 1.0, VSB 0, VGS 1.25 | ID/W 0.122 uA/um, gm/ID 8.251 /V, gm/gds 370, VTH 1.015 V, VDS,sat 0.211 V |
| C1, two 22.5/20 um fingers at VG 2.56 V | `moscap_tt.tsv`, 22.5/20, VG 2.55 | 2.892 fF/um², so 2.603 pF for 900 um² |

These agree with the hand sizing. The interpolated VGS and gm/ID of M1 lie within 1 % of the hand calculation's 1.132 V and 5.57 /V, and the M1 rows give the same VTH of 0.802 V as the operating-point report, with a VDS,sat that brackets its 0.273 V. The gm2/ID2 of 7.22 /V and gmb2/gm2 of 0.259 of M2 fall between the two rows at VSB 1.0 and 1.25 V. The NMOS mirror rows bracket the VGS of 1.075 V of MD in the operating-point report at tt, and the PMOS row at VGS 1.25 V carries 0.122 uA/um where MP carries 0.125 uA/um at 1.253 V. The row's VTH of 1.015 V and VDS,sat of 0.211 V match MP's 1.015 V and 0.213 V. The C1 figure lies 1.1 % above the 2.574 pF of the hand calculation, which was read from the model's Cgg without the overlap.

### Flicker corner

The flicker corner fc below is fitted to the three noise columns as a density S(f) = S_white * (1 + (fc/f)^a). It is the frequency at which the flicker part equals the white part. The three columns determine the three parameters. The fitted exponent a is 0.89 in every row below, close to the flicker exponent EF of the models (0.89 for the nfet, 0.88 for the pfet). A fit with the exponent held at 1, through the 10 kHz and 1 MHz columns only, misses the 100 kHz column by up to 6 %.

| Device and bias | Table and row | vn at 10 kHz, 100 kHz, 1 MHz (nV/sqrt(Hz)) | fc | White level (nV/sqrt(Hz)) |
| --- | --- | --- | --- | --- |
| nfet near M1, 1.19 uA/um | `nfet_tt_noise.tsv`, L 4, VGS 1.1 | 102.4, 45.69, 31.73 | 153 kHz | 29.1 |
| nfet near M1, 2.03 uA/um | `nfet_tt_noise.tsv`, L 4, VGS 1.2 | 109.2, 45.73, 28.72 | 252 kHz | 25.3 |
| nfet near the mirror unit, 0.59 uA/um | `nfet_tt_noise.tsv`, L 8, VGS 1.1 | 76.12, 47.52, 42.45 | 26 kHz | 41.6 |
| pfet near the mirror unit, 0.079 uA/um | `pfet_tt_noise.tsv`, L 8, VGS 1.2 | 29.76, 28.24, 28.04 | 1.0 kHz | 28.0 |

The densities are those of a single 4 um nfet or 16 um pfet. For M1 (7 um in all) divide them by sqrt(7/4), which gives a white level of 19 to 22 nV/sqrt(Hz) near 1.43 uA/um. At 1 MHz, where the hand sizing quotes the inductor, the flicker part of M1 adds 19 to 29 % to the noise power. The pfet's corner lies below the lowest column, so it is an extrapolation, and the rounding of the table to four digits moves it by up to 6 %.

### MOS-cap against a saturated device

Over VG 0.8 to 2.5 V, from the threshold upward, the saturated nfet at L 8 um (`nfet_tt.tsv`, VDS 1.65, VSB 0) has a Cgg/(W*L) 21 to 22 % below that of the MOS-cap at the same gate voltage (`moscap_tt.tsv`, all three sizes). Put the other way, the MOS-cap reads 26 to 29 % above. The ratio is least at 5/5 um and VG 1.3 V (0.7755) and greatest at 22.5/20 um and VG 2.5 V (0.7943). At VG 1.2 V, for example, the nfet gives Cgg/W 17.79 fF/um, or 2.224 fF/um², and the MOS-cap gives 2.828 fF/um² for 22.5/20 um and 2.867 fF/um² for 5/5 um, ratios of 0.7863 and 0.7756. The design review findings (first review, R4) give the MOS-cap as 20 to 28 % above a saturated device. The tables place it at the upper end of that range and a little beyond. Below VG 0.8 V the gap closes, to 10 to 13 % at VG 0.3 V. At VGS 2.4 and 2.5 V the nfet at VDS 1.65 V is still saturated (`vdsat_v` 1.22 and 1.29 V), but its Cgg lies 0.7 and 1.0 % above that at VDS 2.5 V.

## Known limits

- The lowest VDS is 0.25 V, so the tables hold MB1 at its own bias, but the grid is coarse there. MB1 carries 0.125 uA/um at L 8 um. In the `make size` run of 25 December 2026 it sat at VDS 0.77 V at tt and code 4, and at 0.42 V at fs_cold and code 7, its lowest. At tt the rows at VGS 1.25 V (`pfet_tt.tsv`, L 8, VSB 0) give gm/gds 275, 351 and 370 at VDS 0.5, 0.75 and 1.0 V, so the 1.0 V rows, from which MB1 was read before the grid reached below 1.0 V, put its gm/gds 5 % high. At fs_cold the rows at VGS 1.25 and 1.3 V (`pfet_fs_cold.tsv`, L 8, VSB 0) give gm/gds 52.1 and 21.1 at VDS 0.25 V, 296 and 260 at 0.5 V, and 359 and 350 at 1.0 V, with `vdsat_v` 0.173 and 0.212 V. Between the 0.25 and 0.5 V rows gm/gds changes six- to twelvefold, so a figure interpolated linearly in VDS between them is rough. In an ngspice run at fs_cold outside the repository on 25 December 2026, a 16/8 um pfet at VGS 1.26 V gave gm/gds 243 at VDS 0.42 V and 358 at 1.0 V, where the sizing engine interpolated 216 from the tables. A device below VDS 0.25 V lies outside the tables.
- Below the current floor the currents fall to 2.1e-22 uA/um (`pfet_sf_cold.tsv`, L 2, VGS 0.3, VDS 0.25, VSB 1.5). gm/ID lies above q/kT (38.7 /V at 27 C) in 1337 rows of the nfet tables and in none of the pfet tables. These rows all lie below 4e-8 uA/um at VSB 1.25 and 1.5 V, and 126 of them are in `nfet_tt.tsv`.
- Below about 2e-6 uA/um the density at 1 MHz can exceed that at 10 kHz, because a term that rises with frequency swamps the channel noise there. This holds in 110 rows of the noise tables, 9 of them in `pfet_tt_noise.tsv`, and reaches 100 times in `pfet_sf_cold_noise.tsv` (L 2, VGS 0.4).
- gm is the internal gm of the model, which lies about 0.5 % above the gm that a circuit sees through the source resistance, so the input-referred noise reads about 0.5 % low (test char-7.1 of the `make test` run of 25 December 2026).

## Time of the sweep

The full sweep of the eleven corners took 21.7 s, run as `rm -rf build/char` followed by `time make characterise JOBS=2` on 25 December 2026, on a machine with 8 cores that other jobs shared (load average 2.7). Of that, `characterise.tcl` reported 9.1 s of simulation, and each corner simulated in 1.1 to 1.9 s in one ngspice process with one thread. Building and writing the tables takes most of the rest. The 55 tables of that run were equal byte for byte to the committed tables (`cmp`). Before the grid was extended from three VDS values to seven, the same command took 8.1 s.
