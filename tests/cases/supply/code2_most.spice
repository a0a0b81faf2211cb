* Test input for tests/supply.test: resistors that stand in for the band-pass
* cell in the netlisted supply deck, with the cell's ports, so that code 2
* draws the most. R0 = 330 kOhm from vdd to vss draws 10 uA at 3.3 V, and a
* divider of two 1 MOhm resistors sets vcm at half of vdd and draws 1.65 uA.
* Three legs from vdd add 1 uA while code0 is low, 8 uA while code1 is high
* and 2 uA while code2 is low. Each switch is a resistor of 1 mOhm closed and
* 1 TOhm open, set by the pin's voltage. iref drains through 100 kOhm, and
* RF and a 1 MOhm resistor carry the input's current to vss and not to vdd.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
R0 vdd vss 330k
R1 vdd vcm 1meg
R2 vcm vss 1meg
R3 vdd leg0 3.3meg
R4 leg0 vss r={V(code0, vss) > 1.65 ? 1e12 : 1m}
R5 vdd leg1 412.5k
R6 leg1 vss r={V(code1, vss) > 1.65 ? 1m : 1e12}
R7 vdd leg2 1.65meg
R8 leg2 vss r={V(code2, vss) > 1.65 ? 1e12 : 1m}
R9 iref vss 100k
RF in out 20k
R10 out vss 1meg
.ends
