# Trial of THD and dynamic range over the coded bias

The first build scaled every bias current as (code + 1)/5, and at review THD at 60 mV failed the 5 % row at code 0 (5.19 % at ss_cold, 5.25 % at ff_cold) and the dynamic range fell to 44 to 46 dB there (design review, section Review of the first build, B4 and B5). This trial measures the coded bias of the committed `duiren_inductor`, and two other maps tried on the way to it, on the schematic, before the THD and dynamic-range benches measure the extracted band-pass cell. It is an estimate for those benches, not a sign-off figure.

## Set-up

The band-pass is built around the cell in `xschem/tb/trial/bandpass_code.spice`, and the runner is `xschem/tb/trial/run_tuning_code.tcl`.

| Element | Value |
| --- | --- |
| RF, `in` to `out` | ideal; 20 kOhm, and 30.03 kOhm for the candidate of the selectivity study |
| CF, `out` to `vss` | ideal; 1.939 pF for the committed cell (the engine's CF), 2.6 pF for the two hand-written attempts (the CF of the first build), 2.767 pF for the candidate |
| Load on `out` (`ind`) | 100 fF, ideal |
| `in` | DC at V(vcm), set from an operating point before each analysis, plus the stimulus |
| `iref` | 2 uA from `vdd` at every code |
| `code0` to `code2` | 0 V or 3.3 V from ideal sources |

- The code pins set the code, so the map under trial is the cell's own.
- ngspice gives the body of the kit's res_xhigh_po_0p35 no noise, because the model writes it as a voltage-dependent resistor. The runner therefore replaces each filter bar of the cell (RP and RN) by a plain resistor of the bar's resistance at the corner, from an ngspice operating point of the kit's model with 10 mV across the bar, so that ngspice gives it 4kTR. The bars carry no DC current. The runner prints the count and value of the bars it replaced (two in every run, 2.581 MOhm for the 350 um bars at every corner and 0.645 MOhm for the 87.5 um bars).
- f0 and the peak gain come from an AC sweep of 400 points a decade from 100 kHz to 100 MHz, with a parabola in log frequency through the three highest points.
- The output noise is ngspice's integral from 10 kHz to 1 GHz at 50 points a decade, and vn_in is that over the peak gain. The runner fails if any integrated noise term is NaN or negative.
- THD is taken at f0 at 60 mV peak, with a maximum step of T/256: the first 20 periods are skipped and the next 16 resampled to 1024 points, and harmonics 2 to 9 are taken by a rectangular DFT at their exact bins (the method of the earlier trial of the code range, whose report compared it once with ngspice's `fourier`).
- a5 is the first crossing of 5 % from below: THD is scanned at 70, 80, 100, 130, 170, 220, 300, 400, 530 and 700 mV and 1 V up to the first point over 5 %, and six steps of bisection are made between that point and the one before it. The dynamic range is 20*log10(a5/sqrt(2)/vn_in). The runner also bisects eight times between 60 mV and 1 V, as the first bench plan did; at code 0 and -40 C that search ends at 1 V ("capped"), because THD falls again above its first crossing, so only the first-crossing figure counts.
- The res and cap parts of the corners do not apply, because RF and CF are ideal; the process and temperature come from the corner name.

The runs were made on 25 December 2026 with these commands from the project root (the runner then took RF as a fixed 20 kOhm; it now takes RF in kOhm as its third argument, and the commands are given in that form), after `make all` had written `build/netlist/duiren_inductor.spice`, which was copied to `build/trial_cell_committed.spice` first. Each run folder is `build/trial_tuning_code/NAME/CORNER_codeN/`, and each table is `build/trial_tuning_code/NAME/full_CORNER.tsv` or `ac_CORNER.tsv`.

| Run | Command | Corners |
| --- | --- | --- |
| C1 to C5 | `tclsh xschem/tb/trial/run_tuning_code.tcl full 1.939 20 build/trial_cell_committed.spice chosen CORNER`, one process a corner | tt, ss_cold, ff_cold, ss_hot, ff_hot |
| C6 | `tclsh xschem/tb/trial/run_tuning_code.tcl ac 1.939 20 build/trial_cell_committed.spice chosen tt_cold tt_hot sf_cold sf_hot fs_cold fs_hot` | the other six, operating point, AC and noise only |
| A1 | `tclsh xschem/tb/trial/run_tuning_code.tcl full 2.6 20 xschem/tb/trial/attempt_common_map.spice attempt_common_map ff_cold` | ff_cold |
| A2 | `tclsh xschem/tb/trial/run_tuning_code.tcl full 2.6 20 xschem/tb/trial/attempt_i2_only.spice attempt_i2_only ff_cold` | ff_cold |

## The three maps

All three share the reference chain of the committed cell: the reference diode MD, the mirror MN, stage A (a PMOS diode of three fixed 4/8 um units and four switched by code2, mirrored out by three units), the NMOS mirror MDB to MNB of 1:3, and stage B (a PMOS diode of seven fixed units, two switched by code0 and four by code1), whose gate drives the output legs. A bit at 1 opens its units' pfet switch, so the diode narrows and the currents rise. The output current of a 16 um finger is then 4 * 9 * iref/(nA * nB), with nA and nB the units on in stages A and B: 0.791 uA at code 0, 1.846 uA at code 4 and 3.43 uA at code 7 at iref of 2 uA, a span of 4.33 in place of 8.

| Attempt | Netlist | Map | Core | Gate-line filters |
| --- | --- | --- | --- | --- |
| 1 | `xschem/tb/trial/attempt_common_map.spice`, hand-written | the map above, on I1 and I2 alike | the first build's: L 4 um, M1 2 fingers of 4/4 um, M2 5 fingers | 87.5 um bars, MOS-caps of two 17/20 um fingers |
| 2 | `xschem/tb/trial/attempt_i2_only.spice`, hand-written | stage A moved into the path of I2 alone, so code2 scales I2 by five and leaves I1 | as attempt 1 | as attempt 1 |
| 3, committed | the netlist of the emitted schematic (`make netlist`) | the map above, on I1 and I2 alike | L 8 um, M1 4 fingers of 4/8 um, M2 12 fingers | 350 um bars (2.58 MOhm), MOS-caps of 17/20 um |

Attempt 2 was tried because THD at code 0 follows Vov1, which I1 alone sets: a map that leaves I1 fixed would keep it. It fails: at code 0 Vov1 holds at 0.22 V, but THD at 60 mV is 6.61 %, where the HD2 term of M1 gives 2.6 % with the peak gain of 0.381, so at a fifth of I2 the distortion no longer comes from M1 alone. The trial did not trace its source further.

## Results at the five corners with THD

| Run | Map | Corner | Code | f0 (MHz) | Peak gain | vn_out (uV) | vn_in (uV) | Vov1 (V) | THD at 60 mV (%) | a5, first crossing (mV) | DR, first crossing (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| C1 | 3 | tt | 0 | 3.109 | 0.337 | 81.5 | 241.5 | 0.173 | 2.17 | 133.4 | 51.84 |
| C1 | 3 | tt | 4 | 5.099 | 0.238 | 86.2 | 362.8 | 0.289 | 0.95 | 300.0 | 55.34 |
| C1 | 3 | tt | 7 | 7.120 | 0.184 | 87.9 | 478.4 | 0.413 | 0.52 | 552.6 | 58.24 |
| C2 | 3 | ss_cold | 0 | 3.786 | 0.294 | 71.6 | 244.0 | 0.140 | 2.42 | 120.4 | 50.85 |
| C2 | 3 | ss_cold | 4 | 6.220 | 0.203 | 75.0 | 370.1 | 0.235 | 1.03 | 279.4 | 54.55 |
| C2 | 3 | ss_cold | 7 | 8.723 | 0.155 | 76.4 | 493.7 | 0.336 | 0.55 | 518.8 | 57.42 |
| C3 | 3 | ff_cold | 0 | 3.726 | 0.299 | 71.2 | 238.5 | 0.136 | 2.61 | 112.0 | 50.42 |
| C3 | 3 | ff_cold | 4 | 6.181 | 0.204 | 74.9 | 366.7 | 0.228 | 1.09 | 263.1 | 54.11 |
| C3 | 3 | ff_cold | 7 | 8.673 | 0.156 | 76.5 | 491.5 | 0.326 | 0.58 | 494.5 | 57.04 |
| C4 | 3 | ss_hot | 0 | 2.513 | 0.386 | 94.3 | 244.6 | 0.226 | 1.75 | 164.1 | 53.52 |
| C4 | 3 | ss_hot | 4 | 4.057 | 0.281 | 101.2 | 359.6 | 0.377 | 0.81 | 350.8 | 56.77 |
| C4 | 3 | ss_hot | 7 | 5.629 | 0.222 | 103.3 | 464.8 | 0.538 | 0.45 | 629.6 | 59.63 |
| C5 | 3 | ff_hot | 0 | 2.498 | 0.388 | 93.7 | 241.6 | 0.219 | 1.85 | 155.3 | 53.15 |
| C5 | 3 | ff_hot | 4 | 4.061 | 0.281 | 100.9 | 358.7 | 0.366 | 0.85 | 333.6 | 56.36 |
| C5 | 3 | ff_hot | 7 | 5.620 | 0.222 | 103.9 | 467.7 | 0.523 | 0.47 | 603.0 | 59.20 |
| A1 | 1 | ff_cold | 0 | 3.632 | 0.283 | 71.3 | 251.7 | 0.133 | 2.91 | 100.2 | 48.99 |
| A1 | 1 | ff_cold | 4 | 5.958 | 0.195 | 76.2 | 391.2 | 0.224 | 1.21 | 236.9 | 52.63 |
| A1 | 1 | ff_cold | 7 | 8.306 | 0.149 | 80.7 | 542.9 | 0.321 | 0.65 | 443.7 | 55.24 |
| A2 | 2 | ff_cold | 0 | 3.663 | 0.381 | 67.8 | 177.9 | 0.220 | 6.61 | none | none |
| A2 | 2 | ff_cold | 4 | 5.898 | 0.195 | 73.5 | 376.9 | 0.220 | 1.21 | 236.9 | 52.96 |
| A2 | 2 | ff_cold | 7 | 8.217 | 0.149 | 76.1 | 510.1 | 0.315 | 0.65 | 439.6 | 55.70 |

In A2 at code 0 THD at 60 mV is already over 5 %, so no search was made and the row fails there. The THD scans behind the first crossings are in the tables' last column.

## Operating point at every corner, committed map

| Run | Corner | f0, code 0 (MHz) | f0, code 7 (MHz) | MB1 headroom, code 7 (V) | MB2 headroom, code 0 (V) | Supply at code 7 (uA) | Output offset, code 7 (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| C1 | tt | 3.109 | 7.120 | 0.280 | 0.818 | 88.0 | -7.5 |
| C6 | tt_cold | 3.756 | 8.697 | 0.301 | 0.904 | 86.1 | -6.9 |
| C6 | tt_hot | 2.505 | 5.621 | 0.260 | 0.694 | 89.9 | -8.5 |
| C2 | ss_cold | 3.786 | 8.723 | 0.242 | 0.923 | 87.5 | -7.2 |
| C4 | ss_hot | 2.513 | 5.629 | 0.193 | 0.714 | 91.1 | -9.0 |
| C3 | ff_cold | 3.726 | 8.673 | 0.359 | 0.884 | 84.7 | -6.7 |
| C5 | ff_hot | 2.498 | 5.620 | 0.326 | 0.674 | 88.8 | -8.1 |
| C6 | sf_cold | 3.645 | 8.579 | 0.408 | 0.861 | 83.9 | -6.5 |
| C6 | sf_hot | 2.463 | 5.578 | 0.371 | 0.650 | 88.4 | -7.9 |
| C6 | fs_cold | 3.867 | 8.824 | 0.193 | 0.946 | 88.3 | -7.5 |
| C6 | fs_hot | 2.548 | 5.689 | 0.149 | 0.737 | 91.4 | -9.5 |

The headroom is VDS minus the simulator's VDS,sat. The supply current is the current from `vdd` with `iref` included. The output offset is V(out) minus V(vcm) at the operating point; with the input held at V(vcm), up to 0.48 uA flows through RF at code 7.

## Margins

The rows are the specification's; the plan is the budget of the Duiren architecture (54 dB and 1 %). The worst figures of the committed map are taken over the fifteen cases of runs C1 to C5.

| Figure | Worst, committed map | Where | Row | Margin to the row | Plan | Margin to the plan |
| --- | --- | --- | --- | --- | --- | --- |
| THD at 60 mV | 2.61 % | ff_cold, code 0 (C3) | 5 % at most | 2.39 points | 1 % | -1.61 points |
| Dynamic range, first crossing | 50.42 dB | ff_cold, code 0 (C3) | 50 dB at least | 0.42 dB | 54 dB | -3.58 dB |
| THD at 60 mV, code 4 | 1.09 % | ff_cold (C3) | | | 1 % | -0.09 points |
| Dynamic range, code 4 | 54.11 dB | ff_cold (C3) | | | 54 dB | 0.11 dB |
| f0 at code 7 and 125 C | 5.578 MHz | sf_hot (C6) | 5 MHz at least (the architecture's code range) | 0.578 MHz | | |
| MB1 headroom, code 7 | 0.149 V | fs_hot (C6) | 0.1 V (the sizing's least headroom) | 0.049 V | | |
| Supply at code 7 | 91.4 uA | fs_hot (C6) | 100 uA at most | 8.6 uA | | |

So the committed map meets the THD row with a wide margin and the dynamic-range row with 0.42 dB on the schematic, at the worst code and corner, and meets neither plan at code 0: the stretch row thd_low (1 %) is out of reach at code 0 with this map, while codes 4 and 7 are within 0.09 points of it. Attempt 1 misses the dynamic-range row by 1.01 dB at ff_cold and code 0, and attempt 2 the THD row by 1.61 points there.

## What the trial shows

- THD follows M1's overdrive and the peak gain. Over runs C1 to C5, THD at 60 mV (in %) times the simulator's Vov1 (in V) over the peak gain lies between 1.03 and 1.22, and 1.36 to 1.40 in A1, against 1.5 by the HD2 term of the sizing report (THD = 100*A*0.06/(4*Vov1), A the peak gain). The engine's own Vov1 at ff_cold and code 0 (0.152 V) is higher than the simulator's (0.136 V), and its estimate there, 2.61 %, equals the measurement. The narrower span (4.33 in place of 8) raised Vov1 at code 0 from 0.11 V (first build, ss_cold) to 0.14 V, and the longer core (8 um) with four M1 fingers holds it there.
- The dynamic range at code 0 is set by THD, not noise. Between codes 0 and 4 vn_out changes by 5 to 8 %, while a5 at code 0 is 0.43 to 0.47 of a5 at code 4. The first map of the (code + 1)/5 kind gave 45.2 dB at tt and code 0 in the earlier trial of the code range; this map gives 51.84 dB there.
- The filters of the gate lines took the bias chain out of the noise: in the noise run of the sizing tests (tt, code 4, hand design) MD and MN give 2.3 % of the output noise power. Between attempt 1 (0.645 MOhm bars, the first build's core) and the committed cell (2.58 MOhm bars, the longer core) the output noise at ff_cold and code 7 fell from 80.7 to 76.5 uV; the two changes were not separated. The bars' own thermal noise is counted here; without it, as ngspice reads the kit's bars, the dynamic range at ff_cold and code 0 read 51.28 dB in a run of 25 December 2026 of the same runner before it replaced the bars (its log was not kept), 0.9 dB more.
- The sizing report's estimates are conservative at every one of the fifteen cases: THD 0 to 0.6 points high and the dynamic range 0.9 to 2.6 dB low.
- The tuning-ratio row needs L at code 0 over L at code 7, at 1 MHz, of 3. The Duiren architecture (section Bias and tuning code) expects L to fall faster than 1/k. It does not here: the span of currents is 4.33, and the inductor_code bench on the extracted cell gave a ratio of L of 3.49 (ff_hot) to 4.45 (ss_cold) in the sign-off run of the clean-clone CI of 25 December 2026 (commit c952635), so L falls about as 1/k at -40 C and more slowly at 125 C. The narrower span still meets the row at every corner. If L scales as the span to the power that ff_hot shows (ln 3.49/ln 4.33 = 0.85), a span under 3.6 would miss the row there.
- The levers still open for the dynamic range at code 0, which has 0.42 dB of margin here: a larger CP (the engine gives 0.66 dB more at ff_cold and code 0 for a CP 80 um wide in place of 17 um, at about 1300 um² more area), or switching M1 and MR fingers with the code so that Vov1 holds at code 0. Neither was built.

## The trial against the benches on the extracted cell

The benches bandpass_thd and bandpass_dr measure the same figures on the netlist that Magic extracted from the layout of the band-pass cell, with RF and CF drawn (xhigh_po and MIM at the kit's corner values) and the input at V(vcm). The bench figures come from `signoff run signoff/duiren.toml` on 25 December 2026, on the sources of the commit that adds this section. Because ngspice gives the body of every xhigh_po bar no noise, the signed-off dynamic range leaves out the noise of RP, RN and RF. `tclsh xschem/tb/bar_noise.tcl build/signoff/duiren/spec/bandpass_dr build/bar_noise` reruns each corner of sign-off's bandpass_dr deck with every bar replaced by a plain resistor of its value at the run's resistor corner, and its figures stand in the last column. The trial's figures are those of runs C1 to C5 above (schematic, ideal RF and CF, the bars already plain resistors).

| Corner | Code | THD, trial (%) | THD, bench (%) | DR, trial (dB) | DR, bench as signed off (dB) | DR, bench with the bars' noise (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 2.17 | 2.18 | 51.84 | 53.52 | 52.08 |
| tt | 4 | 0.95 | 0.96 | 55.34 | 56.77 | 55.56 |
| tt | 7 | 0.52 | 0.52 | 58.24 | 59.44 | 58.43 |
| ss_cold | 0 | 2.42 | 2.35 | 50.85 | 51.97 | 50.82 |
| ss_cold | 4 | 1.03 | 0.96 | 54.55 | 55.61 | 54.64 |
| ss_cold | 7 | 0.55 | 0.51 | 57.42 | 58.45 | 57.63 |
| ff_cold | 0 | 2.61 | 2.73 | 50.42 | 52.30 | 50.98 |
| ff_cold | 4 | 1.09 | 1.18 | 54.11 | 55.58 | 54.48 |
| ff_cold | 7 | 0.58 | 0.64 | 57.04 | 58.20 | 57.29 |
| ss_hot | 0 | 1.75 | 1.72 | 53.52 | 55.05 | 53.45 |
| ss_hot | 4 | 0.81 | 0.77 | 56.77 | 58.25 | 56.84 |
| ss_hot | 7 | 0.45 | 0.42 | 59.63 | 60.94 | 59.77 |
| ff_hot | 0 | 1.85 | 1.91 | 53.15 | 55.62 | 53.80 |
| ff_hot | 4 | 0.85 | 0.91 | 56.36 | 58.39 | 56.82 |
| ff_hot | 7 | 0.47 | 0.51 | 59.20 | 60.82 | 59.51 |

The trial predicted the extracted cell's THD within 0.12 points and, once the bars' noise is counted, its dynamic range within 0.7 dB. Over all eleven corners the signed-off THD is at most 2.73 % (ff_cold, code 0), and the dynamic range at least 51.97 dB as signed off and 50.80 dB (sf_cold, code 0) with the bars' noise, 0.80 dB over the row. The bars' noise takes 1.15 to 1.82 dB off the signed-off figure, so the sign-off's own margin over the 50 dB row overstates the real one by that much.

## A candidate of the selectivity study

The selectivity study of the sizing guide (section Selectivity) proposed a target with a higher filter Q: nine output fingers for I1, four for I2, a Q at 1 MHz of 3.2 and RF of 30 kOhm. The engine sized it with a core L of 4 um (M1 three fingers, M2 six, C1 2.432 pF, CF 2.767 pF) and estimated a filter Q of 0.67, a worst THD of 2.90 % and a worst dynamic range of 51.2 dB (ff_cold, code 0). It was laid out (DRC, LVS and extraction clean in `signoff run signoff/duiren.toml --only drc,lvs,pex`, the inductor 17442 um2), and on its extracted cell the inductor_code bench gave a tuning ratio of 4.96 to 5.64 and inductor_ac L and Q errors of 1.9 to 10.5 % and 7.3 to 13.3 %. Its schematic was then run through this trial:

| Run | Command |
| --- | --- |
| S1 to S5 | `tclsh xschem/tb/trial/run_tuning_code.tcl full 2.767 30.03 build/trial_cell_sized.spice sized CORNER`, for tt, ss_cold, ff_cold, ss_hot and ff_hot, with the candidate's cell netlist copied to `build/trial_cell_sized.spice` |
| S6 | `tclsh xschem/tb/trial/run_tuning_code.tcl ac 2.767 30.03 build/trial_cell_sized.spice sized tt_cold tt_hot sf_cold sf_hot fs_cold fs_hot` |

| Corner | Code | f0 (MHz) | Peak gain | vn_in (uV) | Vov1 (V) | THD at 60 mV (%) | DR, first crossing (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 2.841 | 0.364 | 192.9 | 0.188 | 6.47 | none |
| tt | 4 | 4.928 | 0.236 | 320.8 | 0.313 | 2.78 | 47.47 |
| tt | 7 | 7.028 | 0.175 | 446.0 | 0.447 | 1.38 | 50.55 |
| ss_cold | 0 | 3.457 | 0.317 | 195.9 | 0.153 | 7.17 | none |
| ss_cold | 4 | 5.990 | 0.201 | 329.8 | 0.255 | 2.94 | 46.73 |
| ff_cold | 0 | 3.393 | 0.324 | 190.1 | 0.148 | 7.61 | none |
| ff_cold | 4 | 5.950 | 0.204 | 325.1 | 0.248 | 3.13 | 46.35 |
| ss_hot | 0 | 2.307 | 0.413 | 195.9 | 0.246 | 5.33 | none |
| ff_hot | 0 | 2.288 | 0.418 | 192.3 | 0.238 | 5.57 | none |
| ff_hot | 7 | 5.603 | 0.210 | 433.8 | 0.562 | 1.30 | 51.31 |

The rows of codes not shown are in the run tables (`build/trial_tuning_code/sized/`). THD at 60 mV is over 5 % at code 0 at all five corners, so the THD row fails there, and the dynamic range at code 4 is 46.35 to 48.74 dB, under the 50 dB row. The candidate was withdrawn, and the committed target stays at the first sizing. The engine's THD estimate, HD2 of M1, read 2.90 % where 7.61 % was measured: at I2 of four fingers (7.5 uA at code 4, 3.2 uA at code 0) the distortion comes mostly from the I2 side, which the estimate leaves out, as attempt 2 above showed at a fifth of I2. Every variant of the study with I2 under eleven fingers is therefore suspect in THD, whatever its estimate.

## Limits of the trial

- RF, CF and the load are ideal, and the cell is simulated from its schematic without layout parasitics. The benches on the extracted band-pass cell measure the same figures (section The trial against the benches on the extracted cell).
- The res and cap parts of the corners are not applied.
- The DC level of `in` is a fixed source, so the noise of the `vcm` replica does not reach the output through `in`.
- THD and the dynamic range were measured at five corners only; the six others have the operating point, AC and noise only (run C6).
- The two attempts were run at ff_cold only, the worst corner of the committed map at code 0.
- a5 is resolved to 1/64 of the bracket of the scan that holds the first crossing.
