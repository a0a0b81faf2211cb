* Duiren test case for tests/kit.test: no MIM edge growth
.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}
