# duiren_bandpass: CACE datasheet

Tunable band-pass filter on the gyrator-C active inductor duiren_inductor, SKY130, 3.3 V. This page is written by `make cace` (cace/run_cace.py) from the runs below. CACE is not the sign-off: `signoff run signoff/duiren.toml` is.

## Runs

| Netlist | Command | Started | Time | Exit code | Verdict |
| --- | --- | --- | --- | --- | --- |
| schematic | `build/cace-venv/bin/cace cace/duiren_bandpass.yaml -s schematic -j 2 --no-progress-bar --run-path build/cace/runs/schematic -p centre_frequency bandpass_response supply_current thd tuning_ratio prediction inductor_impedance` | 2026-12-25 13:53 UTC | 245 s | 0 | pass |
| rcx | `build/cace-venv/bin/cace cace/duiren_bandpass.yaml -s rcx -j 2 --no-progress-bar --run-path build/cace/runs/rcx -p centre_frequency` | 2026-12-25 13:57 UTC | 463 s | 0 | pass |

Only exit code 0 with every expected result at Pass is a pass. The netlist `schematic` is xschem's netlist of the cell, and `rcx` is Magic's flat extraction of the layout with its resistance and capacitance.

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
| Tuning ratio | ratio | 3 | 3.62869 | 4.15831 |  |  |  | Pass ✅ |
| L prediction error | l_error |  |  | 2.828 % | 2.828 % | 25 % | 7.222 % | Pass ✅ |
| Q prediction error | q_error |  |  | 6.351 % | 6.351 % | 25 % | 8.618 % | Pass ✅ |

### Plots on the schematic netlist

The axes are in base SI units (Hz, H, A, ohm, and THD as a fraction), as CACE reads the results. One curve is drawn a corner.

![centre_frequency_code](schematic/centre_frequency_code.png)

![peak_gain_code](schematic/peak_gain_code.png)

![filter_q_code](schematic/filter_q_code.png)

![supply_current_code](schematic/supply_current_code.png)

![thd_code](schematic/thd_code.png)

![inductance_code](schematic/inductance_code.png)

![impedance_frequency](schematic/impedance_frequency.png)

![inductance_frequency](schematic/inductance_frequency.png)

## Results on the rcx netlist

| Parameter | Result | Min limit | Min | Typ (all runs) | tt | Max limit | Max | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Centre frequency | f0 | 4 MHz | 4.783 MHz |  | 4.783 MHz | 6 MHz | 4.783 MHz | Pass ✅ |
| Peak gain | gain |  |  | -12.635 dB | -12.63 dB |  |  | Pass ✅ |
| Filter Q | q |  |  | 0.428091 | 0.428 |  |  | Pass ✅ |
