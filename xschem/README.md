# xschem/

| File | Made by | Notes |
| --- | --- | --- |
| `duiren_inductor_core.sch/.sym`, `duiren_bias.sch/.sym` | emitted by `sizing/emit_schematics.tcl` | the blocks `core` and `bias` of the design dict |
| `duiren_inductor.sch` | emitted | the top cell: x1 (core) and x2 (bias), joined by the net x |
| `duiren_inductor.sym` | emitted | the top cell's symbol (vdd vss ind vcm iref code0 code1 code2), used by the testbenches |
| `tb/inductor_ac.sch` | hand-drawn | the impedance bench at code 4, at the `frequency_hz` of the sized design, which it includes from `sizing.spice` beside its deck (`make benches` copies it from `build/sizing/bench.spice`); `tb/run_bench.tcl` runs its deck for `make sim` |
| `tb/inductor_code.sch` | hand-drawn | L and Q at 1 MHz at every tuning code and `tuning_ratio`, the largest L over the smallest. Eight instances, one at each code, each with its own 2 uA reference and 1 A AC current, run in one AC analysis. It prints no figure when a measure fails or an L is not positive |
| `tb/operating_point.sch` | hand-drawn | VDS, VDS,sat, VGS and VTH of every transistor at code 4; run it with `signoff sim ... --schematic`. The C1 lines come from `c1_probe.spice` beside its deck, which the sizing writes, because a MIM C1 has no operating point |
| `tb/bandpass_ac.sch` | hand-drawn | the band-pass AC bench: seven instances of duiren_bandpass in one AC run from 100 kHz to 100 MHz at 100 points a decade. It prints f0_mhz, gain_db, q and bw_mhz at code 4 (instance xcode4), f0, gain and Q at codes 0 and 7 (f0_code0_mhz, gain_code0_db, q_code0 and the same for code 7), and f0 with the input 50 mV above and below V(vcm) at codes 0 and 4 (f0_code0_offset_p50_mhz, f0_code0_offset_m50_mhz, f0_code4_offset_p50_mhz, f0_code4_offset_m50_mhz) |
| `tb/supply.sch` | hand-drawn | the supply bench: eight instances, one at each code, in one operating point. Each draws from its own supply Vdd_codeK, which also feeds its 2 uA reference. It prints idd_code0_ua to idd_code7_ua, idd_nominal_ua at code 4 and idd_ua, the largest of the eight |
| `tb/bandpass_thd.sch` | hand-drawn | THD at 60 mV peak at the corner's own f0, for codes 0, 4 and 7 in turn on one instance. It prints thd_code0_pct, thd_code4_pct, thd_code7_pct and thd_pct, the worst of the three |
| `tb/bandpass_dr.sch` | hand-drawn | the dynamic range at codes 0, 4 and 7 in turn on one instance, from the integrated output noise and the first 5 % crossing of THD. It prints dr_db, the worst code's dynamic range, with vn_in_uv and a5_mv of that code, and dr_codeN_db, vn_in_codeN_uv, vn_out_codeN_uv and a5_codeN_mv of each code N |
| `tb/bandpass_response.sch` | hand-drawn | a datasheet curve: the response of one instance at each code from 0 to 7 in turn, from 100 kHz to 100 MHz at 100 points a decade. It writes `response_codeN.txt` (frequency, gain in dB) into its run folder and prints f0_codeN_mhz and gain_codeN_db, found as bandpass_ac finds them |
| `tb/inductor_frequency.sch` | hand-drawn | a datasheet curve: L and Q of duiren_inductor at code 4 from 10 kHz to 100 MHz at 50 points a decade. It writes `inductor_code4.txt` (frequency, L in uH, Q) and prints l_1mhz_uh, q_1mhz, q_peak and q_peak_mhz |
| `tb/bandpass_thd_amplitude.sch` | hand-drawn | a datasheet curve: THD at the code's own f0 at 14 amplitudes from 10 to 600 mV peak, at codes 0, 4 and 7, by the method of bandpass_thd. It writes `thd_codeN.txt` (amplitude in V, THD in %) and prints f0_codeN_mhz, thd_60mv_codeN_pct and thd_600mv_codeN_pct |
| `tb/bandpass_noise_density.sch` | hand-drawn | a datasheet curve: the output and input-referred noise densities at codes 0, 4 and 7 from 10 kHz to 1 GHz at 50 points a decade, by the noise analysis of bandpass_dr. It writes `noise_codeN.txt` (frequency, both densities in V/sqrt(Hz)) and prints vn_out_codeN_uv and peak_gain_codeN |
| `tb/prediction_error.tcl` | hand-written | run by sign-off after each run of `inductor_ac`, it prints `l_error_pct` and `q_error_pct`, the errors of the sizing prediction against the simulated L and Q at the run's corner. It fails, and prints no figure, when the bench's `frequency_hz` and that of `prediction.tsv` differ by more than 1e-6 of it |
| `tb/mc_report.tcl` | hand-written | `make mc`: reads f0_mhz and gain_db of every bandpass_ac sample and l_uh, q and frequency_hz of every inductor_ac sample from the run folders of `signoff sim`, and writes the Monte Carlo report and the histogram of f0. A missing or unparsed sample, a count of samples other than the run's, or a figure that disagrees with the summary or the centre_frequency_sigma row of `signoff sim` fails it, and no report is written |
| `tb/op_report.tcl` | hand-written | `make op-report`: runs `operating_point` at every corner and writes the operating-point report. Switches (gate at a supply or a code pin) are judged open or closed against code 4, and a device behind an open switch may be off |
| `tb/trial/` | hand-written | the band-pass trials: over the code range of the first build (`tb/trial/run_code_range.tcl` with `bandpass.spice` and the hand-sized `duiren_inductor.spice`), and over the coded bias (`tb/trial/run_tuning_code.tcl` with `bandpass_code.spice`, on a cell netlist that it is given, such as `attempt_common_map.spice` or `attempt_i2_only.spice`, the two hand-written attempts of that trial). Both share `code_range_ac.spice` and `code_range_thd.spice`. The reports are in `doc/reports/` |
| `xschemrc` | hand-written | the kit's xschemrc plus this folder, with the folder that `DUIREN_SCHEMATICS` names ahead of it (a user's own target) |
| `netlist.tcl` | hand-written | `tclsh xschem/netlist.tcl cell|bench SCH OUT`, xschem in batch. A cell is netlisted with its own folder ahead of this one |

