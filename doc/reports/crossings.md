# Crossings of the transistor and passive corners

The sign-off corners of `duiren_inductor` and `duiren_bandpass` pair slow transistors with high resistors and capacitors and fast transistors with low ones, all on a 3.3 V supply. This report runs the shortest benches of both cells once at the crossings that the specification's ranges allow, outside CI, on the extracted netlists. The benches already hold the ends of the code map (codes 0 and 7), and inductor_code and supply hold every code between them.

## Corners

signoff fixes res and cap for each corner, and `--at` sets only vdd, temp and parameters. The crossings are therefore corners of a configuration of the project's own, `signoff/crossings.toml`. It includes `signoff/duiren.toml`, and through it the locked limits, and adds five corners. `signoff validate` accepts it, and `signoff lock` still passes. The decks that signoff writes for these corners include the kit's `parameters_res_high.spice`, `parameters_cap_high.spice` and `res_high__cap_high.spice` for the high passives, and the `low` files for the low ones.

| Crossing | Corner | Process | Temperature | vdd | res and cap | Defined in |
| --- | --- | --- | --- | --- | --- | --- |
| Slow transistors at -40 C | ss_cold | ss | -40 C | 3.3 V | high | the specification (a sign-off corner) |
| Slow transistors at -40 C | sf_cold, fs_cold | sf, fs | -40 C | 3.3 V | nominal | the specification (sign-off corners) |
| Fast transistors at 125 C on 3.0 V | ff_hot_vdd_3v0 | ff | 125 C | 3.0 V | low | `signoff/crossings.toml` |
| Fast transistors at 125 C on 3.0 V | ff_hot_rc_high at vdd=3.0 | ff | 125 C | 3.0 V | high | `--at vdd=3.0` on ff_hot_rc_high |
| Passives against the transistors | ff_cold_rc_high, ff_hot_rc_high | ff | -40 C, 125 C | 3.3 V | high | `signoff/crossings.toml` |
| Passives against the transistors | ss_cold_rc_low, ss_hot_rc_low | ss | -40 C, 125 C | 3.3 V | low | `signoff/crossings.toml` |

Slow transistors at -40 C are already signed off as ss_cold, so that crossing adds only ss_cold_rc_low.

## Commands

Every command was run from the project root after `make all`, on commit def2d47 (the sources of 241d338 with `signoff/crossings.toml` added). Each signoff command was prefixed with `taskset -c 4,5`, so that at most two ngspice runs were alive at once. The run folder is the `--out` folder.

| Run | Command | Time |
| --- | --- | --- |
| run1_cold | `signoff sim signoff/crossings.toml inductor_code supply bandpass_ac bandpass_thd --corner ss_cold,sf_cold,fs_cold --samples 0 -j 2 --out build/crossings/run1_cold` | 40 s |
| run2_ff_hot_3v0 | `signoff sim signoff/crossings.toml inductor_code supply bandpass_ac bandpass_thd --corner ff_hot,ff_hot_rc_high --at vdd=3.0 --samples 0 -j 2 --out build/crossings/run2_ff_hot_3v0` | 33 s |
| run10_ff_hot_vdd_3v0 | The same four benches with `--corner ff_hot_vdd_3v0 --out build/crossings/run10_ff_hot_vdd_3v0` | 17 s |
| run3_rc | The same four benches with `--corner ff_cold_rc_high,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_low --out build/crossings/run3_rc` | 52 s |
| run8_dr | `signoff sim signoff/crossings.toml bandpass_dr --corner ff_hot_vdd_3v0,ff_cold_rc_high,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_low --samples 0 -j 2 --out build/crossings/run8_dr` | 140 s |
| run8_bar_noise | `tclsh xschem/tb/bar_noise.tcl build/crossings/run8_dr/spec/bandpass_dr build/crossings/run8_bar_noise` | 109 s |
| run8_bar_noise_temperature | `tclsh xschem/tb/bar_noise.tcl --temperature build/crossings/run8_dr/spec/bandpass_dr build/crossings/run8_bar_noise_temperature`, a later run, described below the table | not timed |
| run4_reference | The four benches with `--corner tt,ff_cold,ff_hot,ss_hot --out build/crossings/run4_reference` | 53 s |
| run9_hot_reference | `inductor_code supply bandpass_ac` with `--corner tt_hot,sf_hot,fs_hot --out build/crossings/run9_hot_reference` | 44 s |
| run6_hot_3v0 | The four benches with `--corner tt_hot,ss_hot,sf_hot,fs_hot --at vdd=3.0 --out build/crossings/run6_hot_3v0` | 79 s |
| run5_ff_hot_vdd_sweep | `signoff sim signoff/crossings.toml inductor_code --corner ff_hot --at vdd=3.0,3.1,3.2,3.3 --samples 0 -j 2 --out build/crossings/run5_ff_hot_vdd_sweep` | 5 s |
| run7_op_schematic | `signoff sim signoff/crossings.toml operating_point --schematic --corner fs_hot,ff_hot --at vdd=3.0,3.3 --samples 0 -j 2 --out build/crossings/run7_op_schematic` | 2 s |

