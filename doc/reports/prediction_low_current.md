# Prediction of L at low current and cold

The sizing engine predicts L and Q at 1 MHz of `duiren_inductor` from its small-signal values at each corner and code, and the Verilog-A model takes the same values. Against the extracted cell its L is low, by 3 to 10 % at code 4 and by 9.6 % (tt) and 13.3 % (ff_cold) at code 0, and the schematic shows about the same. This report compares the engine's small-signal values with the simulator's own at tt and ff_cold, codes 0 and 4, and finds the cause. Nothing in the engine was changed, because the fix would change the committed sizes (section Why the engine was not changed).

## Runs

Every run was made on 25 December 2026 at commit 28123c2. The simulations ran in ngspice 45 with one thread each, and they and `make size` ran on cores 4 to 7. The decks and scripts of runs B to D lie outside the repository and are not committed.

| Run | What it gives |
| --- | --- |
| A | `signoff sim signoff/duiren.toml operating_point --schematic --corner tt,ff_cold -j 2 --out /tmp/lprobe/op`, the operating point deck of the schematic at code 4 |
| B | The decks of run A copied outside the repository, with the code pins driven at code 0 or code 4, a 1 A AC current into `ind` at 1 MHz for L and Q, and `let` and `print` of the simulator's own figures of every device (ID, gm, gds, gmbs, the capacitance matrix with cgso, cgdo and cgbo, and the junction capacitances capbd and capbs) |
| C | One deck a point with a single pfet_g5v0d10v5 finger of 4 um and one of 16 um, both at L 8 um, at the VSG and VDS of stage B's diode from run B, and a 16 um finger at MB1's VDS |
| D | The engine in tclsh on the committed target, with `duiren::sizing::predict` at the four points and the simulator's values of run B put into its small-signal dict one group at a time |
| E | `make size` before and after, with `build/sizing/design.tcl` compared by `cmp` |

The decks of run B must keep the kit's settings of `.spiceinit` (`set ngbehavior=hsa` and `set ng_nomodcheck`), which signoff gives its own runs. Without them the same deck gives other currents, for example I1 of 9.63 uA in place of 8.75 uA at tt and code 4.

The schematic carries no wiring capacitance, so the L of run B is compared with the engine's L without the target's wiring allowance (`wiring_ff` of x 136 fF, ind 75 fF and xi 22 fF). With the allowance, the engine's L lies 2.8 %, 8.2 %, 7.2 % and 13.8 % below the schematic's at tt code 4, tt code 0, ff_cold code 4 and ff_cold code 0. The last figure is the -13.8 % that the Verilog-A model gave on the schematic (the report Verilog-A model against the extracted cells, section Other runs).

## The small-signal values

Each cell gives the engine's value, the simulator's value of run B, and the engine's error against the simulator. Currents are in uA, transconductances in uS and output conductances in nS.

