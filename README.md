# Duiren

Duiren sizes gyrator-C active inductors on SKY130 and builds tunable band-pass filters from them. The inductor is the MOSFET-only grounded inductor of the paper on a MOSFET-based parallel inductance simulator. Two thick-oxide NMOS transconductors and a grounded MOS capacitor make the gyrator, and a mirror from an external 2 uA reference biases it from a 3.3 V supply. The inductor cell is drawn in Magic, checked in DRC and LVS, extracted, and simulated over the eleven sign-off corners. The band-pass cell is drawn around it with RF and CF, checked in DRC and LVS, extracted, and held to every row of the specification over the corners: centre frequency, mismatch, supply current, THD and dynamic range.

## State of the project

| Cell | Contents | State |
| --- | --- | --- |
| `duiren_inductor` | Grounded inductor with the 3-bit tuning code, `vcm` replica, filtered bias | Sized by the engine from `targets/bandpass_5mhz.tcl`, laid out, clean in DRC, LVS and extraction, L and Q predicted within 10.1 % and 6.1 % of the extracted cell at every corner (the inductor_ac runs of `signoff sim` at each corner on 25 December 2026, in the sizing guide, section Prediction against the extracted cell) |
| `duiren_bandpass` | Band-pass filter built on the inductor, RF (xhigh_po) and CF (MIM) | Laid out around the inductor, clean in DRC, LVS and extraction (see Layout). On the extracted cell at tt and code 4, f0 is 4.79 MHz, the peak gain -12.6 dB and the filter Q 0.42, and the supply current at code 7 is at most 90.1 uA over the corners (`signoff sim` runs of 25 December 2026, below). THD at 60 mV is at most 2.73 % and the dynamic range at least 51.97 dB at every corner and code, 50.80 dB with the noise of the xhigh_po bars, which ngspice leaves out, and 50.53 dB when the bars also follow the kit's temperature coefficients, which ngspice drops too (below) |

The open items stand in `signoff/pending`, one row each. Until that list is empty, sign-off ends SIGNOFF OPEN and no release is cut. The sizing engine is described in `doc/sizing.md`, the device tables that it reads in `doc/characterisation.md`, and the first hand sizing of the inductor in `doc/hand_sizing.md`.

## Pins of `duiren_inductor`

| Pin | Direction | Description |
| --- | --- | --- |
| vdd | supply | 3.3 V, which codes 6 and 7 need in full |
| vss | supply | Ground and substrate |
| ind | inout | Inductor terminal |
| vcm | output | DC level of the inductor terminal, from a replica of M1 |
| iref | input | Reference current, 2 uA into the pin |
| code0, code1, code2 | input | Tuning code, 3.3 V logic, code = 4*code2 + 2*code1 + code0, nominal code 4 |

Every code from 0 to 7 is a setting that you may select on a 3.3 V supply, and the figures of this README and of the datasheet hold on 3.3 V only. The highest codes fail as the supply falls, because MB1, the p-channel source of I1 into node x, leaves saturation: node x sits at V(ind) plus VGS of M2. On 3.0 V at ff_hot, code 7 loses 14 % of its L and 43 % of its Q (2.40 to 1.38) and code 6 4.7 % of its Q, and at fs_hot the inductor at code 7 is mostly resistive (Q 0.31 against 2.18 on 3.3 V). At ff_hot the Q at code 7 is 2.32 on 3.2 V and 2.09 on 3.1 V. These figures are from the runs run2_ff_hot_3v0, run5_ff_hot_vdd_sweep, run6_hot_3v0 and run9_hot_reference (fs_hot on 3.3 V) at commit def2d47 on the extracted cells (report Crossings of the transistor and passive corners, section The inductor at code 7 on a 3.0 V supply).