run8_dr, run8_bar_noise and run8_bar_noise_temperature were run again on 25 December 2026 at commit 9bfc72e, with the same layout, after ngspice was found to keep the kit's xhigh_po bars at their value at the models' nominal 25 C at every temperature (the Duiren README, section Pins of duiren_bandpass). The first two gave the figures of the table to every printed digit. With `--temperature` each bar also follows the kit's temperature coefficients, and the dynamic range fell by 0.92 to 1.64 dB against the printed figure, to 50.46 dB at ff_cold_rc_high and 50.81 dB at ss_cold_rc_low, the two cold crossings.

run10 gave the same figures as run2 at ff_hot on 3.0 V, to every printed digit, so the corner of the configuration and `--at vdd=3.0` agree. run4 and run9 are sign-off corners on 3.3 V, run side by side with the crossings for comparison. run6 and run5 go beyond the crossings of the issue, and were run after run2 showed the change at code 7 (below).

Runs run2, run3, run4, run6, run9 and run10 exit 1. The reason is that `--corner` replaces the corners of every row, so signoff judges centre_frequency, which the specification binds at tt only, at every corner of the run. The stretch row thd_low (1 %) is missed at every corner, as in sign-off, and gates nothing.

## Results

The figures are those that the benches print. L and the Q of the inductor are at 1 MHz. The band-pass gain is the peak gain at code 4, the supply current is that at code 7 with `iref` included, and THD is the worst of codes 0, 4 and 7 at 60 mV, which is code 0 in every run. The dynamic range is at code 0, the worst code, as printed and with the bars' noise of run8_bar_noise.

