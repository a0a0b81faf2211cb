# CACE datasheet run

`make cace` was run once in the worktree of branch bp-cace, held to two cores by `taskset -c 0,1 make cace`, on 25 December 2026 from 13:53 to 14:05 UTC. It took 711 s and exited 0. CACE ran 245 s on the schematic (every parameter) and 463 s on the flat extracted layout (`centre_frequency` alone, one AC run). The datasheet that it wrote is `doc/cace/datasheet.md`, with its plots in `doc/cace/schematic/`.

The column tt of that page was blank in the row of the tuning ratio, because the wrapper took the code rows of inductor_code for a condition. The wrapper was corrected after the run and the page was not written again. At tt the tuning ratio of that run is 4.158, from its `simulation_summary.csv`.

## Typical column

CACE's Typ column is taken over every run of a parameter, across all corners and codes (the median in the code of cace 2.13, with no `calculation` given), so it is not the typical corner. The datasheet gives the run at tt and code 4 in a column of its own. That figure is read from CACE's `simulation_summary.csv`, which rounds to four significant digits.

## Checks against other runs

These were compared by eye and are not held by a test.

| Figure | CACE | Other run |
| --- | --- | --- |
| f0 at tt and code 4, schematic | 5.099 MHz | 5.099 MHz, `signoff sim` on the schematic at c405113 (xschem README) |
| Supply current at fs_hot and code 7, schematic | 91.393 uA | 91.39 uA, the same `signoff sim` runs |
| f0 at tt and code 4, extracted layout | 4.783 MHz | 4.79 MHz, `signoff sim` on the extracted cell (README) |
| Peak gain and Q at tt and code 4, extracted layout | -12.63 dB, 0.428 | -12.6 dB, 0.42 (README) |

## What was not run or covered

- Noise and dynamic range are not in the datasheet. The project's bench bandpass_dr measures them in sign-off, and `xschem/tb/bar_noise.tcl` adds the thermal noise of the xhigh_po bars, which ngspice reads as noiseless and which a template on the cell's own netlist cannot add.
- The THD template is written here after the method of the architecture, at codes 0, 4 and 7. No hand calculation or second simulation checks it.
- On the extracted layout only `centre_frequency` ran. One AC run of the flat extraction with resistance took about 7.5 min, so the band-pass sweeps, supply, THD and their 88 and 33 runs do not fit. The inductor parameters cannot run there, because the flat netlist holds no `duiren_inductor`.
- CACE's hierarchical extraction (`-s layout` and `-s pex`) reads the GDS with the schematic netlist and gives device subcells whose ports do not match their instances, and the operating point then fails with a singular matrix. The flat `rcx` extraction is used instead.
- The plots are drawn by CACE in base SI units, whatever unit the row has. With eleven corners the colours of matplotlib repeat, so tt and fs_hot share one.
