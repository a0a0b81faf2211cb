* Test input for tests/cace.test: an xhigh_po bar whose length is no number.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
XRF out in vss sky130_fd_pr__res_xhigh_po_0p35 L={lrf} mult=1 m=1
.ends
