# duiren_bandpass: CACE datasheet

Tunable band-pass filter on the gyrator-C active inductor duiren_inductor, SKY130, 3.3 V. This page is written by `make cace` (cace/run_cace.py) from the runs below. CACE is not the sign-off: `signoff run signoff/duiren.toml` is.

## Runs

| Netlist | Command | Started | Time | Exit code | Verdict |
| --- | --- | --- | --- | --- | --- |
| schematic | `build/cace-venv/bin/cace cace/duiren_bandpass.yaml -s schematic -j 2 --no-progress-bar --run-path build/cace/runs/schematic -p centre_frequency bandpass_response supply_current thd dynamic_range tuning_ratio prediction inductor_impedance` | 2026-12-25 16:30 UTC | 338 s | 0 | pass |
| pex | `build/cace-venv/bin/cace cace/duiren_bandpass.yaml -s pex -j 2 --no-progress-bar --run-path build/cace/runs/pex -p centre_frequency bandpass_response supply_current thd dynamic_range tuning_ratio prediction inductor_impedance` | 2026-12-25 16:36 UTC | 685 s | 0 | pass |

Only exit code 0 with every expected result at Pass is a pass. The netlist `schematic` is xschem's netlist of the cell, and `pex` is the flat extraction of the layout with its parasitic capacitance that `signoff extract` wrote, handed to CACE by cace/pex_netlist.tcl. The dynamic range runs on a copy of each netlist, written by cace/plain_bars.tcl, in which every xhigh_po bar is a plain resistor of its value at the corner, because ngspice gives the bar's body no thermal noise.

## Typical column

CACE's Typ column is taken over every run of a parameter (the median in cace 2.13), across all corners and codes, and is not the typical corner. The column tt below is the run at corner tt (27 C) and, where the code is swept, code 4.

## Results on the schematic netlist

| Parameter | Result | Min limit | Min | Typ (all runs) | tt | Max limit | Max | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Centre frequency | f0 | 4 MHz | 5.099 MHz |  | 5.099 MHz | 6 MHz | 5.099 MHz | Pass ✅ |
| Peak gain | gain |  |  | -12.482 dB | -12.48 dB |  |  | Pass ✅ |
| Filter Q | q |  |  | 0.423102 | 0.423 |  |  | Pass ✅ |
| Centre frequency, every code and corner | f0 |  |  | 4.584 MHz | 5.099 MHz |  |  | Pass ✅ |
| Peak gain, every code and corner | gain |  |  | -11.837 dB | -12.48 dB |  |  | Pass ✅ |
| Filter Q, every code and corner | q |  |  | 0.41126 | 0.423 |  |  | Pass ✅ |
| Supply current, every code and corner | idd |  |  | 44.775 uA | 51.46 uA | 100 uA | 91.393 uA | Pass ✅ |
| THD, codes 0, 4 and 7, every corner | thd |  |  | 0.933 % | 0.9498 % | 5 % | 2.813 % | Pass ✅ |
| Dynamic range, codes 0, 4 and 7, every corner | dr | 50 dB | 50.341 dB | 55.324 dB | 55.32 dB |  |  | Pass ✅ |
| Input-referred noise, 10 kHz to 1 GHz | vn_in |  |  | 362.735 uV | 362.7 uV |  |  | Pass ✅ |
| Input amplitude at 5 % THD | a5 |  |  | 306.938 mV | 299 mV |  |  | Pass ✅ |
| Tuning ratio | ratio | 3 | 3.62869 | 4.15831 | 4.158 |  |  | Pass ✅ |
| L prediction error | l_error |  |  | 2.828 % | 2.828 % | 25 % | 7.222 % | Pass ✅ |
| Q prediction error | q_error |  |  | 6.351 % | 6.351 % | 25 % | 8.618 % | Pass ✅ |

### Plots on the schematic netlist

The axes are in base SI units (Hz, H, A, ohm, and THD as a fraction), as CACE reads the results. One curve is drawn a corner.

![centre_frequency_code](schematic/centre_frequency_code.png)

![peak_gain_code](schematic/peak_gain_code.png)

![filter_q_code](schematic/filter_q_code.png)

![supply_current_code](schematic/supply_current_code.png)

![thd_code](schematic/thd_code.png)

![dynamic_range_code](schematic/dynamic_range_code.png)

![inductance_code](schematic/inductance_code.png)

![impedance_frequency](schematic/impedance_frequency.png)

![inductance_frequency](schematic/inductance_frequency.png)

## Results on the pex netlist

| Parameter | Result | Min limit | Min | Typ (all runs) | tt | Max limit | Max | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Centre frequency | f0 | 4 MHz | 4.792 MHz |  | 4.792 MHz | 6 MHz | 4.792 MHz | Pass ✅ |
| Peak gain | gain |  |  | -12.557 dB | -12.56 dB |  |  | Pass ✅ |
| Filter Q | q |  |  | 0.423537 | 0.424 |  |  | Pass ✅ |
| Centre frequency, every code and corner | f0 |  |  | 4.308 MHz | 4.792 MHz |  |  | Pass ✅ |
| Peak gain, every code and corner | gain |  |  | -11.977 dB | -12.56 dB |  |  | Pass ✅ |
| Filter Q, every code and corner | q |  |  | 0.411729 | 0.424 |  |  | Pass ✅ |
| Supply current, every code and corner | idd |  |  | 44.922 uA | 51.4 uA | 100 uA | 90.141 uA | Pass ✅ |
| THD, codes 0, 4 and 7, every corner | thd |  |  | 0.954 % | 0.9541 % | 5 % | 2.728 % | Pass ✅ |
| Dynamic range, codes 0, 4 and 7, every corner | dr | 50 dB | 50.802 dB | 55.558 dB | 55.56 dB |  |  | Pass ✅ |
| Input-referred noise, 10 kHz to 1 GHz | vn_in |  |  | 352.090 uV | 352.1 uV |  |  | Pass ✅ |
| Input amplitude at 5 % THD | a5 |  |  | 298.574 mV | 299 mV |  |  | Pass ✅ |
| Tuning ratio | ratio | 3 | 3.49397 | 4.04992 | 4.05 |  |  | Pass ✅ |
| L prediction error | l_error |  |  | 6.094 % | 6.094 % | 25 % | 9.050 % | Pass ✅ |
| Q prediction error | q_error |  |  | 3.032 % | 3.032 % | 25 % | 5.622 % | Pass ✅ |

### Plots on the pex netlist

The axes are in base SI units (Hz, H, A, ohm, and THD as a fraction), as CACE reads the results. One curve is drawn a corner.

![centre_frequency_code](pex/centre_frequency_code.png)

![peak_gain_code](pex/peak_gain_code.png)

![filter_q_code](pex/filter_q_code.png)

![supply_current_code](pex/supply_current_code.png)

![thd_code](pex/thd_code.png)

![dynamic_range_code](pex/dynamic_range_code.png)

![inductance_code](pex/inductance_code.png)

![impedance_frequency](pex/impedance_frequency.png)

![inductance_frequency](pex/inductance_frequency.png)
