* Test input for tests/bench.test: an ideal parallel RLC that stands in for
* the inductor cell in the netlisted inductor_ac deck, with the cell's ports.
* R, L and C sit between ind and vss, and nothing else touches ind.
.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
R1 ind vss 5k
L1 ind vss 330u
C1 ind vss 10p
.ends