Each step of the code raises both bias currents of the gyrator by 20 to 31 %, and I1 runs from 3.56 uA at code 0 to 16.9 uA at code 7 (an operating point of the committed schematic at tt, 25 December 2026), so L at 1 MHz falls and the centre frequency of a band-pass rises with the code. Tie every code pin to vdd or vss, because an open pin leaves its switch undefined.

## Pins of `duiren_bandpass`

| Pin | Direction | Description | Place in the layout |
| --- | --- | --- | --- |
| in | input | Filter input, DC level at `vcm` | Bottom edge, metal3 |
| out | output | Filter output, the inductor terminal, 100 fF load assumed | Bottom edge, metal3 |
| vcm | output | DC level of the inductor terminal | Bottom edge, metal3 |
| iref | input | Reference current, 2 uA into the pin | Bottom edge, metal3 |
| code0, code1, code2 | input | Tuning code, as on the inductor | Top edge, metal3 |
| vdd | supply | 3.3 V, which codes 6 and 7 need in full | Top edge, metal1 on the N+ ring |
| vss | supply | Ground and substrate | Bottom edge, metal1 on the P+ ring |

Drive `in` from a stage whose DC level is V(vcm) of the same cell, because RF carries any DC offset into the inductor and moves its bias. On the extracted cell, 50 mV of offset at code 0 moves f0 by -11 % (input above `vcm`) and +8 % (below) at tt, and by -14 % and +10 % at ff_cold. At code 4 it moves f0 by -3.5 % and +3.1 % at tt. The benches drive `in` from a copy of the cell's own `vcm`. `vcm` is the drain of a diode-connected replica, so it can source no current of note, and a buffer must copy it to the driving stage.

The band-pass passes from `in` to `out` with a peak gain of about -12.6 dB at tt and code 4, because RF and the inductor's own conductance divide the input. Its figures on the extracted cell, from `signoff sim signoff/duiren.toml supply bandpass_ac -j 6 --samples 0 --corner C,...` at every corner and `signoff sim signoff/duiren.toml bandpass_ac --corner tt` with 30 mismatch samples, on 25 December 2026:

| Figure | tt | Least over the corners | Greatest over the corners |
| --- | --- | --- | --- |
| f0 at code 4 (MHz) | 4.79 | 3.64 (ss_hot) | 6.11 (ff_cold) |
| f0 at code 0 (MHz) | 2.92 | 2.25 (ss_hot) | 3.71 (ff_cold) |
| f0 at code 7 (MHz) | 6.69 | 5.06 (ss_hot) | 8.55 (ff_cold) |
| Peak gain at code 4 (dB) | -12.6 | -14.8 (ss_cold) | -10.1 (ff_hot) |
| Filter Q at code 4 | 0.42 | 0.37 (ff_hot) | 0.47 (ss_cold) |
| Bandwidth at code 4 (MHz) | 11.3 | 8.5 (ss_hot) | 14.9 (ff_cold) |
| Supply current at code 7, `iref` included (uA) | 87.9 | 85.5 (sf_cold) | 90.1 (fs_hot) |
| Supply current at code 4 (uA) | 51.4 | 49.9 (sf_cold) | 53.0 (fs_hot) |
| f0 at code 4 over 30 mismatch samples (MHz) | 4.64 to 4.92, sigma/mean 1.45 % | | |

THD and the dynamic range come from the benches bandpass_thd and bandpass_dr at codes 0, 4 and 7 at every corner, each printing the worst code. The dynamic range is 20*log10(a5/sqrt(2)/vn_in), with a5 the input amplitude where THD first rises past 5 % and vn_in the output noise from 10 kHz to 1 GHz over the peak gain. The input's DC drive passes through a noiseless low-pass, so the noise of `vcm` does not reach `in`. In the sign-off run of 25 December 2026 that preceded the clean-clone CI of the same sources:

