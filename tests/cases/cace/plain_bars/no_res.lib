* Test input for tests/cace.test: a corner section that names no resistor
* corner of the kit.
.lib tt
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.temp 27
.endl tt
