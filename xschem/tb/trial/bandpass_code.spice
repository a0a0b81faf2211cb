* Duiren band-pass around the coded inductor

* Build the band-pass with ideal RF and CF
* The code pins take 0 or vdd from code0 to code2 of setup.spice.
.param vdd=3.3 vin_dc=1.1
vvdd vdd 0 {vdd}
iiref vdd iref 2u
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}
x1 vdd 0 out vcm iref code0 code1 code2 duiren_inductor
vin in 0 dc {vin_dc} ac 1 sin({vin_dc} {amp} {freq})
rf in out {rf}
cf out 0 {cf}
cload out 0 100f
