# Sizing guide

The sizing engine sizes `duiren_inductor`, and the RF-CF band-pass around it where the target asks for one. It reads the characterisation tables of the 5 V devices, solves the gyrator at tt and the target's tuning code, and predicts L, Q, the headroom of the current sources and a dynamic-range estimate at every sign-off corner. The sized cell then feeds the schematic emitter and the layout. A target that the engine cannot meet within its tolerances is refused with its physical cause, and nothing is written.

## Sizing your own target

Write your target as a Tcl file (the keys are listed below), for example `targets/mine.tcl`, and name it to make with `TARGET`. Every step then builds into `build/targets/mine/` and no committed file changes.

| Command | What it does | Writes under `build/targets/mine/` |
| --- | --- | --- |
| `make TARGET=targets/mine.tcl size` | Sizes the cell and predicts it at every corner | `sizing/design.tcl`, `prediction.tsv`, `bench.spice`, `report.md` |
| `make TARGET=targets/mine.tcl sim` | Emits and netlists the schematics and runs every bench at tt with plain ngspice | `xschem/`, `netlist/`, `benches/`, `sim/` |
| `make TARGET=targets/mine.tcl layout` | Draws the layout in Magic | `layout/`, `gds/`, `lef/` |
| `make TARGET=targets/mine.tcl lvs` | Runs `signoff run` on DRC, LVS and extraction of the inductor, and of the band-pass cell where the target has a filter | `duiren.toml`, and `build/signoff/duiren-mine/` |
| `make TARGET=targets/mine.tcl signoff-sim CORNER=ss_hot` | Runs one bench (`BENCH`, default `inductor_ac`) on the extracted netlist with `signoff sim` | `build/signoff/duiren-mine.sim.inductor_ac/` |
| `make TARGET=targets/mine.tcl wiring` | Extracts the layout and writes its wiring capacitance for the next sizing | `wiring.tcl` |

Each command runs the steps that it needs first. The sign-off configuration `duiren.toml` in the build folder is written from `signoff/target.toml.in` and includes the locked limits, so `signoff-sim` judges the prediction rows against the same 25 % as the committed cell. The committed target (`targets/bandpass_5mhz.tcl`) builds into `build/` as before, and its schematics are netlisted from the committed copies in `xschem/`, which sign-off holds equal to a new emission. `make signoff` runs on the committed target only.

You can run the engine alone with

    tclsh sizing/size.tcl ?--wiring WIRING? TARGET TABLES OUT

where TABLES is the folder of the characterisation tables (`tests/cases/char` for the committed ones) and OUT the folder that receives the outputs. A refused target, a missing or garbled table or a target out of reach ends the run with exit code 1 and one line on stderr beginning with `size:`, and writes nothing. A fault in the engine itself ends it with exit code 2 and a stack trace.

## The target

A target file is a Tcl script that sets the dict `target`. It is run in a safe interpreter, so it cannot run programs or read files.

| Key | Unit | Meaning |
| --- | --- | --- |
| `cell` | | Name of the sized cell (`duiren_inductor`) |
| `l_uh` | uH | L at `frequency_hz`, at tt and the tuning code |
| `q` | | Q at `frequency_hz`, at tt and the tuning code |
| `frequency_hz` | Hz | Frequency at which L and Q are taken, and at which the inductor_ac bench measures them |
| `code` | | Tuning code of the sizing, 0 to 7 |
| `c1` | | `moscap` or `mim` |
| `iref_ua` | uA | Reference current into the `iref` pin |
| `i1_units` | | Fingers of MB1, and of the replica source MBR, each a pfet finger of 16 um carrying the unit current of the code |
| `i2_units` | | Fingers of MB2, each an nfet finger of 4 um carrying the unit current of the code |
| `supply_budget_ua` | uA | Most supply current allowed at code 7, `iref` included |
| `vdd` | V | Supply voltage |
| `core_lengths` | um | Lengths tried for M1, M2 and MR |
| `mirror_lengths` | um | Lengths tried for every device of the bias except the code switches, the filter resistors and their MOS-caps |
| `vov1_min_v` | V | Least overdrive of M1 at tt and the tuning code |
| `wiring_ff` | fF | Wiring capacitance to ground at `x` and at `ind`, and optionally the coupling `xi` between them, as a dict |

