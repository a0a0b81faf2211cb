* Test input for tests/cace.test: a cell netlist without an xhigh_po bar.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
Rload out vss 1Meg
.ends
