* Duiren band-pass around the transistor-level inductor

* Build the band-pass with ideal RF and CF
.param vdd=3.3 vin_dc=1.1 cf=2.6p
vvdd vdd 0 {vdd}
iiref vdd iref {iref}
x1 vdd 0 out vcm iref duiren_inductor
vin in 0 dc {vin_dc} ac 1 sin({vin_dc} {amp} {freq})
rf in out 20k
cf out 0 {cf}
cload out 0 100f