A band-pass target adds all four filter keys below. An inductor target leaves out all four, and then no CF, RF or dynamic-range estimate is sized. A target that gives some of them is refused.

| Key | Unit | Meaning |
| --- | --- | --- |
| `f0_mhz` | MHz | Centre frequency of the band-pass at tt and the tuning code |
| `rf_kohm` | kOhm | RF of the band-pass |
| `c_load_ff` | fF | Load at `out` |
| `dr_budget_db` | dB | Dynamic-range estimate wanted at every corner and code |

Two keys are optional.

| Key | Default | Meaning |
| --- | --- | --- |
| `tolerance_pct` | `{l 5 q 10 f0 2}` | Largest miss in percent of L, Q and the centre frequency at tt against the target. A dict may give some of the three, and the others keep their defaults. |
| `headroom_min_v` | 0.1 | Least VDS above VDS,sat that MB1 and MB2 must keep at every corner and code |

Every number must be finite, and all but `dr_budget_db`, `wiring_ff` and `headroom_min_v` must be positive. The code, `i1_units` and `i2_units` must be whole numbers, with at least one finger in MB1 and in MB2. The lengths must be lengths of the tables (0.5, 1, 2, 4 or 8 um), because the engine does not interpolate in L, and any other length is refused before the sizing starts.

## The tuning code

The pins code0 to code2 set the code c = 4*code2 + 2*code1 + code0. The bias derives every current of the cell from `iref` through two PMOS diodes whose width the code sets. Each diode is a row of units of 4/L um, each unit behind its own pfet switch of 4/0.5 um at its source. A switch whose gate is at 1 opens and takes its unit out of the diode, so the diode narrows and every current mirrored from it rises. The fixed units have their switches' gates on vss, so that every unit of a diode carries the same current and sees the same drop.

| Stage | Fixed units | Switched units | Feeds |
| --- | --- | --- | --- |
| A (MAF, MAC2) | 3 | 4 by code2 | MAO (3 units), then MDB and MNB (1 to 3) into stage B |
| B (MPF, MPC0, MPC1) | 7 | 2 by code0, 4 by code1 | MB1, MBR and MQ on the filtered line pbias_f |

With nA and nB the units that are in at a code, one unit of stage B carries 9*`iref`/(nA*nB), and a 16 um finger of MB1, MBR or MQ four times that. MQ drives the nfet diode MD2, which MB2 mirrors finger for finger, so I1 = `i1_units` * 4 * 9*`iref`/(nA*nB) and I2 = `i2_units` times the same. From code 0 to code 7 the current rises by 4.33 in seven steps of 1.18 to 1.29, and from code 4 to code 7 by 1.86, so that the codes reach above 5 MHz at 125 C. The map was chosen by the trial of the tuning code in `doc/reports/`.

The supply carries `iref`, MN's `iref` into stage A, MAO's and MNB's currents, I1 twice (MB1 and MBR), MQ's unit and I2. The engine checks it at code 7 against `supply_budget_ua` before it sizes anything. For the committed target it is 87.4 uA.

The lines pbias_f and nbias_f, which carry the gates of the output legs, are filtered. RP runs from stage B's diode to pbias_f and RN from MD2 to nbias_f, each an xhigh_po bar of 350 um (2.58 MOhm, in ten segments), and each line has a MOS-cap of 17/20 um to its rail (CP an nfet to vss, CN a pfet to vdd). The filters hold the noise of the reference chain, which the mirror ratios would otherwise carry to the core, out of the band of the filter.

## What the engine chooses

Every finger of the core and the output legs has the width of its table (4 um for the nfet devices, 16 um for the pfet devices), so that no look-up leaves the model bin of the characterisation. The units of the two PMOS diodes and MAO are 4 um wide and are read from the pfet table at their own current density. C1 is two MOS-cap fingers of L 20 um, or a cap_mim_m3_1 of L 30 um whose summed width is split into the fewest equal fingers of 2 to 30 um, the limits of the kit's Magic generator. A MIM takes its capacitance per area and its fringe at each corner from the kit's parameter file for that corner's capacitor setting in the corner list, as the sign-off decks do.

For each pair of a core length and a mirror length the engine sizes the core at tt and the target's code, in this order.

