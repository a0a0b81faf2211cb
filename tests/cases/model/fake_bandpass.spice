* Model test case: duiren_bandpass as 20 kOhm into 100 uH beside 10 pF
.subckt duiren_bandpass in out vcm iref code0 code1 code2 vdd vss
Rf in out 20k
Ltank out vss 100u
Ctank out vss 10p
Rvcm vcm vss 1k
Riref iref vss 1k
.ends
