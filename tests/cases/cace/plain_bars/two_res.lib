* Test input for tests/cace.test: a corner section that names two resistor
* corners of the kit.
.lib tt
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.temp 27
.endl tt