| Choice | Rule |
| --- | --- |
| M1 fingers | The most fingers, up to 16, that keep Vov1 at `vov1_min_v` or more. M2 stands in with three times as many fingers during this search, or with 32 where that narrow an M2 leaves MB1 no headroom. |
| C1 finger width | Bisected until L at `frequency_hz` meets `l_uh`, on the rising branch of L against C1, and rounded to 0.05 um |
| M2 fingers | The count, up to 32, whose Q at the target L lies nearest `q`, with C1 sized again for each count |
| CF | Bisected between 0.1 and 50 pF until the peak of the band-pass sits at `f0_mhz`. The peak is found on a grid of 3.9 % steps and refined by a golden-section search to 1e-5 in frequency. |

The operating point comes from the tables alone. The bias comes first: every diode and mirror device of the chain at its own current density and VDS. Each switch, fully on, is taken as a square-law device in triode, R = 1/(beta*(vdd - Vth)), with beta from the saturated pfet row at L 0.5 um and the greatest VGS of the table, because the table stops at VGS 2.5 V. Its drop lowers each diode unit's VSG, so the legs that mirror it carry (1 + gm/ID*drop) more, about 2 % at tt. Then V(ind) is VGS1, and V(x) is V(ind) plus VGS2 with the body effect of M2, iterated until V(x) settles to 1 uV. Every device is read at its own VDS. The tables run from VDS 0.25 to 3.3 V, and a bias that would leave MB1 or MB2 below 0.25 V is refused as lost headroom, because no row describes it.

A pair is then held to the target.

| Check | Refused when |
| --- | --- |
| L and Q at tt | The miss exceeds `tolerance_pct` of `l` or `q` |
| Centre frequency at tt | The peak lies further from `f0_mhz` than `tolerance_pct` of `f0` |
| Headroom | MB1 or MB2 keeps less than `headroom_min_v` above VDS,sat at any corner and code |

In a band-pass target the engine estimates THD at 60 mV and the dynamic range at every code and all eleven corners. HD2 of M1 leads, about A*Vin/(4*Vov1) with A the peak gain of the band-pass at that corner and code, and the dynamic range is 20*log10(0.14*Vov1/vn_out). The output noise vn_out is integrated from 10 kHz to 1 GHz over M1, M2, MB1, MB2, MQ, MD2, the reference chain (MD, MN, stage A, MAO, MDB, MNB and stage B), RP, RN and RF, each reaching `out` through its own path and filter. The poles of the chain's inner nodes are left out, because the filters lie far below them, and so are MBR, which drives only `vcm`, the switches and the MOS-caps. Among the pairs that meet `dr_budget_db` everywhere, the one with the shortest total length wins. Where none meets it, every pair within 0.5 dB of the best worst-case estimate counts as equal, because the estimate is not finer than that, and the shortest of those wins. The run then prints a note that the budget is not met, and the report says so. The budget is a preference, so it refuses no target. In an inductor target the pair with the shortest total length wins.

## Refusals

Where no pair of lengths passes, the run ends with the refusal of the pair that came furthest through the steps above, with the figure, its target, the best value reached and the physical cause, in engineering units and to three or four digits. Every pair's own refusal is printed on stdout as the run goes. The causes are these.

| Refusal | Cause given |
| --- | --- |
| Vov1 | One M1 finger at the target's I1 already has less overdrive than `vov1_min_v`, so I1 is too small for the core length |
| L out of reach | L at `frequency_hz` peaks below the target, where Q falls to about 1. The conductance gm2 + gmb2 at `ind` holds L under 1/(2*w*(gm2 + gmb2)), so a larger L needs a smaller I2. Or C1 at its largest gives too little L, or at its least too much. |
| Q outside its tolerance | The fewest M2 fingers that reach L still load `ind` too much for the gm1 that I1 gives, or the widest M2 still leaves Q too high, or Q moves in steps with the M2 finger count and the target lies between two steps |
| Headroom | V(x) = VGS1 + VGS2 leaves MB1 too little of the supply, with the corner, the code and the voltages |
| Centre frequency | CF would have to exceed 50 pF (L too small), or the inductor with the load and the least CF already peaks below f0 (L too large) |
| Supply | The current at code 7 is over `supply_budget_ua` |

