# Sizing guide

The sizing engine sizes `duiren_inductor` and the RF-CF band-pass around it from a target. It reads the characterisation tables of the 5 V devices, solves the gyrator at tt and the target's tuning code, and predicts L, Q, the headroom of MB1 and a dynamic-range estimate at every sign-off corner. The sized cell then feeds the schematic emitter and the layout.

You run it on the committed target with `make size`, or on your own target with

    tclsh sizing/size.tcl TARGET TABLES OUT

where TABLES is the folder of the characterisation tables (`tests/cases/char` for the committed ones) and OUT the folder that receives the outputs. A refused target, a missing or garbled table, a supply current over the budget or a target out of reach ends the run with exit code 1 and one line on stderr beginning with `size:`. The run on the committed target takes about 20 s.

## The target

A target file is a Tcl script that sets the dict `target`. It is run in a safe interpreter, so it cannot run programs or read files. The dict must hold exactly the keys below.

| Key | Unit | Meaning |
| --- | --- | --- |
| `cell` | | Name of the sized cell (`duiren_inductor`) |
| `l_uh` | uH | L at `frequency_hz`, at tt and the tuning code |
| `q` | | Q at `frequency_hz`, at tt and the tuning code |
| `frequency_hz` | Hz | Frequency at which L and Q are taken, as the inductor_ac bench measures them |
| `f0_mhz` | MHz | Centre frequency of the band-pass at tt and the tuning code |
| `code` | | Tuning code of the sizing, 0 to 7 |
| `c1` | | `moscap` or `mim` |
| `iref_ua` | uA | Reference current, which is also the current of one unit leg |
| `i1_units`, `i2_units` | | Unit legs per code step in I1 and I2 |
| `supply_budget_ua` | uA | Most supply current allowed at code 7, `iref` included |
| `vdd` | V | Supply voltage |
| `rf_kohm` | kOhm | RF of the band-pass |
| `c_load_ff` | fF | Load at `out` |
| `dr_budget_db` | dB | Dynamic-range estimate wanted at every corner and at codes 0, 4 and 7 |
| `core_lengths` | um | Lengths tried for M1, M2 and MR |
| `mirror_lengths` | um | Lengths tried for the mirror devices MD, MN, MP, MB1, MB2 and MBR |
| `vov1_min_v` | V | Least overdrive of M1 at tt and the tuning code |
| `wiring_ff` | fF | Wiring capacitance to ground at `x` and at `ind`, as a dict with the keys `x` and `ind` |

Every number must be finite, and all but `dr_budget_db` and `wiring_ff` must be positive. The code, `i1_units` and `i2_units` must be whole numbers, with at least one leg in I1 and in I2. The lengths must be table lengths (0.5, 1, 2, 4 or 8 um), because the engine does not interpolate in L.

At a tuning code c each mirror carries k = c + 1 steps of its unit legs, so I1 = k * `i1_units` * `iref_ua` and I2 = k * `i2_units` * `iref_ua`. The supply carries I1 twice (MB1 and MBR), I2 once, the unit of MP and `iref` itself. The engine checks this current at code 7 against `supply_budget_ua` before it sizes anything. For the committed target it is 2 * 16 + 32 + 2 * 2 = 68 uA.

## What the engine chooses

Every finger has the width of its table (4 um for the nfet devices, 16 um for the pfet devices), so that no look-up leaves the model bin of the characterisation. Each mirror leg is one finger carrying one unit. C1 is two MOS-cap fingers of L 20 um, or a cap_mim_m3_1 of L 30 um whose summed width is split into the fewest equal fingers of 2 to 30 um, the limits of the kit's Magic generator. A MIM takes its capacitance per area and its fringe at each corner from the kit's parameter file for that corner's capacitor setting in the corner list, as the sign-off decks do.

For each pair of a core length and a mirror length the engine sizes the core at tt and the target's code, in this order.

| Choice | Rule |
| --- | --- |
| M1 fingers | The most fingers, up to 16, that keep Vov1 at `vov1_min_v` or more. M2 has three times as many fingers during this search. |
| C1 finger width | Bisected until L at `frequency_hz` meets `l_uh`, on the rising branch of L against C1, and rounded to 0.05 um |
| M2 fingers | The count, up to 32, whose Q at the target L lies nearest `q`, with C1 sized again for each count |
| CF | Bisected between 0.1 and 50 pF until the peak of the band-pass sits at `f0_mhz`. A peak more than 2 % from it is refused. |

