* Test input for tests/bandpass_ac.test: an ideal parallel RLC that stands in
* for the band-pass cell in the netlisted bandpass_ac deck, with the cell's
* ports. RF = 10 kOhm runs from in to out, and R0 = 10 kOhm, C0 = 10 pF and
* L0 = 400 uH sit between out and vss. Switches add 400 uH for code0, 200 uH
* for code1 and 100 uH for code2 in parallel when the pin is high, so
* 1/L = (1 + code)/400 uH: 400 uH at code 0, 80 uH at code 4 and 50 uH at
* code 7. Each switch is a resistor of 1 mOhm closed and 1 TOhm open, set by
* the pin's voltage. vcm sits at 0 V, the DC level of out through the inductors, and iref drains through 100 kOhm.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
RF in out 10k
R0 out vss 10k
C0 out vss 10p
L0 out vss 400u
L1 out leg0 400u
R1 leg0 vss r={V(code0, vss) > 1.65 ? 1m : 1e12}
L2 out leg1 200u
R2 leg1 vss r={V(code1, vss) > 1.65 ? 1m : 1e12}
L3 out leg2 100u
R3 leg2 vss r={V(code2, vss) > 1.65 ? 1m : 1e12}
Vvcm vcm vss 0
Riref iref vss 100k
.ends