| Figure | Worst | Where | Row |
| --- | --- | --- | --- |
| THD at 60 mV peak | 2.73 % | ff_cold, code 0 | 5 % at most (1 % stretch, missed at code 0 at every corner) |
| Dynamic range as signed off | 51.97 dB | ss_cold, code 0 | 50 dB at least |
| Dynamic range with the bars' noise | 50.80 dB | sf_cold, code 0 | 50 dB at least |
| Dynamic range with the bars' noise and temperature coefficients | 50.53 dB | sf_cold, code 0 | 50 dB at least |

ngspice gives the body of the kit's res_xhigh_po_0p35 no thermal noise, because the model writes it as a voltage-dependent resistor, so the signed-off dynamic range leaves out the noise of the bias filter bars RP and RN and of RF. `tclsh xschem/tb/bar_noise.tcl build/signoff/duiren/spec/bandpass_dr OUT` reruns each corner of sign-off's bandpass_dr deck with every bar replaced by a plain resistor of its value at the run's resistor corner. It took 1.15 to 1.82 dB off the figure at every corner, which leaves 0.80 dB over the row at the worst. ngspice also drops the kit's temperature coefficients of the bar (tc1 near -2.5e-3 per kelvin for the body), so in every signed-off run the bars keep their value at the models' nominal 25 C, 15 % below the value that the kit means at -40 C and 28 % above it at 125 C. The test bar_noise-3.1 holds this. With `--temperature`, bar_noise.tcl makes each bar its body and its heads in series under the kit's own temperature models (bar_noise-3.2 compares them with a hand calculation). That took 0.93 to 1.63 dB off the signed-off figure, to 50.53 dB at the worst (sf_cold, code 0). Both reruns were made on 25 December 2026 at commit 592c710, on the bandpass_dr runs of the sign-off run at commit 4719a74 that the datasheet names as run A. THD was not rerun with the temperature coefficients. The trial over the coded bias and these benches stand side by side in `doc/reports/trial_tuning_code.md`.

The specification binds f0 to 4 to 6 MHz at tt only, where the mismatch samples hold it too. The filter barely selects (a Q near 0.4), and the sizing guide's section Selectivity explains why a Q of 1 is out of reach with the THD and dynamic-range rows held.

## Monte Carlo at tt

`make mc` runs the benches bandpass_ac and inductor_ac at tt on the extracted cells with mismatch samples, through `signoff sim --samples`. It takes 200 samples of each bench unless you give `SAMPLES=N`, and the draw is fixed by signoff's seed, `SEED=0` unless you give another. Three runs go side by side (`MC_JOBS=3`). It writes `doc/reports/monte_carlo.md` with the mean, sigma and sigma/mean of f0, the peak gain, L and Q, the worst samples and a histogram of f0 (`doc/reports/monte_carlo_f0.svg`). `make mc-report` writes the report again from the last run in `build/mc/`. The report fails, and nothing is written, when a sample is missing or unparsed or when its figures disagree with what `signoff sim` printed. `make mc` also fails, after writing the report, when `signoff sim` does not exit 0. It is not part of CI, because 200 samples of both benches took 11 to 15 min on three cores.

The run of `make mc` on 25 December 2026 at commit 8070773 (200 samples, seed 0, 10.8 min) gave these figures, which the committed report holds. An earlier run at commit 50b7596 (14.9 min) gave the same figures to every printed digit. f0 and the peak gain are those of `duiren_bandpass` at code 4, and L and Q those of `duiren_inductor` at code 4 and 1 MHz.

| Figure | Mean | Sigma | Sigma/mean | Least | Greatest |
| --- | --- | --- | --- | --- | --- |
| f0 (MHz) | 4.7845 | 0.05666 | 1.184 % | 4.6414 | 4.919 |
| Peak gain (dB) | -12.562 | 0.3052 | 2.430 % | -13.415 | -11.652 |
| L (uH) | 319.9 | 7.087 | 2.215 % | 302.2 | 341.01 |
| Q | 2.2932 | 0.02258 | 0.985 % | 2.2399 | 2.3427 |