The operating point comes from the tables alone. V(ind) is VGS1, and V(x) is V(ind) plus VGS2 with the body effect of M2. MB1 and MB2 are read at their own VDS.

The engine then estimates the dynamic range at codes 0, 4 and 7 at all eleven corners as 20*log10(0.14*Vov1/vn_out). The output noise vn_out is integrated from 10 kHz to 1 GHz over M1, M2, MB1, MB2, MP, MN, MD and RF, each reaching `out` through its own path. A pair counts only if MB1 keeps VDS above VDS,sat at every corner and code. Among the pairs that meet `dr_budget_db` everywhere, the one with the shortest total length wins. Where none meets it, every pair within 0.5 dB of the best worst-case estimate counts as equal, because the estimate is not finer than that, and the shortest of those wins.

## Outputs

| File | Contents |
| --- | --- |
| `design.tcl` | Device list of the sized cell at the tuning code, read by the schematic emitter and the layout |
| `prediction.tsv` | L and Q at `frequency_hz` and the tuning code at every corner |
| `report.md` | Target against prediction at tt, the transconductances, the devices at tt, every corner at codes 0, 4 and 7, and every pair of lengths tried |

Each file says that it is generated by `sizing/size.tcl` and from which target.

## The committed target

The figures below come from the `make size` run of 25 December 2026 on the committed 5 MHz band-pass target and the committed tables. The engine chose a core L of 4 um and a mirror L of 8 um.

| Figure | Target | Predicted at tt, code 4 |
| --- | --- | --- |
| L at 1 MHz | 300 uH | 300.1 uH |
| Q at 1 MHz | 2.4 | 2.418 |
| Centre frequency | 5 MHz | 5.000 MHz |
| Supply current at code 7 | 100 uA at most | 68 uA |
| Vov1 | 0.3 V at least | 0.305 V |

| Device | Size |
| --- | --- |
| M1 | 2 fingers of 4/4 um |
| M2 | 5 fingers of 4/4 um |
| C1 | 2 fingers of 22.75/20 um MOS-cap, 2.631 pF |
| CF | 2.587 pF |
| MB1 | 5 fingers of 16/8 um |
| MB2 | 10 fingers of 4/8 um |

At tt and code 4, gm1 is 59.89 uS and gm2 141.3 uS (gm1/gm2 = 0.424), and the peak gain of the band-pass is 0.220. Four, five and six M2 fingers give Q of 2.72, 2.42 and 2.17.

Across the corners at code 4, L at 1 MHz runs from 203.6 uH (ff_cold) to 455.4 uH (ss_hot) and Q from 1.92 (ss_hot) to 2.93 (ff_cold).

| Core L (um) | Mirror L (um) | M1 fingers | M2 fingers | Worst DR estimate | Least MB1 headroom |
| --- | --- | --- | --- | --- | --- |
| 2 | 4 | 1 | 3 | 43.7 dB (ff_cold, code 0) | 0.329 V (fs_cold, code 7) |
| 2 | 8 | 1 | 2 | 44.5 dB (ff_cold, code 0) | 0.196 V (fs_hot, code 7) |
| 4 | 4 | 2 | 5 | 44.3 dB (ff_cold, code 0) | 0.295 V (fs_cold, code 7) |
| 4 | 8 | 2 | 5 | 45.8 dB (ff_cold, code 0) | 0.246 V (fs_cold, code 7) |
| 8 | 4 | 4 | 14 | 44.7 dB (ff_cold, code 0) | 0.338 V (fs_cold, code 7) |
| 8 | 8 | 4 | 13 | 46.2 dB (ff_cold, code 0) | 0.280 V (fs_cold, code 7) |

No pair meets the 54 dB budget, nor the 50 dB limit of the dynamic-range row. The worst case of every pair is code 0, where I1 is one unit and Vov1 falls to 0.10 to 0.14 V. The 4/8 um pair lies within 0.5 dB of the best (8/8 um) and is shorter, so it was chosen. At code 4 the estimate is 50.2 to 51.7 dB.

## Prediction against the extracted cell

