* Test input for tests/bench.test: an ideal parallel RLC that stands in for
* the inductor cell in the netlisted inductor_code deck, with the cell's ports.
* R = 20 kOhm, C = 5 pF and L0 = 2 mH sit between ind and vss. Switches
* add 0.5 mH when code0 is high, 2 mH when code1 is high and 1 mH when code2
* is low, so 1/L = (1 + n)/2 mH with n = 4*code0 + code1 + 2*(1 - code2).
* n is 2 6 3 7 0 4 1 5 for codes 0 to 7, so the largest L is at code 4
* (2 mH) and the smallest at code 3 (250 uH).
* Each switch is a resistor of 1 mOhm closed and 1 TOhm open, set by the
* pin's voltage, because an sw switch of ngspice 45 stayed open in the
* operating point of an AC run.
.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
R0 ind vss 20k
C1 ind vss 5p
L0 ind vss 2m
L1 ind leg0 0.5m
R2 leg0 vss r={V(code0, vss) > 1.65 ? 1m : 1e12}
L2 ind leg1 2m
R3 leg1 vss r={V(code1, vss) > 1.65 ? 1m : 1e12}
L3 ind leg2 1m
R4 leg2 vss r={V(vdd, code2) > 1.65 ? 1m : 1e12}
.ends