| Corner | Run | Tuning ratio | L at code 0 / 7 (uH) | Q of L at code 7 | f0 at code 0 / 4 / 7 (MHz) | Gain (dB) | Supply (uA) | THD (%) | Dynamic range (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | run1_cold | 4.45 | 537 / 121 | 3.20 | 3.37 / 5.56 / 7.81 | -14.83 | 86.1 | 2.35 | not run |
| sf_cold | run1_cold | 4.45 | 534 / 120 | 3.33 | 3.51 / 5.81 / 8.16 | -13.90 | 85.5 | 2.56 | not run |
| fs_cold | run1_cold | 4.42 | 523 / 118 | 3.07 | 3.55 / 5.84 / 8.19 | -13.91 | 86.3 | 2.49 | not run |
| ff_hot_vdd_3v0 | run2, run10, run8 | 4.09 | 941 / 230 | 1.375 | 2.45 / 3.98 / 5.75 | -10.09 | 88.2 | 1.93 | 55.60, 53.77 |
| ff_hot_rc_high at 3.0 V | run2_ff_hot_3v0 | 4.09 | 941 / 230 | 1.375 | 2.27 / 3.68 / 5.31 | -12.00 | 88.4 | 1.76 | not run |
| ff_cold_rc_high | run3_rc, run8 | 4.41 | 520 / 118 | 3.30 | 3.43 / 5.65 / 7.91 | -14.95 | 85.8 | 2.34 | 51.84, 50.70 |
| ff_hot_rc_high | run3_rc, run8 | 3.49 | 930 / 266 | 2.40 | 2.29 / 3.70 / 5.11 | -12.03 | 89.6 | 1.74 | 54.85, 53.27 |
| ss_cold_rc_low | run3_rc, run8 | 4.45 | 537 / 121 | 3.20 | 3.63 / 6.02 / 8.45 | -12.73 | 86.0 | 2.73 | 52.45, 51.11 |
| ss_hot_rc_low | run3_rc, run8 | 3.52 | 951 / 270 | 2.28 | 2.43 / 3.94 / 5.47 | -10.02 | 90.0 | 1.88 | 55.84, 54.00 |
| tt | run4_reference | 4.05 | 706 / 174 | 2.85 | 2.92 / 4.79 / 6.69 | -12.56 | 87.9 | 2.18 | |
| ff_cold | run4_reference | 4.41 | 520 / 118 | 3.30 | 3.71 / 6.11 / 8.55 | -12.84 | 85.7 | 2.73 | |
| ff_hot | run4_reference | 3.49 | 930 / 266 | 2.40 | 2.47 / 4.00 / 5.53 | -10.12 | 89.5 | 1.91 | |
| ss_hot | run4_reference | 3.52 | 951 / 270 | 2.28 | 2.25 / 3.64 / 5.06 | -11.91 | 90.1 | 1.72 | |

The rows of the specification that these runs judge hold at every crossing:

| Row | Limit | Worst at a crossing | Where |
| --- | --- | --- | --- |
| tuning_ratio | 3 at least | 3.49 | ff_hot_rc_high (3.49 at ff_hot too) |
| supply_current | 100 uA at most | 90.0 uA | ss_hot_rc_low, code 7 |
| thd | 5 % at most | 2.73 % | ss_cold_rc_low, code 0 |
| dynamic_range | 50 dB at least | 51.84 dB as printed, 50.70 dB with the bars' noise, 50.46 dB with their noise and temperature coefficients | ff_cold_rc_high, code 0 |

The passives decide the band-pass figures at these crossings, and the transistors barely move them. ff_hot_rc_high lies within 2 % of ss_hot in f0 at code 4 and in THD, and ss_cold_rc_low within 2 % of ff_cold. The inductor's own figures change by less than 0.1 % with res and cap. f0 at code 4 leaves 4 to 6 MHz at several crossings (3.68 MHz at ff_hot_rc_high on 3.0 V, 6.02 MHz at ss_cold_rc_low), as it does at the sign-off corners ss_hot and ff_cold. The specification binds f0 at tt only, so this is no miss.

## The inductor at code 7 on a 3.0 V supply

At ff_hot on 3.0 V, codes 0 to 5 keep L and Q within 1.6 % of their values on 3.3 V, and code 6 loses 4.7 % of its Q. At code 7, L falls by 14 %, from 266 to 230 uH, and Q by 43 %, from 2.40 to 1.38. The sweep of run5 gives Q at code 7 of 2.09 on 3.1 V, 2.32 on 3.2 V and 2.40 on 3.3 V.

The cause is MB1, the p-channel source of I1 into node x. Node x sits at V(ind) plus VGS of M2, 2.65 V at ff_hot and 2.77 V at fs_hot at code 7, so MB1 keeps only the rest of the supply. The operating point of run7 prints code 4 only, so its deck for each corner was copied to `build/crossings/code7_op/CORNER/`, the instance line was changed to tie code0, code1 and code2 to `vdd`, and the copy was run with `ngspice -b run.sp` on the schematic netlist.

| Corner | vdd | VDS of MB1 (V) | VDSAT of MB1 (V) |
| --- | --- | --- | --- |
| ff_hot | 3.3 V | 0.639 | 0.335 |
| ff_hot | 3.0 V | 0.351 | 0.334 |
| fs_hot | 3.3 V | 0.465 | 0.338 |
| fs_hot | 3.0 V | 0.225 | 0.337 |

At the other hot corners on 3.0 V, which the crossings of the issue do not name, code 7 loses more (run6_hot_3v0 against run9_hot_reference):

| Corner on 3.0 V | Q of L at code 7 (3.3 V) | L at code 7 (uH, 3.3 V) | Tuning ratio | f0 at code 7 (MHz, 3.3 V) | Supply at code 7 (uA) | THD (%) |
| --- | --- | --- | --- | --- | --- | --- |
| fs_hot | 0.31 (2.18) | 116 (264) | 8.16 | 6.23 (5.31) | 85.9 | 1.81 |
| ss_hot | 0.45 (2.28) | 144 (270) | 6.66 | 5.79 (5.06) | 87.2 | 1.74 |
| tt_hot | 0.79 (2.36) | 188 (269) | 5.07 | 5.78 (5.28) | 88.0 | 1.84 |
| sf_hot | 1.81 (2.41) | 253 (270) | 3.77 | 5.37 (5.28) | 88.5 | 1.86 |

No row of the specification is missed on 3.0 V. Note that the tuning_ratio row reads higher as code 7 fails, because its smallest L falls, so that row cannot catch this case. At fs_hot on 3.0 V the inductor at code 7 is mostly resistive (Q 0.31). The circuit was not changed. The crossing that the issue names is kept as the corner ff_hot_vdd_3v0 of `signoff/crossings.toml`.

## What was not run

- inductor_ac, because its rows bind at tt, ss_hot and ff_cold only, and no crossing is one of those corners.
- bandpass_dr at sf_cold and fs_cold, at ff_hot_rc_high on 3.0 V and at the hot corners of run6. Its figures at ss_cold are those of sign-off.
- bandpass_thd at the references of run9 (tt_hot, sf_hot and fs_hot on 3.3 V).
- Mismatch samples (`--samples 0` throughout), so the rows centre_frequency_mismatch and centre_frequency_sigma were not run.
- Any corner on 3.0 V at -40 C, and any supply other than 3.0 and 3.3 V outside the sweep of run5.
- `signoff run signoff/crossings.toml`, the full check with the new corners, DRC, LVS and the faults.
- The operating point at code 7 on the extracted netlist. It was run on the schematic only, at ff_hot and fs_hot.