For example, a band-pass at 3 MHz with L = 600 uH and Q = 2.4 at core and mirror lengths of 2 and 4 um is refused with "Q at 1 MHz reaches 1.751 at best, 27.1 % from the target 2.4, outside the tolerance of 10 %: the fewest M2 fingers that reach the target L (1) still load ind with gm2 + gmb2 = 110 uS against gm1 = 60.1 uS, so a higher Q needs more gm1 (a larger I1, i1_units) or a lower L or Q". This case and the others of this section are kept in `tests/cases/sizing/` and run by the targets tests.

## Outputs

| File | Contents |
| --- | --- |
| `design.tcl` | Device list of the sized cell, the same at every code, read by the schematic emitter and the layout |
| `prediction.tsv` | Frequency, L and Q at the tuning code at every corner |
| `bench.spice` | The frequency as `.param` and `.csparam` lines, which make copies beside the bench decks as `sizing.spice` |
| `report.md` | Target, tolerance and prediction at tt, the transconductances, the devices at tt with their VDS and headroom, every corner at every code with f0, peak gain, noise and the THD and dynamic-range estimates, the worst estimates with their margins to the rows and the plan, and every pair of lengths tried or refused |

Each file says that it is generated by `sizing/size.tcl` and from which target. The inductor_ac bench includes `sizing.spice` and measures L and Q at that frequency, and its post step refuses to compare a bench frequency that differs from the prediction's.

## Wiring capacitance

The engine adds `wiring_ff` to the capacitance at `x` and at `ind`, and `xi` between them. The committed target holds the sums that Magic extracted from an earlier layout of its sizing. For your own target, size and lay it out once, then run `make TARGET=targets/mine.tcl wiring`. It extracts the cell with `signoff extract` and writes `build/targets/mine/wiring.tcl`, which holds every extracted capacitance from `x` and from `ind` to another net, with the `x`-`ind` coupling apart as `xi`. While that file exists, `make size` passes it to the engine with `--wiring`, in place of the target's `wiring_ff`, and the run prints the values that it took. Size and draw again after it, because C1 then shrinks by the added capacitance, and run `make wiring` once more to see how far the wiring moved with C1. No run here has measured how many passes a target needs.

For the committed layout the extraction gives x 142.9 fF, ind 77.76 fF and xi 22.41 fF (`signoff extract signoff/duiren.toml duiren_inductor` and `sizing/wiring.tcl` on the layout of commit a7fa71b, run on 25 December 2026), against the x 136, ind 75 and xi 22 of the committed target. The committed target keeps its own values, so that its views stay as committed. Note that `make wiring` without `TARGET` writes `build/wiring.tcl`, which the next `make size` of the committed target then takes, so that its views no longer match the committed copies until you delete the file.

## The committed target

The figures below come from the `make size` run of 25 December 2026 on the committed 5 MHz band-pass target and the committed tables, after the wiring capacitance of the target was taken from the layout of the coded bias. The engine chose a core L of 8 um and a mirror L of 8 um.

| Figure | Target | Predicted at tt, code 4 |
| --- | --- | --- |
| L at 1 MHz | 300 uH | 300.1 uH |
| Q at 1 MHz | 2.4 | 2.364 |
| Centre frequency | 5 MHz | 5.000 MHz |
| Supply current at code 7 | 100 uA at most | 87.4 uA |
| Vov1 | 0.3 V at least | 0.301 V |
| Least headroom | 0.1 V at least | 0.15 V (MB1, fs_hot, code 7) |

| Device | Size |
| --- | --- |
| M1 | 4 fingers of 4/8 um |
| M2 | 12 fingers of 4/8 um |
| C1 | 2 fingers of 18.1/20 um MOS-cap, 2.093 pF |
| RF | one res_xhigh_po_0p35 bar of 2.74 um, 20.0 kOhm at tt |
| CF | cap_mim_m3_1, 2 fingers of 15.92 by 30 um, 1.938 pF at tt |
| MB1, MBR | 5 fingers of 16/8 um each |
| MB2 | 11 fingers of 4/8 um |

At tt and code 4, gm1 is 57.05 uS and gm2 154.8 uS (gm1/gm2 = 0.369), and the band-pass has a filter Q of 0.411 and a peak gain of 0.222 (section Selectivity). Across the corners at code 4, L at 1 MHz runs from 201.6 uH (ff_cold) to 461.2 uH (ss_hot) and Q from 1.87 (fs_hot) to 2.86 (sf_cold).

