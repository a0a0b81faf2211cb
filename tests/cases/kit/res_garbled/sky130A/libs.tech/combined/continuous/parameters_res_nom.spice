* Duiren test case for tests/filter.test: an xhigh_po sheet resistance that is not a number
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*abc}
