* Model test case: duiren_inductor as 1 kOhm in series with 300 uH
.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
Rloss ind mid 1k
Lseries mid vss 300u
Rvcm vcm vss 1k
Riref iref vss 1k
.ends
