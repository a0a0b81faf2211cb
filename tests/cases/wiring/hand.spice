* Wiring case: an extracted netlist worked by hand
* x: 10f (vdd) + 0.02p (vss) + 5f (pbias) = 35 fF, the x-ind coupling
* 3f apart as xi. ind: 7f (vss) + 1e-15 (iref) = 8 fF. The x-x cap
* and the caps between other nets count nowhere.
.subckt duiren_inductor vdd vss ind vcm iref
X0 ind x vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X1 x ind vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
C0 x vdd 10f
C1 vss x 0.02p
C2 x x2_pbias 5f
C3 ind x 3f
C4 ind vss 7f
C5 iref ind 1e-15
C6 x x 4f
C7 vdd vss 100f
.ends
