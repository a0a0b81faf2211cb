# CACE datasheet run

`make cace` drives the CACE templates of duiren_bandpass and duiren_inductor on two netlists, the schematic and the extracted layout, and writes `doc/cace/datasheet.md` with its plots in `doc/cace/schematic/` and `doc/cace/pex/`. It was run once at commit 50c44ca on branch cace-work, held to two cores by `taskset -c 6,7 make cace CACE_JOBS=2`, on 25 December 2026 from 15:49 to 16:05 UTC. It took 1008 s and exited 0. CACE ran every parameter on both netlists, 345 s on the schematic and 660 s on the extracted layout, and every expected result passed. A trial of `cace/run_cace.py` with `centre_frequency` and `tuning_ratio` on the extracted layout (28 s, written to `build/cace/trial`) came before it.

It was run again at commit 592c710 on main, held to two cores by `taskset -c 4,5 make cace CACE_JOBS=2`, on 25 December 2026 from 16:27 to 16:45 UTC, after the netlist check below was made to compare each copy with plain bars line by line with the netlist that CACE read. That run took 18 min 3 s and exited 0 (338 s on the schematic, 685 s on the extracted layout), every expected result passed, and `doc/cace/datasheet.md` is its output. Its figures and plots are those of the run at 50c44ca to every printed digit and byte, and only the start times and run times of the datasheet changed.

The earlier run of 25 December 2026 (branch bp-cace, 711 s) ran every parameter but the dynamic range on the schematic and `centre_frequency` alone on the layout. The eight schematic plots of this run are byte for byte those of that run, so the plots that the Duiren datasheet shows, in its section on CACE, are unchanged.

## Netlists

| Netlist | Made by | Holds |
| --- | --- | --- |
| `schematic` | CACE, from xschem | Both cells as drawn in xschem |
| `pex` | `signoff extract` into `build/cace/extracted`, then `cace/pex_netlist.tcl` into `build/cace/netlist/pex` | Both cells extracted flat with their parasitic capacitance, as the sign-off benches simulate them (no wire resistance) |
| `build/cace/plain/schematic/CORNER.spice` | `cace/plain_bars.tcl`, from `build/netlist/duiren_bandpass.spice` | The schematic netlist with every xhigh_po bar a plain resistor of its value at the corner's sheet resistance |
| `build/cace/plain/pex/CORNER.spice` | `cace/plain_bars.tcl`, from the pex netlist | The same for the extracted cells (41 bars, 21 of them in duiren_bandpass) |

`cace/pex_netlist.tcl` takes each cell as signoff extracted it and refuses a cell whose ports differ from the schematic's in name or order, a file with more than one subcircuit, and a cell without its `.ends`. Because the pex netlist is written after the GDS, CACE finds it up to date and extracts nothing itself ("Skipping extraction of pex netlist" in `build/cace/pex.log`). After the run, `cace/run_cace.py` fails the netlist unless the pex netlist is still that of `cace/pex_netlist.tcl`, and unless every copy with plain bars names the netlist that CACE read and holds it line by line, comment lines and bars aside. The tests cace-8.1 and cace-8.2 hold this check, a copy made from an older netlist among them.

## Dynamic range

The template bandpass_dr measures as the testbench bandpass_dr does, one code a run. It finds f0 and the peak gain in an AC run, integrates the output noise from 10 kHz to 1 GHz, and scans the input amplitude at f0 for the first crossing of 5 % THD from below (a5). The dynamic range is 20*log10(a5/sqrt(2)/vn_in), with vn_in the output noise over the peak gain. The template reads the copy with plain bars in place of the cell's own netlist, because ngspice gives the body of the kit's res_xhigh_po_0p35 no thermal noise. The replacement is that of `xschem/tb/bar_noise.tcl`, which now shares it through `xschem/tb/plain_bars.tcl`.

| Figure, worst over codes 0, 4 and 7 and every corner | Schematic | pex |
| --- | --- | --- |
| Dynamic range with the bars' noise | 50.341 dB (sf_cold, code 0) | 50.802 dB (sf_cold, code 0) |
| vn_in at that point | 233.1 uV | 232.5 uV |
| a5 at that point | 108 mV | 114 mV |

The figures are those of the run above, read from each parameter's `simulation_summary.csv`.

## Typical column

CACE's Typ column is taken over every run of a parameter, across all corners and codes (the median in the code of cace 2.13, with no `calculation` given), so it is not the typical corner. The datasheet gives the run at tt and code 4 in a column of its own. That figure is read from CACE's `simulation_summary.csv`, which rounds to four significant digits.

