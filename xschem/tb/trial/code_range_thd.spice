* Duiren band-pass trial, distortion at one amplitude

.include setup.spice
.include duiren_inductor.spice
.include bandpass.spice

.control
set num_threads=1

* Set the input at vcm
op
let vcm_dc = v(vcm)
alterparam vin_dc = $&vcm_dc
reset

* Skip 20 periods and keep 16
let period = 1/freq_hz
let tstep = period/64
let tstop = 36*period
let tstart = 20*period
let tmax = period/256
tran $&tstep $&tstop $&tstart $&tmax

* Take the first nine harmonics at their exact bins
* The 16 periods are resampled to 1024 points, so harmonic k sits at bin
* 16k and a rectangular window leaks nothing.
fourier $&freq_hz v(out)
linearize v(out)
let y = v(out)[0,1023]
let n = vector(1024)
let k = 1
let h1 = 0
let hsum = 0
while k <= 9
  let re = mean(y*cos(2*pi*16*k*n/1024))
  let im = mean(y*sin(2*pi*16*k*n/1024))
  let hk = 2*sqrt(re^2 + im^2)
  if k = 1
    let h1 = hk
  else
    let hsum = hsum + hk^2
  end
  let k = k + 1
end
let thd_pct = 100*sqrt(hsum)/h1
let h1_mv = 1e3*h1
print h1_mv thd_pct
.endc

.end
