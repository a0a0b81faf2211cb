* Model test case: the run header, with the supply alone
.param vdd=3.3