## Checks against other runs

The dynamic range was compared with a second simulation at one point. `signoff sim signoff/duiren.toml bandpass_dr --corner sf_cold` ran at the same commit (52.022 dB without the bars' noise), and `tclsh xschem/tb/bar_noise.tcl build/signoff/duiren.sim.bandpass_dr/spec/bandpass_dr build/cace/bar_noise` reran it with the 21 bars of duiren_bandpass as plain resistors. The other rows were compared with the README's figures of the sign-off runs of 25 December 2026. These comparisons were made by eye from the logs and are not held by a test.

| Figure | CACE | Other run |
| --- | --- | --- |
| Dynamic range at sf_cold, code 0, pex | 50.802 dB | 50.802 dB, the bar_noise rerun above |
| vn_in and a5 at sf_cold, code 0, pex | 232.5 uV, 114 mV | 232.48 uV, 114.03 mV, the same rerun |
| Worst THD at 60 mV, pex | 2.728 % (ff_cold, code 0) | 2.73 % (ff_cold, code 0), README |
| Supply current at fs_hot and code 7, pex | 90.141 uA | 90.1 uA, README |
| f0, peak gain and Q at tt and code 4, pex | 4.792 MHz, -12.56 dB, 0.424 | 4.79 MHz, -12.6 dB, 0.42, README |
| f0 at tt and code 4, schematic | 5.099 MHz | 5.099 MHz, `signoff sim` on the schematic at c405113 (xschem README) |

## Tests

`tests/cace_templates.test` runs the THD and dynamic-range templates, netlisted by xschem as CACE netlists them, on the stand-in cells of the bench tests, and compares them with hand calculations.

| Test | Checks |
| --- | --- |
| cace_templates-1.2, 1.3 | THD of the polynomial stand-in at codes 0, 4 and 7 within 1 % of the worked figure (1.7033 % at code 0), and f0 within 0.1 % |
| cace_templates-2.1 | A THD 1.25 % over the worked figure fails the check |
| cace_templates-3.1 | vn_out of the linear stand-in within 1 % of kT/C (20.336 uV), and the dynamic range within 0.1 dB of 84.80 dB |
| cace_templates-3.2 | a5 of the quadratic stand-in within 1 % of 200 mV at code 0 and 800 mV at code 7 |
| cace_templates-3.3 | With R0 an xhigh_po bar, the copy from `cace/plain_bars.tcl` gives kT/C again, and the kit's bar leaves about half the noise power |
| cace_templates-2.2 to 2.4, 3.4 to 3.6 | A peak below the sweep, an undefined cell, a missing copy with plain bars and a garbled or short row give no row or fail the check |

`tests/cace.test` checks that `cace/plain_bars.tcl` turns every bar into a resistor of the bar's value at the corner's sheet resistance, with its nodes and nothing else changed (cace-6.1, 6.2). A missing netlist or library, a netlist without a bar, a bar with a multiplier or an unread length, and a corner that names no resistor corner or two of them fail and write nothing (cace-6.3, 6.4). It checks `cace/pex_netlist.tcl` on a good extraction and on swapped ports, a subcircuit left in, a missing `.ends`, a missing cell and a missing schematic netlist (cace-7.1, 7.2).

## What was not run or covered

- The plain resistors carry no temperature coefficient and drop the bars' parasitic capacitance to the substrate, as `xschem/tb/bar_noise.tcl` does without `--temperature`. ngspice drops the kit's temperature coefficients of the bar too (the test bar_noise-3.1), so the copies hold the same bar values as the signed-off runs and add only the bars' noise. The kit means the bar body to change by about +17 % at -40 C and -22 % at 125 C against its nominal 25 C. With those coefficients, in the rerun `tclsh xschem/tb/bar_noise.tcl --temperature` at commit 592c710, the dynamic range fell to 50.53 dB at sf_cold and code 0, the worst corner (the Duiren README, section Pins of duiren_bandpass). The CACE copies were not made with the coefficients.
- The dynamic-range template is compared with a second simulation at one point of the real cell (sf_cold, code 0, pex). The schematic figures are not compared with another run.
- With the pex netlist, CACE also keeps a netlist of its own hierarchical extraction in `build/cace/netlist/layout` for LVS. No parameter reads it. CACE's hierarchical extraction gives device subcells whose ports do not match their instances, and its flat extraction with resistance (`rcx`) took about 7.5 min for one AC run, so neither is used.
- The plots are drawn by CACE in base SI units, whatever unit the row has. With eleven corners the colours of matplotlib repeat, so tt and fs_hot share one.
