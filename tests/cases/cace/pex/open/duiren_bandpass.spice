* Test input for tests/cace.test: the band-pass cell extracted without its .ends line.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
+ w=1
X0 out in vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
Cw0 out vss 1e-15