Do not edit the emitted files. They are committed so that every change of the
design shows in the diff, and they are refreshed from the sized design like this:

    make size schematics      # emits into build/xschem
    make refresh-schematics   # copies build/xschem/*.sch *.sym here; commit them

`make netlist` and `make benches` netlist the committed copies, and sign-off
fails while they differ from a fresh emission. A target of your own
(`make TARGET=targets/mine.tcl ...`) is emitted into
`build/targets/mine/xschem` and netlisted from there, and nothing here
changes. The emission depends on the
design dict alone, so the same dict always gives byte-identical files.

To open a schematic by hand: `xschem --rcfile xschem/xschemrc xschem/duiren_inductor.sch`.

## Band-pass benches

Both benches place `duiren_bandpass.sym`. Until the band-pass layout exists, sign-off cannot run them on the extracted cell, so you run them on the schematic:

    signoff sim signoff/duiren.toml bandpass_ac --schematic --corner tt
    signoff sim signoff/duiren.toml supply --schematic --corner tt

`make sim` runs both decks at tt with plain ngspice.

In bandpass_ac, f0 is the frequency of the peak of |V(out)/V(in)|, taken as the vertex of a parabola through the three highest points of the sweep, in dB against log10 of the frequency. Each -3 dB edge is the first point on its side of the peak that lies more than 10*log10(2) dB below it, interpolated linearly with the point before. bw_mhz is the distance between the edges and q is f0/bw. An instance whose highest point is an end of the sweep, or whose edge lies outside it, prints no figure, and the deck then prints an error that fails the run in `make sim` and in sign-off. The offset instances need a peak only.

Every input sits at V(vcm) of its own instance, as the cell will be driven. Ein copies the voltage of that instance's `vcm` pin, and Vin adds the offset and the AC input on top. Neither bench runs a noise analysis, and no noise of this input path enters a figure. Note that in a `.noise` run Ein would copy the noise of the replica at `vcm` into `in`. A noise bench that reuses this input must filter `vcm` or count that noise on purpose. In supply, the DC current that the input drives through RF (about 0.3 uA at tt) comes from Ein and is not part of idd_ua.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| f0_mhz | 5.099 | 3.892 | 6.450 |
| gain_db | -12.48 | -11.89 | -12.68 |
| q | 0.423 | 0.431 | 0.408 |
| bw_mhz | 12.05 | 9.03 | 15.80 |
| f0 at codes 0 and 7 (MHz) | 3.109, 7.121 | 2.412, 5.399 | 3.884, 9.053 |
| f0 at code 4 with +50 mV and -50 mV (MHz) | 4.923, 5.257 | 3.784, 3.991 | 6.165, 6.698 |
| idd_ua (code 7) | 87.99 | 91.14 | 84.59 |
| idd_nominal_ua | 51.46 | 53.42 | 49.45 |

These are `signoff sim` runs on the schematic at commit c405113 (25 December 2026). The 30 mismatch samples of the same run at tt gave f0_mhz from 4.992 to 5.232 MHz, with sigma/mean 0.0121. Over all eleven corners, the supply runs of the same commit gave the largest idd_ua at fs_hot, 91.39 uA at code 7.

## THD and dynamic-range benches

Both benches place one instance of `duiren_bandpass.sym` and take codes 0, 4
and 7 in turn by `alterparam` and `reset` of the code sources. Three
instances in one transient run would all step at the period of code 7 for the
length of code 0, so one instance is cheaper. The input sits at V(vcm) of the
instance, as in bandpass_ac. In bandpass_dr, Ein copies V(vcm) through a
noiseless 1 GOhm and 1 uF low-pass, so that no noise of the vcm replica
reaches `in`.