| Core L (um) | Mirror L (um) | Outcome |
| --- | --- | --- |
| 2 | 4 or 8 | Refused, one M1 finger at I1 = 9.23 uA already has Vov1 of 0.29 V, under 0.3 V |
| 4 | 4 | Refused, V(x) of 3.08 V at tt and code 6 leaves MB1 0.22 V |
| 4 | 8 | Refused, V(x) of 3.06 V at tt and code 7 leaves MB1 0.24 V |
| 8 | 4 | Refused, V(x) of 3.12 V at tt and code 6 leaves MB1 0.18 V |
| 8 | 8 | 4 and 12 fingers, worst DR estimate 49.5 dB (ff_cold, code 0), least headroom 0.15 V (fs_hot, code 7) |

At a core L of 4 um, Vov1 of 0.3 V at code 4 takes a single M1 finger, and at the upper codes VGS1 + VGS2 then leaves MB1 too little of the supply, so only the 8/8 um pair passes. The engine sizes CF ideal for the centre frequency, then draws RF as one xhigh_po bar and CF as MIM fingers rounded to 0.01 um, and every corner takes the kit's sheet resistance and MIM figures of its own resistor and capacitor corner (so CF is about 12 % low at ff_cold and 12 % high at ss_hot). With the drawn RF and CF, the worst estimates of the report are THD of 2.93 % (ff_cold, code 0), 2.07 points under the 5 % row, and a dynamic range of 49.5 dB (ff_cold, code 0), 0.5 dB under the 50 dB row. The trial over the coded bias (`doc/reports/trial_tuning_code.md`, run of 25 December 2026) measured this sizing on the schematic with ideal RF and CF at their nominal values at 2.61 % and 50.42 dB at ff_cold and code 0, where the estimate with the same ideal filter read 2.61 % and 49.5 dB, so there the THD estimate matches and the dynamic-range estimate reads 0.9 dB low. Over the fifteen cases of the trial the estimate reads THD 0 to 0.6 points high and the dynamic range 0.9 to 2.6 dB low (see Known limits).

## Selectivity

The filter selects only as far as the inductor's loss allows. With RF from `in` to `out`, CF and the inductor at `out`, the filter Q is w0*CF/(G + g), with G = 1/RF and g the conductance of the inductor at f0 (gm2 + gmb2 and the series loss seen there). Because w0^2 = 1/(L*CF), this is 1/(w0*L*(G + g)). At L = 300 uH and 5 MHz, w0*L is 9.4 kOhm, so a filter Q of 1 needs G + g under 106 uS. RF of 20 kOhm alone takes 50 uS of that, and gm2 + gmb2 of the committed target (196 uS) takes all of it and more, which gives a filter Q of 0.41 at tt and code 4 by the sizing report. A smaller gm2 for the same L needs a smaller C1 for the same gm1, so the Q at 1 MHz rises, while the series loss 1/(gm1*gm2*rds) rises too. The gyrator's intrinsic gain bounds the product of the two, so the Q at 1 MHz peaks near 3.

`sizing/selectivity.tcl` sizes variants of the committed target as `make size` does (every length pair, the same choice), at codes 0, 4 and 7, and tabulates the filter Q and peak gain at tt and code 4 with the worst THD and dynamic-range estimates:

    tclsh sizing/selectivity.tcl targets/bandpass_5mhz.tcl tests/cases/char targets/selectivity_variants.txt build/selectivity.tsv

The variants in `targets/selectivity_variants.txt` span I1 of 5, 7, 9 and 11 output fingers, I2 of 2, 3, 4, 6 and 11, RF of 20, 30 and 50 kOhm and a Q at 1 MHz of 2.0, 2.4, 2.8 and 3.2, 240 in all. The run of 25 December 2026, in four parts of 60 variants, gave these figures for a few of them. By the estimate, a row holds when the worst THD estimate is 5 % or less and the worst dynamic-range estimate 50 dB or more, at every corner and at codes 0, 4 and 7.

