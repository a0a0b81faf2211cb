* Test input for tests/cace.test: a corner library without a section.
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
