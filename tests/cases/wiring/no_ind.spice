* Wiring case: a netlist without the net ind
.subckt duiren_inductor vdd vss vcm iref
X0 vss x vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
C0 x vdd 10f
.ends
