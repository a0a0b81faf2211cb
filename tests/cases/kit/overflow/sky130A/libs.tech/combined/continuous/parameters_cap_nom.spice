* Duiren test case for tests/kit.test: a MIM capacitance past the floating-point range
.param sw_cap_mim_ca = {1e400+corner_factor*0.0}
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