For each code the deck finds f0 and the peak gain by an AC sweep from 1 MHz
to 30 MHz at 200 points a decade, with the parabola of bandpass_ac. THD is
taken from a transient run at f0 with a maximum step of T/128. The first six
periods are skipped, and the next four are resampled to 256 points, so
harmonic h sits at bin 4h. Harmonics 2 to 9 are taken by a rectangular DFT
against the fundamental. The plan in the architecture names 20 skipped
periods, 16 kept periods and T/256. On the extracted cell at tt, THD at
60 mV with 4 skipped periods, 8 kept and T/128 was within 0.16 % of the
figure with 20, 16 and T/512 at codes 0 and 7 (2.1770 % against 2.1739 %,
0.52207 % against 0.52125 %, hand runs of ngspice on the extracted netlist
of the sign-off run below). Six skipped periods were chosen because the
start-up of a stand-in with a filter Q of 2.25 needed them.

| Step of bandpass_dr | Setting |
| --- | --- |
| Noise | `noise v(out) vin dec 50 10k 1g 1`, vn_out is onoise_total from 10 kHz to 1 GHz |
| Noise check | every integrated term is written to `noise_terms_codeN` in the run folder, and a term that is NaN, negative or no number fails the run |
| vn_in | vn_out over the peak gain |
| a5 scan | 60, 80, 110, 150, 200, 270, 360, 480, 640, 850 and 1000 mV, up to the first point over 5 % |
| a5 bisection | three steps between that point and the one below, then interpolation in log THD against log amplitude |
| Dynamic range | 20*log10(a5/sqrt(2)/vn_in) |

THD at code 0 can rise past 5 % and fall again at large amplitude, so a5 is
the first crossing from below. If THD stays under 5 % up to 1 V, a5 is taken
as 1 V, which reads low, and the deck prints a note. If THD at 60 mV is
already over 5 %, a5 lies below 60 mV. The deck then prints a5 as 60 mV and
the dynamic range computed with it, which is an upper bound, with a note,
but only where that bound is under 50 dB. Otherwise the bound decides
nothing and the run fails. Any failed measure, a peak outside the sweep or a
bad noise term prints an error and no figure.

Note that the figures of bandpass_dr leave out the thermal noise of every
res_xhigh_po_0p35 bar in the cell. ngspice gives the body of that kit device,
a voltage-dependent behavioural resistor, no noise, and counts only its end
resistances. This covers the bias filter bars RP and RN and also RF. The
bench cannot reach these bars inside the extracted cell. In a hand run on
the extracted netlists of the sign-off run below, with every bar replaced by
a plain resistor of the kit's value at the corner, the dynamic range at code
0 fell from 53.52 to 52.08 dB at tt, from 51.97 to 50.82 dB at ss_cold and
from 52.31 to 50.99 dB at ff_cold. The bars RP and RN alone took 1.10 dB at
tt and 0.90 dB at ss_cold of this, and RF the rest. So the printed dynamic
range reads 1.2 to 1.5 dB high.

### Figures on the extracted cell

These come from `signoff sim signoff/duiren.toml bandpass_thd bandpass_dr
--corner tt,ss_cold,ff_cold,ss_hot,ff_hot --samples 0 -j 3` after `make all`,
at commit 704f8fd, on three cores. The command took 63 s in all.

| Corner | thd_code0_pct | thd_code4_pct | thd_code7_pct | dr_code0_db | dr_code4_db | dr_code7_db | a5 at code 0 (mV) | vn_in at code 0 (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.183 | 0.955 | 0.521 | 53.52 | 56.77 | 59.45 | 132.96 | 198.29 |
| ss_cold | 2.345 | 0.962 | 0.510 | 51.97 | 55.61 | 58.45 | 124.58 | 221.93 |
| ff_cold | 2.731 | 1.183 | 0.644 | 52.31 | 55.58 | 58.20 | 106.77 | 183.08 |
| ss_hot | 1.719 | 0.765 | 0.422 | 55.05 | 58.25 | 60.94 | 167.95 | 209.91 |
| ff_hot | 1.908 | 0.906 | 0.515 | 55.63 | 58.39 | 60.82 | 150.31 | 175.70 |

Code 0 is the worst code at every corner, in both benches. The thd row
(5 % at most) is met with 2.73 % at ff_cold, and the stretch row thd_low
(1 %) is missed at every corner. The dynamic_range row (50 dB at least) is
met with 51.97 dB at ss_cold as printed, with about 50.8 dB once the
bars' noise is counted by hand, and with about 50.5 dB once the bars also
follow the kit's temperature coefficients (the project README, section
Pins of duiren_bandpass). A run of bandpass_thd took 3 to 4 s per
corner and a run of bandpass_dr 25 to 29 s, with three runs side by side.
The six other corners were not run.