| Point | I1 | I2 | gm1 | gm2 | gmb2 | gds1 | g_x (MB1) | gds2 | g_ind (MB2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, code 4 | 9.388, 8.746, +7.3 % | 20.65, 19.88, +3.9 % | 57.05, 55.00, +3.7 % | 154.8, 151.5, +2.2 % | 41.08, 40.30, +1.9 % | 29.91, 28.31, +5.6 % | 222.3, 210.5, +5.6 % | 88.36, 83.72, +5.5 % | 168.4, 161.3, +4.4 % |
| tt, code 0 | 3.998, 3.564, +12.2 % | 8.795, 8.178, +7.5 % | 36.14, 33.77, +7.0 % | 96.54, 92.30, +4.6 % | 26.85, 25.79, +4.1 % | 16.04, 14.50, +10.7 % | 128.4, 119.2, +7.7 % | 42.67, 39.55, +7.9 % | 81.20, 76.68, +5.9 % |
| ff_cold, code 4 | 9.379, 8.330, +12.6 % | 20.63, 18.80, +9.7 % | 71.06, 66.70, +6.5 % | 194.4, 184.9, +5.2 % | 50.61, 48.33, +4.7 % | 31.63, 28.83, +9.7 % | 260.2, 240.0, +8.4 % | 96.64, 87.78, +10.1 % | 163.1, 148.0, +10.2 % |
| ff_cold, code 0 | 3.995, 3.347, +19.4 % | 8.789, 7.605, +15.6 % | 45.09, 40.59, +11.1 % | 121.8, 111.4, +9.4 % | 32.97, 30.34, +8.7 % | 17.10, 14.81, +15.5 % | 153.4, 136.8, +12.1 % | 48.97, 42.87, +14.3 % | 78.79, 69.83, +12.8 % |

The product gm1*gm2 is 6.0 %, 11.9 %, 12.0 % and 21.5 % high in the same order. The gate-line figures (gm of MB1, MB2, MQ and MD2) are high by similar amounts, and gm of stage B's diode is within 1.7 %.

The capacitances agree. C1, c_x, c_xi and c_ind from the simulator's matrices with their overlaps, summed as the engine sums them, lie within 0.15 % of the engine's at all four points (C1 2.093 pF at tt and code 4 in both). The engine leaves out the junction capacitances, which the simulator gives as 18 to 21 fF at `x` (mostly the drain of MB1) and 11 to 14 fF at `ind`.

The tables themselves are exact enough. Read at the simulator's own current density, VDS and VSB, the engine's tables give gm/ID of M1 and M2 within 0.3 %, gmb/gm of M2 within 0.2 %, VGS within 1.5 mV and gm/ID of MB1 within 0.3 % of run B at every point. The table range, the interpolation and the table length (8 um, as drawn) are therefore ruled out.

## Where the L error sits

Starting from the engine's dict without wiring, run D replaced the conductances (every gm, gmb and gds, with the gate-line figures), then the capacitances, then added the junctions. The last column but one is the two-node admittance of `x` and `ind` built from the simulator's values with the full charge matrices of M1 and M2, which the engine takes as reciprocal.

| Point | Engine without wiring | Simulator's conductances | And its capacitances | And the junctions | Full charge matrices | Schematic (run B) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, code 4 | 288.18 uH, Q 2.480 | 303.05 | 302.97 | 304.57, Q 2.392 | 308.67, Q 2.524 | 308.80 uH, Q 2.524 |
| tt, code 0 | 622.26 uH, Q 1.621 | 672.73 | 672.59 | 674.41, Q 1.507 | 694.96, Q 1.596 | 695.07 uH, Q 1.596 |
| ff_cold, code 4 | 192.92 uH, Q 2.982 | 214.09 | 214.04 | 215.16, Q 2.826 | 217.22, Q 2.976 | 217.35 uH, Q 2.974 |
| ff_cold, code 0 | 436.12 uH, Q 2.011 | 509.82 | 509.70 | 511.45, Q 1.810 | 523.06, Q 1.915 | 523.16 uH, Q 1.915 |

The two-node admittance with the full matrices gives the schematic's L within 0.06 % and its Q within 0.1 %, so these terms account for the whole error. In points of the schematic's L:

| Point | Engine's L error | From the conductances | From the junctions | From the non-reciprocal charges |
| --- | --- | --- | --- | --- |
| tt, code 4 | -6.7 % | 4.8 | 0.5 | 1.3 |
| tt, code 0 | -10.5 % | 7.3 | 0.3 | 3.0 |
| ff_cold, code 4 | -11.2 % | 9.7 | 0.5 | 1.0 |
| ff_cold, code 0 | -16.6 % | 14.1 | 0.3 | 2.2 |

The conductances carry the L error, and every one of them is high because the bias currents are high. The non-reciprocal charges of M1 and M2 come next. For example, M1's drain charge follows its gate with -94 fF (cdg at tt and code 4) where the engine takes its Cgd of 5 fF. In the gyrator's admittance such a term appears as a negative conductance at `ind`, so the full matrices raise Q by 5 to 6 % and, because Q is low, L by 1 to 3 %. It is largest at code 0, where Q is lowest. Today it partly cancels the Q error of the currents.

## The bias currents

I1 is the current of MB1, five pfet fingers of 16 um on pbias_f, which mirror the units of stage B's diode, each 4 um wide. The engine reads both from the pfet table of 16 um fingers and takes I1 as the unit ratio times stage B's current. In the kit's model, at L 8 um, a 16 um finger lies in the width bin from 15 to 20 um and a 4 um finger in the bin from 3 to 7 um. The 4 um finger has a |VTH| 17 to 18 mV lower (0.997 against 1.015 V at tt, 1.085 against 1.102 V at ff_cold), so it carries more current per um at the same VSG. Run C gives that ratio at each point, and run B the rest.

| Point | I1 error | 16 um over 4 um per um at the diode's VSG | MB1's VDS against the diode's | Stage A, the nfet mirrors and the switches | gm/ID of MB1 |
| --- | --- | --- | --- | --- | --- |
| tt, code 4 | +7.3 % | 0.911 | 0.990 | 1.033 | 8.7 |
| tt, code 0 | +12.2 % | 0.855 | 0.997 | 1.046 | 12.3 |
| ff_cold, code 4 | +12.6 % | 0.882 | 0.986 | 1.021 | 10.1 |
| ff_cold, code 0 | +19.4 % | 0.820 | 0.991 | 1.031 | 14.5 |

The width bin sets the error. The mirrors of stage A and the nfet legs, which sit at a higher VDS than their diodes, give 2 to 5 % more current than the unit ratio and take back part of it. I2 comes through MQ, whose VDS is 2.2 to 2.35 V against MB1's 0.79 to 1.05 V, so I2/I1 is 2.26 to 2.29 in run B against the 2.2 of the finger ratio, and I2 is less wrong than I1.

The error grows at low current and cold because a fixed offset of VSG moves the current by about gm/ID times the offset. The ratios of the table correspond to an offset of 10.7, 12.7, 12.5 and 13.7 mV, nearly constant, while gm/ID of the mirror rises from 8.7 at tt and code 4 to 14.5 at ff_cold and code 0, where the devices sit nearest weak inversion. Code 0 and code 4 use the same 13 units of stage B and differ only in stage A's current, so code 0 runs stage B at less than half the current density. The same mechanism explains the larger error at -40 C of the sizing guide's section Prediction against the extracted cell.

## Why the engine was not changed

The fix is to read stage B's diode units (and stage A's units and MAO, which cancel) from a table of the 4 um finger, and to take each leg's current from the diode's VSG at the leg's own VDS rather than from the unit ratio. The solver and the prediction share the operating point, so the fix moves the sizing at tt and code 4 too, and the committed design would change.

