* Test input for tests/cace.test: a flat extraction of the inductor cell.
.subckt duiren_inductor vdd vss ind
+ vcm iref code0 code1 code2
Cw0 ind vss 1e-15
.ends duiren_inductor
