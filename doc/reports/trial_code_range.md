# Trial of THD and dynamic range over the tuning code

The THD and dynamic-range rows of the specification name no tuning code. The first case of the second design review is that every bias current falls to a fifth of its code 4 value at code 0, so the overdrive of M1 falls and the dynamic range may drop by 5 to 7 dB to about 46 to 48 dB while the row passes at code 4. This trial tests the case on the transistor-level `duiren_inductor` at the schematic level.

## Set-up

The band-pass is built around the cell in `xschem/tb/trial/bandpass.spice`. The cell netlist in `xschem/tb/trial/duiren_inductor.spice` was written from the hand sizing of the inductor and has the same devices, sizes and nets as the netlist of the emitted schematic.

| Element | Value |
| --- | --- |
| RF, `in` to `out` | 20 kOhm, ideal |
| CF, `out` to `vss` | 2.6 pF, ideal, chosen for f0 of 4.97 MHz at tt and code 4 and kept for every run |
| Load on `out` (`ind`) | 100 fF, ideal |
| `in` | DC equal to V(vcm), set from an operating point before each analysis, plus the stimulus |
| `iref` | 0.4 uA for code 0, 2 uA for code 4, 3.2 uA for code 7, drawn from `vdd` |

Scaling `iref` scales every mirror leg exactly as the code will. The DC level of `in` is a fixed source, so the noise of the `vcm` replica does not reach the output in this trial.

The measurements are these:
- f0 and the peak gain come from an AC sweep of 400 points a decade from 100 kHz to 100 MHz, with a parabola in log frequency through the three highest points.
- The output noise is ngspice's integral from 10 kHz to 1 GHz at 50 points a decade, and vn_in is that over the peak gain. The runner fails if any integrated noise term is NaN or negative.
- THD is taken at f0 with a maximum step of T/256. The first 20 periods are skipped and the next 16 are resampled to 1024 points. Harmonics 2 to 9 are taken by a rectangular DFT at their exact bins. At the last amplitude of each of the nine searches, ngspice's `fourier` on the same run agrees with this figure within 0.001 percentage points.
- a5 is found by eight steps of bisection between 60 mV and 1 V, as the bench plans. The dynamic range is 20*log10(a5/sqrt(2)/vn_in).
- Because THD turned out not to rise steadily with the amplitude at code 0, a second a5 is also found. THD is scanned at 70, 80, 100, 130, 170, 220, 300, 400, 530 and 700 mV and 1 V up to the first point over 5 %, and six steps of bisection are made between that point and the one before it.

The runs were made with these commands from the project root. The runner takes the kit's models from `$PDK_ROOT/sky130A` and stops when `PDK_ROOT` is not set. Each run folder is `build/trial_code_range/CORNER_codeN/`.

| Run | Command | Corners |
| --- | --- | --- |
| A | `tclsh xschem/tb/trial/run_code_range.tcl full tt` | tt |
| B | `tclsh xschem/tb/trial/run_code_range.tcl full ss_cold` | ss_cold |
| C | `tclsh xschem/tb/trial/run_code_range.tcl full ss_hot` | ss_hot |
| D | `tclsh xschem/tb/trial/run_code_range.tcl ac tt_cold tt_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot` | the other eight, operating point, AC and noise only |

The runner takes the process and temperature from the corner name. The res and cap parts of a corner are left out, because RF and CF are ideal.

## Results