The stretch row centre_frequency_sigma (sigma/mean of f0 at tt, at most 0.03) is met with 0.0118 over the 200 samples, and every sample lies inside the 4 to 6 MHz of centre_frequency_mismatch. The spread of f0 is about half that of L, as f0 = 1/(2*pi*sqrt(L*C)) leads you to expect (1.11 % from L alone). An earlier figure of 30 inductor samples, 0.8 % in L and 0.7 % in Q at 1 MHz, is not reproduced. The first 30 samples of this run give 2.34 % and 1.05 %, worked from their run logs, and 30 samples of inductor_ac on the schematic with seed 0 give 2.2 % and 1.0 % (`signoff sim signoff/duiren.toml inductor_ac --corner tt --samples 30 --schematic`, on the same day).

## Verilog-A model

`models/lossy_inductor.va` is a small-signal model of `duiren_inductor` between `ind` and `vss`, for system simulation in place of the transistor netlist. It holds gm1 and gm2 as transconductors around the integrating node x, the conductances that set the series and parallel loss, the capacitances of both nodes and a lag of gm1. The model is linear, so `ind` sits at 0 V in it and not at V(vcm).

| Parameter | Unit | Meaning |
| --- | --- | --- |
| gm1 | S | M1, senses v(ind) and draws its current out of x |
| gm2 | S | M2, returns gm2*(v(x) - v(ind)) into `ind` |
| c1 | F | Every capacitance from x to `vss`, C1 included |
| c_xi | F | Capacitance from x to `ind` (Cgs of M2, Cgd of M1) |
| c_ind | F | Capacitance from `ind` to `vss` |
| g_x | S | Conductance at x, which puts g_x/(gm1*gm2) in series with L and sets the pole of x with c1 |
| g_ind | S | Conductance at `ind` beside gm2 (gmb and gds of M2, gds of MB2) |
| tau_gm1 | s | Time constant of a first-order lag of gm1, 0 for none |

`make models` compiles it with OpenVAF into `build/models/lossy_inductor.osdi`, and `make all` does so too. The target fails when openvaf is not on the PATH or the compile fails, and a failed compile leaves no `.osdi` behind. ngspice loads the compiled model with `osdi build/models/lossy_inductor.osdi` in its `.spiceinit` (or `pre_osdi` in a control block), and an instance then reads as follows:

    .model duiren_lossy lossy_inductor gm1=5.705e-5 gm2=1.548e-4 c1=2.376e-12 c_xi=7.1e-13
    + c_ind=3.743e-13 g_x=6.627e-7 g_ind=4.25e-5 tau_gm1=0
    nind ind 0 duiren_lossy

`make size` writes the parameters of every corner and code into `build/sizing/lossy_inductor.tsv`, one row each, from the small-signal figures of the prediction. The feedback of the filtered mirror gate lines is folded into g_x, c1, g_ind and c_ind at the target frequency. It acts like a conductance from 1 to 10 MHz, and at x it is 1.0 to 1.8 times the gds of M1 and MB1 over the corners and codes, so without it the model's Q at 1 MHz and code 4 reads 4 to 8 % high. With it the model gives the predicted L and Q at 1 MHz. tau_gm1 is written as 0, because the kit's quasi-static device models give M1 no lag beyond the capacitances that the model already holds. A band-pass target adds RF and CF of the corner and the 100 fF load to each row.

### Comparison with the extracted cells

`make model-compare` runs the benches model_inductor and model_bandpass of `signoff/model.toml` with `signoff sim signoff/model.toml model_inductor model_bandpass --corner tt,ss_hot,ff_cold -j 2 --out build/model`. That configuration includes `signoff/duiren.toml`, adds the two benches and loads the compiled model through signoff's `[spice]` osdi list. Both benches run `xschem/tb/model_compare.tcl` on the extracted cells at code 4, with the model on the row of the same corner and code.

