* Test input for tests/bench.test: an ideal parallel RLC that stands in for
* the inductor cell in the netlisted inductor_code deck, with the cell's ports.
* R = 20 kOhm, C = 5 pF and L0 = 2 mH sit between ind and vss. Switches
* add 2 mH for code0, 1 mH for code1 and 0.5 mH for code2 in parallel when
* the pin is high, so 1/L = (1 + code)/2 mH and L falls from 2 mH at code 0
* to 250 uH at code 7.
* Each switch is a resistor of 1 mOhm closed and 1 TOhm open, set by the
* pin's voltage, because an sw switch of ngspice 45 stayed open in the
* operating point of an AC run.
.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
R0 ind vss 20k
C1 ind vss 5p
L0 ind vss 2m
L1 ind leg0 2m
R2 leg0 vss r={V(code0, vss) > 1.65 ? 1m : 1e12}
L2 ind leg1 1m
R3 leg1 vss r={V(code1, vss) > 1.65 ? 1m : 1e12}
L3 ind leg2 0.5m
R4 leg2 vss r={V(code2, vss) > 1.65 ? 1m : 1e12}
.ends
