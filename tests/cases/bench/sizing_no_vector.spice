* Test input for tests/bench.test: bench parameters that give frequency_hz
* as a .param only, with no .csparam, so the control block has no vector
* frequency_hz. The deck must fail on it.
.param frequency_hz=1000000
