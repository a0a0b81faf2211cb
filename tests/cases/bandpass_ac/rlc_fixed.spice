* Test input for tests/bandpass_ac.test: an ideal parallel RLC with no code
* switches that stands in for the band-pass cell in the netlisted bandpass_ac
* deck, with the cell's ports. RF = 20 kOhm runs from in to out, and
* R0 = 20 kOhm, C0 = 10 pF and L0 = 14 mH sit between out and vss, so the
* lower -3 dB edge lies just inside the sweep. The tests change RF, R0 and L0
* to move f0 and the edges. vcm sits at 0 V, the DC level of out through the inductors, and iref drains through 100 kOhm.
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
RF in out 20k
R0 out vss 20k
C0 out vss 10p
L0 out vss 14m
Vvcm vcm vss 0
Riref iref vss 100k
.ends
