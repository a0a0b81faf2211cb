* Test input for tests/cace.test: the port lists of the schematic netlist.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
x1 vdd vss out vcm iref code0 code1 code2 duiren_inductor
.ends

.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
Rind ind vss 1k
.ends