| Bench | Cell | Method | Figures |
| --- | --- | --- | --- |
| model_inductor | duiren_inductor | 1 A AC current into the cell's `ind` and into the model, at 1 MHz | l_model_uh, l_cell_uh, l_error_pct, q_model, q_cell, q_error_pct |
| model_bandpass | duiren_bandpass | AC from `in` as in bandpass_ac, and the model behind RF and CF of the corner with the same load, 100 kHz to 100 MHz at 200 points a decade | f0_model_mhz, f0_cell_mhz, f0_error_pct |

The errors are (model - cell) / cell in percent. The judge `xschem/tb/model_judge.tcl` then prints them, with the worst of each figure, and fails when an error is past its tolerance, when a corner or a figure is missing, or when a value cannot be read. The run's command, commit and exit status go into `build/model_run.txt`. `make test` runs `make model-compare` last, and it took about 10 s on two cores.

| Figure at code 4 | Tolerance |
| --- | --- |
| L at 1 MHz | 15 % |
| Q at 1 MHz | 10 % |
| Centre frequency of the band-pass | 10 % |

In the run of `make model-compare` at commit 17db067 on 25 December 2026 (the report Verilog-A model against the extracted cells) the model was within 9.1 % in L, 5.6 % in Q and 6.0 % in f0, all at ff_cold. The model gives the engine's predicted L, which lay 3 to 10 % below the extracted cell's at code 4 over all eleven corners and furthest below at the cold corners, so f0 of the model lay 2 to 7 % high (the same report, section Other runs). The tolerance holds at code 4 only. At code 0 and ff_cold the model's f0 lay 10.4 % above the cell's, past the tolerance, and its L 13.3 % below (the same report, section Other runs).

## Layout

`make layout` draws the cells in Magic with the kit's device generators and writes their GDS and LEF. Sign-off holds the committed LEF in `lef/` equal to a fresh build.

The band-pass cell places the inductor's own layout as the instance x1 and adds a band along its bottom side. CF lies in that band as a row of MIM fingers turned to run along the side, left of the inductor's leftmost bottom pin. Its top plates join `out` on metal4 and its bottom plates are tied to the P+ ring. RF is one xhigh_po bar with a closed ring of its own, in the gap between the bottom pins that lies nearest `ind`. A P+ tap ring tied to `vss` surrounds the band and is closed at the top by the inductor's own ring. The inductor's `ind`, `vcm` and `iref` pins run on through the band on metal3 to the bottom edge, where `ind` becomes `out`. A CF that is too long for one row is split into rows with a tap bar between them.

Where not even one CF finger fits left of the leftmost bottom pin, the band reaches past the inductor's left side by what the finger lacks, and by at least 0.5 um, and the P+ ring closes over that part with a top side of its own. Where no gap between the bottom pins takes RF, the band reaches further left, so that RF lies between CF and the leftmost pin. The layout script prints a line for each of these steps. The committed target needs neither, so its layout and LEF are unchanged.

`make guard-ring` runs the guard-ring rule on the GDS of every cell, and `make test` runs it too. The rule is `layout/check_guard_ring.py`, which runs in KLayout's Python (`$PYTHON_EXE`). It fails unless every transistor (a diffusion crossed by poly, typed by the implant over its gate) lies inside a hole of a closed tap ring of the right type, and every closed ring reaches a label of its own supply through licon, li1, mcon and metal1 to metal3. It prints each ring that it found with the transistors that it guards, and for an open ring the side and the span where it opens. The rule reads the GDS flat, so the band-pass band counts as closed together with the inductor's ring above it.

| Ring | Tap | Guards | Supply label |
| --- | --- | --- | --- |
| P+ | tap under psdm, outside every N-well | NMOS | `vss` |
| N+ | tap under nsdm, inside an N-well | PMOS | `vdd` |