| Variant (I1, I2 fingers, RF, Q at 1 MHz) | Filter Q | Peak gain | Worst THD estimate | Worst DR estimate | Supply at code 7 |
| --- | --- | --- | --- | --- | --- |
| 5, 11, 20 kOhm, 2.4 (committed) | 0.41 | 0.222 | 2.93 % | 49.5 dB | 87.4 uA |
| 9, 4, 30 kOhm, 3.2 (built and withdrawn) | 0.67 | 0.223 | 2.90 % | 51.2 dB | 90.9 uA |
| 9, 4, 50 kOhm, 3.2 | 0.74 | 0.147 | 2.00 % | 50.8 dB | 90.9 uA |
| 11, 2, 50 kOhm, 3.2 | 0.79 | 0.157 | 2.64 % | 51.1 dB | 97.7 uA |
| 7, 2, 30 kOhm, 3.2 | 1.20 | 0.381 | 4.19 % | 48.7 dB | 70.3 uA |
| 5, 2, 50 kOhm, 3.2 | 1.55 | 0.295 | 3.82 % | 47.5 dB | 56.6 uA |

No variant with a filter Q of 1 or more holds the dynamic-range row even by the estimate (the best of them reaches 48.7 dB). The highest filter Q that holds both rows by the estimate is 0.79. Every variant above 0.45 needs I2 under eleven fingers, because gm2 must fall.

The candidate in the second row was built: sized, laid out clean in DRC, LVS and extraction, and run through the trial over the coded bias on its schematic (`doc/reports/trial_tuning_code.md`, section A candidate of the selectivity study). THD at 60 mV measured 5.3 to 7.6 % at code 0, where the estimate gave 2.90 %, and the dynamic range at code 4 fell to 46.4 to 48.7 dB. With I2 at 7.5 uA (3.2 uA at code 0) the distortion comes from the I2 side, which the engine's THD estimate (HD2 of M1) leaves out, so the estimates of the study cannot be trusted for any variant with a smaller I2. The candidate was withdrawn, and the committed target stays at a filter Q of 0.41 and a peak gain of 0.222 by the estimate. A filter Q of 1 is therefore out of reach with the binding rows held: the study's estimates miss the dynamic-range row above a Q of 0.79, and the one candidate above 0.41 that was simulated misses the THD row. A Q at 1 MHz held by a cascoded M1 (a higher intrinsic gain) or a lower RF loss at a larger area would be the next levers; neither was tried.

Note that the study's figures take RF and CF at the kit's corner values, while the report of the committed target before this change took them ideal (2.61 % of THD there).

## Prediction against the extracted cell

The table compares `prediction.tsv` with the inductor_ac bench on the netlist that Magic extracted from the layout of the coded bias, with its wiring capacitance, run as `signoff sim signoff/duiren.toml inductor_ac --corner C` for each corner on 25 December 2026, at code 4. The specification binds the errors at tt, ss_hot and ff_cold to 25 %, and the design target is 10 %.

| Corner | L predicted (uH) | L simulated (uH) | L error | Q predicted | Q simulated | Q error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 300.07 | 319.54 | 6.1 % | 2.364 | 2.294 | 3.0 % |
| tt_cold | 203.25 | 224.66 | 9.5 % | 2.851 | 2.697 | 5.7 % |
| tt_hot | 455.15 | 471.22 | 3.4 % | 1.876 | 1.868 | 0.4 % |
| ss_cold | 206.36 | 227.61 | 9.3 % | 2.836 | 2.689 | 5.5 % |
| ss_hot | 461.16 | 477.06 | 3.3 % | 1.870 | 1.860 | 0.5 % |
| ff_cold | 201.65 | 221.72 | 9.1 % | 2.855 | 2.703 | 5.6 % |
| ff_hot | 449.71 | 465.37 | 3.4 % | 1.885 | 1.875 | 0.5 % |
| sf_cold | 203.27 | 226.18 | 10.1 % | 2.855 | 2.692 | 6.1 % |
| sf_hot | 452.73 | 471.46 | 4.0 % | 1.879 | 1.864 | 0.8 % |
| fs_cold | 203.28 | 223.11 | 8.9 % | 2.840 | 2.697 | 5.3 % |
| fs_hot | 457.46 | 470.72 | 2.8 % | 1.872 | 1.870 | 0.1 % |

