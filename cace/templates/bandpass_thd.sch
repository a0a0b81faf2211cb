v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template bandpass_thd: THD of duiren_bandpass at its own f0, 60 mV peak input} -560 -400 0 0 0.3 0.3 {}
T {One instance at code CACE\{code\}. An AC run finds f0 as the testbench bandpass_ac does, and a transient run at f0 then skips 20 periods and takes exactly 16, resampled to 1024 points. THD sums harmonics 2 to 9 against the fundamental, with a rectangular window, so harmonic k sits at bin 16k. Ein copies V(vcm) and Vin adds the sine on top, so in sits at V(vcm). Cload is the 100 fF load on out.} -560 -360 0 0 0.25 0.25 {}
C {duiren_bandpass.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 100 20 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 100 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 60 0 1 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -480 -120 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -90 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/isource.sym} -360 -120 0 0 {name=Iref value=2u}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -360 -90 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/vcvs.sym} -240 -120 0 0 {name=Ein value=1}
C {devices/lab_pin.sym} -240 -150 0 0 {name=l14 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 -120 0 0 {name=Vin value="dc 0 ac 1 sin(0 0.06 \{frequency_in\})" savecurrent=false}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -120 -90 0 0 {name=l19 sig_type=std_logic lab=drive}
C {devices/capa.sym} 240 -120 0 0 {name=Cload value=100f m=1}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 -120 0 0 {name=Vcode0 value=\{vdd*CACE\{code[0]\}\} savecurrent=false}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l22 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 -120 0 0 {name=Vcode1 value=\{vdd*CACE\{code[1]\}\} savecurrent=false}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l24 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -120 0 0 {name=Vcode2 value=\{vdd*CACE\{code[2]\}\} savecurrent=false}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l26 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
.param vdd=CACE\{vdd\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.param frequency_in=1meg
.control
ac dec 400 100k 100meg

* Find f0
* A highest point at either end of the sweep leaves the cell unmeasured.
let x = log10(real(frequency))
let count = length(x)
let gain = db(v(out) / v(in))
let peak = 0
let k = 1
while k < count
  if gain[k] > gain[peak]
    let peak = k
  end
  let k = k + 1
end
if peak = 0
  echo Error: bandpass_thd: the peak lies at the low end of the sweep
  quit 1
end
if peak = count - 1
  echo Error: bandpass_thd: the peak lies at the high end of the sweep
  quit 1
end
let d1 = x[peak - 1] - x[peak]
let d3 = x[peak + 1] - x[peak]
let e1 = gain[peak - 1] - gain[peak]
let e3 = gain[peak + 1] - gain[peak]
let a = (e1 * d3 - e3 * d1) / (d1 * d3 * (d1 - d3))
let b = (e1 - a * d1 * d1) / d1
let f0 = 10 ^ (x[peak] - b / (2 * a))

* Drive 60 mV peak at f0
* Skip 20 periods and keep 16.
* The AC vectors are left behind with their plot, so f0 is kept as text.
set resonance = $&f0
alterparam frequency_in = $&f0
reset
let period = 1 / f0
let tstep = period / 64
let tstop = 36 * period
let tstart = 20 * period
let tmax = period / 256
tran $&tstep $&tstop $&tstart $&tmax

* Take the first nine harmonics at their exact bins
linearize v(out)
let y = v(out)[0,1023]
if length(y) < 1024
  echo Error: bandpass_thd: the transient run gave fewer than 1024 points
  quit 1
end
let n = vector(1024)
let k = 1
let h1 = 0
let hsum = 0
while k <= 9
  let re = mean(y * cos(2 * pi * 16 * k * n / 1024))
  let im = mean(y * sin(2 * pi * 16 * k * n / 1024))
  let hk = 2 * sqrt(re ^ 2 + im ^ 2)
  if k = 1
    let h1 = hk
  else
    let hsum = hsum + hk ^ 2
  end
  let k = k + 1
end

* Write THD as a fraction
if h1 > 0
  let thd = sqrt(hsum) / h1
  let fundamental = h1
  echo $&thd $resonance $&fundamental > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  quit 0
end
echo Error: bandpass_thd: no fundamental at f0
quit 1
.endc
"}