| Run | Corner | Code | f0 (MHz) | Peak gain | vn_out (uV) | vn_in (uV) | Vov1 (V) | THD at 60 mV (%) | a5, bisection (mV) | DR, bisection (dB) | a5, first crossing (mV) | DR, first crossing (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | tt | 0 | 1.975 | 0.425 | 105.9 | 249.3 | 0.128 | 4.68 | 1000 (cap) | 69.1 | 64.0 | 45.2 |
| A | tt | 4 | 4.970 | 0.221 | 124.4 | 562.4 | 0.328 | 1.09 | 263.8 | 50.4 | 263.1 | 50.4 |
| A | tt | 7 | 6.281 | 0.184 | 125.4 | 682.2 | 0.422 | 0.70 | 407.0 | 52.5 | 407.1 | 52.5 |
| B | ss_cold | 0 | 2.448 | 0.370 | 95.4 | 257.8 | 0.106 | 5.29 | none | none | none | none |
| B | ss_cold | 4 | 6.073 | 0.188 | 109.1 | 581.3 | 0.270 | 1.15 | 249.1 | 49.6 | 250.6 | 49.7 |
| B | ss_cold | 7 | 7.677 | 0.155 | 109.8 | 709.0 | 0.347 | 0.74 | 388.6 | 51.8 | 389.8 | 51.8 |
| C | ss_hot | 0 | 1.544 | 0.486 | 118.4 | 243.8 | 0.161 | 3.77 | 1000 (cap) | 69.3 | 78.8 | 47.2 |
| C | ss_hot | 4 | 3.880 | 0.267 | 144.4 | 540.6 | 0.417 | 0.97 | 293.2 | 51.7 | 293.1 | 51.7 |
| C | ss_hot | 7 | 4.900 | 0.225 | 145.6 | 647.9 | 0.537 | 0.64 | 447.4 | 53.8 | 447.7 | 53.8 |

Vov1 is VGS - VTH of M1 at the operating point. At ss_cold and code 0 THD at 60 mV is already over 5 %, so no search was made. "cap" means that THD stayed under 5 % at every bisection step, so a5 was taken as 1 V.

The headroom |VDS| - |VDS,sat| of the current sources comes from the operating point of the same runs.

| Run | Corner | MB1, code 0 (V) | MB1, code 7 (V) | MB2, code 0 (V) | MB2, code 7 (V) | Supply at code 7 (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| A | tt | 1.054 | 0.287 | 0.813 | 0.928 | 70.1 |
| D | tt_cold | 0.922 | 0.297 | 0.899 | 0.993 | 70.0 |
| D | tt_hot | 1.254 | 0.285 | 0.685 | 0.833 | 70.1 |
| B | ss_cold | 0.870 | 0.240 | 0.920 | 1.015 | 70.2 |
| C | ss_hot | 1.199 | 0.222 | 0.707 | 0.856 | 70.2 |
| D | ff_cold | 0.975 | 0.354 | 0.878 | 0.971 | 69.8 |
| D | ff_hot | 1.310 | 0.348 | 0.663 | 0.809 | 70.0 |
| D | sf_cold | 1.036 | 0.408 | 0.851 | 0.946 | 69.4 |
| D | sf_hot | 1.370 | 0.399 | 0.637 | 0.785 | 69.7 |
| D | fs_cold | 0.809 | 0.186 | 0.947 | 1.040 | 70.7 |
| D | fs_hot | 1.139 | 0.172 | 0.734 | 0.880 | 70.5 |

The supply current is the current from `vdd` with `iref` included.

## What the trial shows

The case holds, and in a stronger form than stated. At code 0 THD at 60 mV is 4.68 % at tt and 5.29 % at ss_cold (runs A and B), so the THD row itself fails at code 0 at ss_cold. Where a dynamic range can be given at code 0, it is 45.2 dB at tt and 47.2 dB at ss_hot by the first crossing, against 50.4 and 51.7 dB at code 4. The formula 20*log10(0.14*Vov1/vn_out) with this trial's Vov1 and vn_out gives 44.6 dB at code 0 and 51.4 dB at code 4 at tt, so it follows the simulation within about 1 dB here.

The planned bisection cannot see this failure. At code 0 THD rises to just over 5 % near 64 mV and then falls again with the amplitude, to 0.19 % at 530 mV and 1.29 % at 996 mV at tt (run A). At such levels the bias current of the inductor can no longer follow the signal, and the output follows the nearly linear low-pass of RF and CF. Every bisection step lies above 530 mV, so the search ends at 1 V and gives 69 dB. A search that keeps to the first crossing, or a row on THD at a second amplitude, is needed before codes other than 4 are signed off.

At ss_cold and code 4 the dynamic range is 49.6 dB (run B), under the 50 dB row, with ideal RF and CF and no layout. The output noise there is led by the bias block and not by M1. At tt and code 4 the integrated terms of run A are 72.9 uV from the reference diode MD, 57.0 uV from MN and 38.4 uV from MP, against 42.5 uV from M1 and 124.4 uV in total. The noise of the mirror inputs reaches `ind` through MB2 and MB1 with the mirror gain of 10 and 5.

MB1 stays saturated at every corner at codes 0 and 7, but its headroom at code 7 is 0.186 V at fs_cold and 0.172 V at fs_hot (run D), measured as VDS minus the simulator's VDS,sat. The Budgets section of the Duiren architecture plans 0.59 V of VSD for MB1 at fs_cold and code 7 with a VDS,sat of 0.3 V, so about 0.29 V of headroom in the same terms, and the trial falls about 0.1 V short of it. At code 7 fs_hot has less headroom than fs_cold.

No integrated noise term was NaN or negative in any run, including those of the MOS capacitor C1. Note that C1 is an nfet_g5v0d10v5 fully on with its drain at its source, which is the arrangement that the Duiren architecture (section Bias and tuning code) forbids for switches because of the kit's negative thermal noise.

## Limits of the trial

- RF, CF and the load are ideal, and the cell is simulated from its schematic without layout parasitics.
- The res and cap parts of the corners are not applied.
- The DC level of `in` is a fixed source. A bench that follows `vcm` with a controlled source would also carry the noise of the replica to the output.
- The output of the cell sits 5 to 12 mV below `vcm` in every run, so up to 0.6 uA flows through RF.
- The deck picks ngspice's integrated-noise plot by its name, which depends on the order of analyses in the deck.
- a5 has a resolution of 3.7 mV by the planned bisection. The first-crossing search resolves the bracket to 1/64 of its width.