The engine predicts L low at every corner, by 2.8 to 4.0 % at 125 C and by 8.9 to 10.1 % at -40 C, and Q a little high. At tt the error comes from the bias: the units of the two PMOS diodes are 4 um wide, and the engine reads them from the pfet table of 16 um fingers at their own current density, but in the kit's model a 4 um pfet carries about 11 % more current per um than a 16 um finger at the same VSG (one ngspice operating point at tt, VSG 1.2 V, outside the repository). The output legs therefore carry less than the engine predicts (I1 of 8.75 uA at tt and code 4 in an operating point of the schematic, against 9.39 uA), so gm1 and gm2 are lower and L is higher by about as much. The larger error at -40 C, and at code 0, has the same cause. A 4 um pfet lies in another width bin of the kit's model than a 16 um finger, with a |VTH| 17 to 18 mV lower, and the current that this offset moves grows with the mirrors' gm/ID, which is highest at low current and cold. I1 is then 19.4 % high at ff_cold and code 0 (the report Prediction of L at low current and cold, which also says why the engine was not changed). The first build, with one PMOS diode of a 16 um finger, had errors of 1.4 to 3.3 % in L and 3.4 to 5.0 % in Q.

The feedback of the mirror gate lines is modelled too. MB1's Cgd couples `x` into pbias_f, and MB2's Cgd couples `ind` into nbias_f, and x reaches ind through MQ and MD2. Behind their filters these lines now move far less than the unfiltered lines of the first build, whose term had moved the Q prediction by 9 to 12 %.

## A MIM target

The case `tests/cases/sizing/bandpass_7mhz_mim.tcl` sizes a 7 MHz band-pass with L = 300 uH and Q = 2.4 at 1 MHz and a MIM C1, with three output fingers for I1 and seven for I2. Its wiring allowance at `x` (162 fF) is mostly the metal4 of the MIM's top plate over its bottom plate, which the extraction counts on top of the MIM itself. In the run of the user route test of 25 December 2026 (`tclsh tests/all.tcl -file user_route.test`) the engine chose a core L of 4 um and a mirror L of 8 um, one M1 finger, ten M2 fingers, C1 as one MIM finger of 19.9 by 30 um (1.209 pF at tt) and CF of 1.063 pF. The cell with the coded bias measures 143.79 by 110.895 um (15946 um²). Its worst dynamic-range estimate is 47.6 dB (ff_cold, code 0), under the 50 dB row; the engine prints it and does not refuse the target for it (see Known limits). The test takes both cells of the case through DRC, LVS and extraction and runs inductor_ac on the extracted inductor, with these figures.

| Corner | L predicted (uH) | L simulated (uH) | L error | Q predicted | Q simulated | Q error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 300.16 | 311.59 | 3.7 % | 2.3638 | 2.2930 | 3.1 % |
| ss_hot | 477.97 | 480.99 | 0.6 % | 1.7253 | 1.7193 | 0.3 % |
| ff_cold | 188.99 | 203.05 | 6.9 % | 3.0624 | 2.8946 | 5.8 % |

Note that the MIM's capacitance follows the corner's capacitor setting, so L spreads wider over the corners than with the MOS-cap (189 to 478 uH predicted at the three corners of the table, against 202 to 461 uH for the committed target).

The band-pass cell of this case is drawn around the narrower inductor. Its leftmost bottom pin leaves no room for one CF finger (1.063 pF, one finger of 17.49 by 30 um), so the band reaches 0.52 um past the inductor's left side (see the section Layout of the Duiren README). In the run of `make TARGET=tests/cases/sizing/bandpass_7mhz_mim.tcl lvs` on 25 December 2026, on the layout of commit 83561b7, both cells passed DRC, LVS and extraction, and the band-pass cell measures 143.98 by 131.765 um (19020 um²). The table gives the band-pass figures at tt from two runs of the same day, `make TARGET=tests/cases/sizing/bandpass_7mhz_mim.tcl sim` on the emitted schematic and `make TARGET=tests/cases/sizing/bandpass_7mhz_mim.tcl signoff-sim BENCH=bandpass_ac CORNER=tt` on the cell extracted from that layout.

