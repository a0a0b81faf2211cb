* Duiren test case for tests/bar_noise.test: the bar as the extracted cells write it
.subckt bar a b
X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=35
.ends