In the run of `make guard-ring` on 25 December 2026, on the layout of commit 094b7d9, both cells passed. Each holds 46 NMOS in its P+ ring and 65 PMOS in its N+ ring. The rule does not ask for a closed ring around a device without diffusion, so the rings around RF and CF are not checked for being closed. Its tests in `tests/guard_ring.test` draw small GDS cases with `tests/cases/guard_ring/make_cases.py` into `build/tests/guard_ring`, because no GDS is committed.

| Cell | Size | Area |
| --- | --- | --- |
| `duiren_inductor` | 270.21 x 79.225 um | 21457 um2 |
| `duiren_bandpass` | 270.21 x 98.525 um | 26667 um2 |

The areas are the figures of `signoff run signoff/duiren.toml --only drc,lvs,pex` on 25 December 2026, on the layout of commit 38acca8, in which both cells passed DRC, LVS and extraction. The sizes are those that the layout scripts print. The band-pass cell is over the 15000 um2 stretch row, because the inductor alone takes 21457 um2. Note that the extracted MIM fingers of CF carry W and L exchanged against the schematic, because the fingers are turned. LVS compares their area. The kit's model gives the same capacitance either way, and only its plate resistance changes, from 0.02 to 0.08 ohm a finger.

A target of your own that sets `f0_mhz` draws the band-pass cell too. With `TARGET=targets/mine.tcl`, `make layout` then writes both cells into `build/targets/mine/`, and `make TARGET=targets/mine.tcl lvs` checks both. An inductor target draws the inductor alone, because it has no band-pass to draw.

For the MIM case `tests/cases/sizing/bandpass_7mhz_mim.tcl` the inductor is only 143.79 um wide, and its leftmost bottom pin (`vcm`) leaves 31.08 um for a CF finger that takes 31.6 um. The band therefore reaches 0.52 um past the inductor's left side. In the run of `make TARGET=tests/cases/sizing/bandpass_7mhz_mim.tcl lvs` on 25 December 2026, on the layout of commit 83561b7, both cells passed DRC, LVS and extraction.

| Cell of the MIM case | Size | Area |
| --- | --- | --- |
| `duiren_inductor` | 143.79 x 110.895 um | 15972 um2 |
| `duiren_bandpass` | 143.98 x 131.765 um | 19020 um2 |

## Tools

You need these on the PATH. The versions are those of the machine that CI runs on.

| Tool | Use |
| --- | --- |
| ngspice 45 | Every simulation, one thread a run |
| OpenVAF | Compiles the Verilog-A model for ngspice |
| xschem | Schematics and testbenches, netlisted in batch mode |
| Magic 8.3 | Layout, GDS and extraction |
| netgen | LVS, called by `signoff` |
| KLayout | DRC, called by `signoff` |
| tclsh 8.6 with tcllib | Build scripts and the project's own tests |
| Debian's python3 with python3-venv | The venv of the derivation tests, with pytest and sympy from PyPI at the versions in `tests/derivation/requirements.txt` |
| Debian's python3-tk | The venv of CACE (`build/cace-venv`), with cace 2.13.0 from PyPI at the versions in `cace/requirements.txt`, which draws its plots through Tk |
| GNU make | The build |
| `signoff` | The project's sign-off command |
| The SKY130 PDK | `$PDK_ROOT/sky130A` (default `/opt/pdk`) |

`signoff run signoff/duiren.toml` judges the built cells against the specification in `signoff/duiren.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`.

## On a fresh machine

Build every view from source and sign off:

    make signoff

Run the project's own tests (the Tcl tests, the sympy derivation of the small-signal equations, the guard-ring rule on both cells, then the comparison of the Verilog-A model with the extracted cells):

    make test

Both make the Python venv of the derivation tests in `build/venv` first, from PyPI at the versions in `tests/derivation/requirements.txt`, because the fault `q_uses_gm2_derivation` of sign-off runs the derivation tests too.