Run D shows how far. With I1 and I2 scaled to run B's at tt and code 4 (by 0.932 and 0.962, a probe and not the fix), Vov1 of the committed M1 of four fingers falls from 0.301 V to 0.290 V, under the target's 0.3 V, and the committed design's L at tt and code 4 rises from 300.1 to 314.1 uH. The engine's core solver at core and mirror L of 8 um then chooses M1 with three fingers, M2 with two and C1 with 5.3 um fingers, against four, twelve and 18.1 um. Adding the non-reciprocal charges alone would raise L at tt and code 4 by about 1.3 %, which moves C1 by several steps of its 0.05 um grid. Either change therefore changes `design.tcl`, and neither was made.

## Other findings

- The schematic's own Vov1 at tt and code 4 is 0.289 V (VGS 1.088 V, VTH 0.799 V in run A and in the report Operating point of duiren_inductor), under the target's `vov1_min_v` of 0.3 V. The engine's 0.301 V holds only with its high I1.
- The sizing guide (section Known limits) gives 1.4 % in Q for the full capacitance matrices against reciprocal ones, from an earlier sizing. At the committed sizing the difference is 5.0 to 5.6 % in Q and 1.0 to 3.0 % in L at these four points.
- The junction capacitances that the engine leaves out add 0.3 to 0.5 % to L.
- The README's I1 of 3.56 uA at tt and code 0 agrees with run B (3.564 uA), and its 8.75 uA at tt and code 4 with 8.746 uA.

## What was changed and what was not run

No source, test or committed view was changed, only this report and two sentences of the sizing guide. `make size` after the runs wrote a `build/sizing/design.tcl` identical to the one of `make all` before them (`cmp`), and the same held for `prediction.tsv`, `lossy_inductor.tsv` and `report.md`.

- The comparison covers tt and ff_cold at codes 0 and 4 on the schematic. The other corners, codes and the extracted netlist were not run in this way.
- No table of the 4 um pfet was made, and the fix was not written or run through `make size`. The probe of scaled currents stands in for it.
- `make model-compare`, the one-off comparison at code 0, inductor_ac and `tclsh tests/all.tcl` were not run, because nothing that they test was changed.
