* Duiren test case for tests/bar_noise.test: one xhigh_po bar across 1 pF, whose noise is kT/C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.temp 27
vin in 0 dc 0 ac 1
xbar in out bar
c1 out 0 1p
.control
set num_threads=1
noise v(out) vin dec 50 1 1e12
setplot noise2
let dr_db = 20 * log10(1 / onoise_total)
print dr_db
.endc
.end
