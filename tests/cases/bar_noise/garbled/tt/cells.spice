* Duiren test case for tests/bar_noise.test: a bar line without its length
.subckt bar a b
X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35
.ends
