* Test input for tests/bandpass_thd.test and tests/bandpass_dr.test: a
* stand-in for the band-pass cell with a memoryless polynomial after a linear
* tank, with the cell's ports. RF = 10 kOhm runs from in to the tank node
* mid, and R0 = 10 kOhm, C0 = 10 pF and L0 = 400 uH sit between mid and vss.
* Switches add 400 uH for code0, 200 uH for code1 and 100 uH for code2 in
* parallel when the pin is high, so 1/L = (1 + code)/400 uH. Each switch is
* a resistor of 1 mOhm closed and 1 TOhm open, set by the pin's voltage.
* Bout drives out with V(vcm) + x + c2*x^2 + c3*x^3, x = V(mid), and the
* nodes c2 and c3 carry the coefficients: c2 is 1 at code 0, 0.5 at code 4
* and 0.25 at code 7, and c3 is 0. vcm sits at 1 V, and iref drains through
* 100 kOhm.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
RF in mid 10k
R0 mid vss 10k
C0 mid vss 10p
L0 mid vss 400u
L1 mid leg0 400u
R1 leg0 vss r={V(code0, vss) > 1.65 ? 1m : 1e12}
L2 mid leg1 200u
R2 leg1 vss r={V(code1, vss) > 1.65 ? 1m : 1e12}
L3 mid leg2 100u
R3 leg2 vss r={V(code2, vss) > 1.65 ? 1m : 1e12}
Bc2 c2 vss v={V(code2, vss) < 1.65 ? 1 : (V(code0, vss) < 1.65 ? 0.5 : 0.25)}
Bc3 c3 vss v=0
Bout out vss v={V(vcm, vss) + V(mid, vss) + V(c2, vss) * V(mid, vss) ^ 2 + V(c3, vss) * V(mid, vss) ^ 3}
Vvcm vcm vss 1
Riref iref vss 100k
.ends
