* Test input for tests/cace.test: a cell netlist with three xhigh_po bars,
* one as xschem writes it with mult=1 m=1, one bare as Magic extracts it and
* one in a second subcircuit, beside a plain resistor that stays as it is.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
XRF out in vss sky130_fd_pr__res_xhigh_po_0p35 L=2.74 mult=1 m=1
X6 bias bias_f vss sky130_fd_pr__res_xhigh_po_0p35 l=35
Rload out vss 1Meg
x1 vdd vss out vcm iref code0 code1 code2 duiren_inductor
.ends

.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
XRP pbias_f pbias vss sky130_fd_pr__res_xhigh_po_0p35 L=350 mult=1 m=1
.ends
