* Duiren test case for tests/kit.test: a MIM capacitance whose corner term takes it to zero
.param sw_cap_mim_ca = {2e-15+corner_factor*-2e-15}
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
