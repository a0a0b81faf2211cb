* Test input for tests/bench.test: the bench parameters of a design sized at
* 1 MHz, in the layout that sizing/size.tcl writes. The tests copy it beside
* a deck as sizing.spice.
.param frequency_hz=1000000
.csparam frequency_hz={frequency_hz}