`.ci/run` does both, after installing what it needs, and prints the pending list. A run of `.ci/run` on a clean clone, with an empty HOME and held to two cores by `taskset -c 0,1`, took 25 min 30 s on 25 December 2026 (commit 28123c2), with 796 Tcl tests and 694 derivation tests, while other runs shared the machine's remaining cores. `make test` took most of it, with the user route test's sizing, layout, sign-off and benches of a 7 MHz MIM band-pass, the guard-ring rule on both cells and the model comparison. The specification check took 476 s, most of it in the 30 mismatch samples of bandpass_ac and in bandpass_dr, and the fault check, with its six faults, 126 s. An earlier run at commit 9693af0, with 652 Tcl tests and the machine otherwise idle, took 17 min 10 s. On one core each, bandpass_thd takes 3 to 4 s a corner and bandpass_dr 25 to 29 s a corner on the extracted cell (the bench runs of 25 December 2026 in `xschem/README.md`). `make cace` and `make mc` are not part of CI. They took 1008 s and 18 min 3 s in two runs on two cores (`doc/reports/cace.md`) and 10.8 min on three (`doc/reports/monte_carlo.md`).

## Build steps

| Step | Command | Writes |
| --- | --- | --- |
| Size from the target | `make size` | `build/sizing/design.tcl`, `prediction.tsv`, `bench.spice`, `report.md` |
| Emit schematics | `make schematics` | `build/xschem/` (committed copies in `xschem/`) |
| Netlist | `make netlist benches` | `build/netlist/`, `build/benches/` |
| Layout | `make layout` | `build/layout/`, `build/gds/`, `build/lef/` |
| Compile the Verilog-A model | `make models` | `build/models/lossy_inductor.osdi` |
| Compare the model with the extracted cells | `make model-compare` | `build/model/`, `build/model_run.txt` |
| Check DRC and LVS, and extract | `make lvs` | `build/signoff/duiren/` |
| Run one bench on the extracted cell | `make signoff-sim BENCH=inductor_ac CORNER=tt` | `build/signoff/duiren.sim.inductor_ac/` |
| Extract the wiring capacitance | `make wiring` | `build/wiring.tcl` |
| Characterise the 5 V devices | `make characterise` | `build/char/` (committed copies in `tests/cases/char/`) |
| Simulate at tt | `make sim` | `build/sim/` |
| Write the CACE datasheet | `make cace` | `build/cace/`, `doc/cace/` |
| Plot the tables at tt | `make char-plots` | `doc/char/` |
| Report the operating point | `make op-report` | `doc/reports/operating_point.md` |
| Run the Monte Carlo at tt | `make mc` | `build/mc/`, `doc/reports/monte_carlo.md` and its histogram |
| Run what the datasheet reads | `make datasheet-runs` | `build/signoff/duiren/`, `build/datasheet/` |
| Write the datasheet | `make datasheet` | `doc/datasheet.md`, `doc/datasheet/` |
| Make the venv of the derivation tests | `make venv` | `build/venv/` |
| Sign off | `make signoff` | `build/signoff/duiren/` |

## Datasheet

`doc/datasheet.md` is the datasheet of `duiren_bandpass`. `make datasheet` writes it with `doc/datasheet.tcl` from signoff's `spec/table.md` and `spec/values.csv` of the last sign-off run, from the run logs of the benches in that run, from a run of bandpass_ac at every corner, which sign-off runs at tt alone, and from the curves of four datasheet benches at tt. `make datasheet-runs` makes the three runs (`signoff run signoff/duiren.toml --only spec`, then `signoff sim` into `build/datasheet/corners` and `signoff sim signoff/datasheet.toml` into `build/datasheet/curves`) and records the command, commit, start and exit status of each in `build/datasheet/run.txt`, because signoff's `report.json` holds none of them. Each run takes `DATASHEET_JOBS` cores, two unless you give another number.

