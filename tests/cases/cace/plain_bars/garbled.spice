* Test input for tests/cace.test: an xhigh_po bar with a multiplier of 2,
* which a plain resistor of the bar's value would halve.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
XRF out in vss sky130_fd_pr__res_xhigh_po_0p35 L=2.74 mult=2 m=1
.ends
