# xschem/

| File | Made by | Notes |
| --- | --- | --- |
| `duiren_inductor_core.sch/.sym`, `duiren_bias.sch/.sym` | emitted by `sizing/emit_schematics.tcl` | the blocks `core` and `bias` of the design dict |
| `duiren_inductor.sch` | emitted | the top cell: x1 (core) and x2 (bias), joined by the net x |
| `duiren_inductor.sym` | emitted | the top cell's symbol (vdd vss ind vcm iref code0 code1 code2), used by the testbenches |
| `tb/inductor_ac.sch` | hand-drawn | the impedance bench at code 4, at the `frequency_hz` of the sized design, which it includes from `sizing.spice` beside its deck (`make benches` copies it from `build/sizing/bench.spice`); `tb/run_bench.tcl` runs its deck for `make sim` |
| `tb/inductor_code.sch` | hand-drawn | L and Q at 1 MHz at every tuning code and `tuning_ratio`, the largest L over the smallest. Eight instances, one at each code, each with its own 2 uA reference and 1 A AC current, run in one AC analysis. It prints no figure when a measure fails or an L is not positive |
| `tb/operating_point.sch` | hand-drawn | VDS, VDS,sat, VGS and VTH of every transistor at code 4; run it with `signoff sim ... --schematic`. The C1 lines come from `c1_probe.spice` beside its deck, which the sizing writes, because a MIM C1 has no operating point |
| `tb/prediction_error.tcl` | hand-written | run by sign-off after each run of `inductor_ac`, it prints `l_error_pct` and `q_error_pct`, the errors of the sizing prediction against the simulated L and Q at the run's corner. It fails, and prints no figure, when the bench's `frequency_hz` and that of `prediction.tsv` differ by more than 1e-6 of it |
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
