* Duiren test case for tests/kit.test: a nominal corner with negative and positive terms, and no high or low corner
.param sw_cap_mim_ca = {3e-15+corner_factor*-5e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.02,1)
.param sw_cap_mim_dw = {2e-07+corner_factor*1e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2e-08,1)