| Curve bench | Curve | Codes |
| --- | --- | --- |
| bandpass_response | `|V(out)/V(in)|` from 100 kHz to 100 MHz | 0 to 7 |
| inductor_frequency | L and Q of `duiren_inductor` from 10 kHz to 100 MHz | 4 |
| bandpass_thd_amplitude | THD at f0 against input amplitude, 10 to 600 mV peak | 0, 4, 7 |
| bandpass_noise_density | Output and input-referred noise density from 10 kHz to 1 GHz | 0, 4, 7 |

Each curve bench writes its curve as a text table into its own run folder. `signoff/datasheet.toml` adds these benches to the sign-off configuration, so that `signoff run signoff/duiren.toml` and CI leave them out. The generator draws the curves as SVG into `doc/datasheet/` with the plotter of the characterisation plots (`char/plot.tcl`). It also compares each curve with the figure that a sign-off bench printed at the same corner and code: the peak of the response with f0 and the peak gain of bandpass_ac, L and Q at 1 MHz with inductor_code, THD at 60 mV with bandpass_thd, and the integrated noise density over the peak gain with vn_in of bandpass_dr. The datasheet's section Checks of the curves gives each tolerance and the figures of the last run.

The generator fails, and writes nothing, when a table, a value, a run log, a curve or the record is missing or has a line that it cannot read, when the least or greatest of a row in `values.csv` differs from `table.md`, when a curve disagrees with its sign-off figure by more than the tolerance, or when run E, the curve run, did not exit 0.

The run of `make datasheet-runs` on 25 December 2026 at commit 4719a74, held to two cores by `taskset -c 4,5`, took 693 s. The curve run took 71 s of it, and its bandpass_thd_amplitude alone, with 42 transient runs on one core, took 68 s of that. The sign-off run of the specification took about 9 min and the corner run about 1 min.


`make cace` drives the band-pass and inductor benches with CACE from `cace/duiren_bandpass.yaml` and writes `doc/cace/datasheet.md` with its plots. The templates in `cace/templates/` are xschem testbenches that follow the benches in `xschem/tb/`. They run at the eleven corners of the specification, each with its own temperature and resistor and capacitor corner, which `cace/corners.tcl` writes into `build/cace/corners.lib`. The schematic and the extracted layout each run every parameter, unless `CACE_SCHEMATIC_PARAMETERS` or `CACE_LAYOUT_PARAMETERS` names fewer. The extracted layout is the flat extraction with parasitic capacitance that `signoff extract` writes, and `cace/pex_netlist.tcl` hands it to CACE as its `pex` netlist, so that CACE extracts nothing itself.

The target stops before CACE starts unless ngspice, xschem and Magic are on the PATH and `PDK_ROOT` holds `sky130A`, because CACE waits forever for a missing ngspice. Only exit code 0 of CACE, with every expected result at Pass in its summary, is a pass, because CACE also exits 0 when it cannot read its datasheet. Note that CACE's Typ column is taken over every run, and the datasheet gives the figure at tt in a column of its own.

CACE is not the sign-off, and `signoff run` remains the gate. Where CACE is not available, `make sim` runs the plain ngspice decks at tt. The THD and dynamic-range templates follow the benches bandpass_thd and bandpass_dr at codes 0, 4 and 7, and `tests/cace_templates.test` compares them with hand calculations on stand-in cells. The dynamic range runs on copies of both netlists in which `cace/plain_bars.tcl` has made every xhigh_po bar a plain resistor, so that the bars' noise is counted. `doc/reports/cace.md` records the last run and what it leaves out.

The steps from `make size` to `make wiring`, and `make sim`, take `TARGET=targets/mine.tcl` to size your own target instead of the committed one. It then builds into `build/targets/mine/` and leaves every committed file as it is. The sizing guide (`doc/sizing.md`) describes the target keys, the tolerances and the refusals.