| Figure at tt | Schematic | Extracted cell |
| --- | --- | --- |
| f0 at code 4 (MHz) | 7.24 | 6.75 |
| Peak gain at code 4 (dB) | -12.6 | -12.7 |
| Filter Q at code 4 | 0.300 | 0.299 |
| Bandwidth at code 4 (MHz) | 24.1 | 22.6 |
| f0 at code 0 (MHz) | 4.19 | 3.91 |
| f0 at code 7 (MHz) | 10.32 | 9.62 |
| Supply current at code 4, `iref` included (uA) | 37.1 | not run |
| Supply current at code 7 (uA) | 60.3 | not run |

The extracted cell peaks 3.6 % under the 7 MHz of the target, and the schematic 3.4 % over it. `signoff sim` judges the case against the committed target's rows, so the centre_frequency row (4 to 6 MHz at tt) is missed and make fails. In the same run, 7 of the 30 mismatch samples left an instance at code 0 unmeasured (the bench reports a peak or an edge outside the sweep), so the two mismatch rows were not measured. Sample 8, run again by hand with ngspice from its own deck, printed every figure and an f0 of 6.61 MHz, against 6.72 MHz in its log, so that failure could not be reproduced and is not explained. The supply bench was not run on the extracted cell.

## Known limits

The tables run from VDS 0.25 to 3.3 V in seven steps. Between 0.25 and 0.5 V the output conductance of a pfet changes 6 to 12 times, so the gm/gds of MB1 near its worst bias is interpolated coarsely (216 from the tables against 243 from a single ngspice operating point at fs_cold and code 7, a run outside the repository). A VSB above 1.5 V, or a current density outside a sweep or below the floor of 1e-6 uA/um, refuses the pair. The noise of every device is read at VDS 1.65 V and VSB 0 V, although M2 sits at a VSB near 1.1 V. Above 1 MHz the noise density of 1 MHz holds. The MOS-cap is read from the table size with the nearest length, whatever its width.

The dynamic range is an estimate, not the dynamic-range bench. It assumes that HD2 of M1 sets the 5 % level. Its noise part is compared with an ngspice noise analysis of the band-pass trial around the hand-sized inductor with the coded bias at tt, code 4, in every run of the sizing tests (tests sizing-5.2 and sizing-5.3). ngspice gives the body of the kit's res_xhigh_po_0p35 no noise, because the model writes it as a voltage-dependent resistor, so that run replaces each gate-line filter bar by a plain resistor of the engine's value, which test sizing-5.4 holds within 1 % of an ngspice operating point of the kit's model. In the run of 25 December 2026 the totals were 89.3 uV from the engine and 86.0 uV from ngspice. Every device's share agreed within 5 %, except those of M2 (40.7 against 35.6 uV, 14 % high), M1 (5 % high) and MD2 (0.8 against 1.0 uV). The same holds for every bench that reads noise from ngspice: with the kit's bars in place, RP's share (40 uV of 86 uV at tt, code 4) is missing, and the dynamic range reads about 0.9 dB high at ff_cold and code 0. The trial over the coded bias replaces the bars in the same way.

The dynamic-range estimate is a figure of the report, not a refusal: a target whose worst estimate lies under the 50 dB row is still sized (the MIM case above, 47.6 dB at ff_cold and code 0). The engine reads both PMOS diodes of the coded bias, whose units are 4 um wide, from the pfet table of 16 um fingers at their own current density; the kit's model gives a 4 um pfet about 11 % more current per um, which sets most of the L error of the prediction at tt (section Prediction against the extracted cell). A table of the 4 um unit was begun and not finished.

No junction capacitance is counted. Node `x` holds C1, the gate capacitance of M2, Cgd of M1 and of MB1 and the wiring allowance, and node `ind` the gate capacitance of M1, Cgd of MB2 and its own wiring allowance. Cgs of M2, Cgd of M1 and the `xi` wiring couple `x` to `ind`. The partial capacitances are treated as reciprocal, although the model's are not. In a calculation outside the repository, from the capacitance matrices that ngspice printed at the tt operating point of an earlier sizing, the full matrices changed Q by 1.4 % against reciprocal ones. At the committed sizing they change Q by 5.0 to 5.6 % and L by 1.0 to 3.0 % at tt and ff_cold, codes 0 and 4 (the report Prediction of L at low current and cold).

Q moves in steps with the count of M2 fingers, 10 to 13 % apart near five fingers and more at fewer, so a Q tolerance much under 6 % can refuse a target that a finer M2 would meet. Where two pairs with the same total length qualify, the one listed first in the target wins.
