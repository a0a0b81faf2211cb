* Wiring case: a capacitor value that is no number
.subckt duiren_inductor vdd vss ind vcm iref
X0 ind x vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
C0 x vdd 10ff
.ends