The table compares `prediction.tsv` with the inductor_ac bench on the netlist that Magic extracted from the layout, with its wiring capacitance, run as `signoff sim signoff/duiren.toml inductor_ac --corner C` for each corner on 25 December 2026. The specification binds the errors at tt, ss_hot and ff_cold to 25 %, and the design target is 10 %.

| Corner | L predicted (uH) | L simulated (uH) | L error | Q predicted | Q simulated | Q error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 300.06 | 306.63 | 2.1 % | 2.418 | 2.313 | 4.6 % |
| tt_cold | 206.45 | 212.83 | 3.0 % | 2.925 | 2.773 | 5.5 % |
| tt_hot | 449.37 | 455.70 | 1.4 % | 1.924 | 1.855 | 3.7 % |
| ss_cold | 208.84 | 215.93 | 3.3 % | 2.916 | 2.755 | 5.9 % |
| ss_hot | 455.40 | 462.71 | 1.6 % | 1.915 | 1.842 | 4.0 % |
| ff_cold | 203.61 | 209.82 | 3.0 % | 2.934 | 2.789 | 5.2 % |
| ff_hot | 442.44 | 448.81 | 1.4 % | 1.934 | 1.868 | 3.5 % |
| sf_cold | 205.77 | 212.39 | 3.1 % | 2.923 | 2.777 | 5.3 % |
| sf_hot | 446.23 | 452.68 | 1.4 % | 1.925 | 1.859 | 3.6 % |
| fs_cold | 207.16 | 213.32 | 2.9 % | 2.927 | 2.762 | 6.0 % |
| fs_hot | 452.43 | 458.61 | 1.3 % | 1.922 | 1.849 | 3.9 % |

The engine predicts L a little low and Q a little high at every corner. The feedback of the mirror gate lines matters here. MB1's Cgd couples `x` into the pbias line, which MP holds only through its own gm against a gate capacitance of about 2 pF, so the line moves and MB1's current follows, which acts as a loss at `x`. Without this term the Q prediction of the same cell was 9 to 12 % high at the three bound corners, and with it 4.0 to 5.2 %. In an ngspice run of the schematic outside the repository, with both gate lines held at AC ground by 1 uF to their supplies, the cell of an earlier sizing gave Q 2.532 at tt, where the engine without the term gave 2.535 and the unchanged schematic 2.395.

## Known limits

The tables cover VDS from 1.0 to 2.5 V. M1's VDS above 2.5 V is read at the 2.5 V rows, and MB1's VDS below 1.0 V at the 1.0 V rows, so MB1's output conductance and VDS,sat are those of 1.0 V. A VSB above 1.5 V, or a current density outside a sweep or below the floor of 1e-6 uA/um, stops the sizing of that pair. The noise of every device is read at VDS 1.65 V and VSB 0 V, although M2 sits at a VSB near 1.1 V. Above 1 MHz the noise density of 1 MHz holds. The MOS-cap is read from the table size with the nearest length, whatever its width.

The dynamic range is an estimate, not the dynamic-range bench. It assumes that HD2 of M1 sets the 5 % level. Its noise part was compared with an ngspice noise analysis of the band-pass trial around the hand-sized inductor at tt, code 4, in the run of the sizing tests of 25 December 2026 (tests sizing-5.2 and sizing-5.3). The totals were 125.0 uV from the engine and 124.4 uV from ngspice, and every device's share agreed within 5 %, except that of M2, which the engine puts 14 % high.

No junction capacitance is counted. Node `x` holds C1, the gate capacitance of M2, Cgd of M1 and of MB1 and the wiring allowance, and node `ind` the gate capacitance of M1, Cgd of MB2 and its own wiring allowance. Cgs of M2 and Cgd of M1 couple `x` to `ind`. The partial capacitances are treated as reciprocal, although the model's are not. In a calculation outside the repository, from the capacitance matrices that ngspice printed at the tt operating point of an earlier sizing, the full matrices changed Q by 1.4 % against reciprocal ones.

The wiring allowance `wiring_ff` is the sum that Magic extracted from an earlier layout of this sizing. After a change that moves the layout, take it again from a new extraction.

The peak of the band-pass is found on steps of 0.77 % in frequency, so the centre frequency lands within about 0.8 % of `f0_mhz` (5.039 MHz for 5 MHz). Where two pairs with the same total length qualify, the one listed first in the target wins.
