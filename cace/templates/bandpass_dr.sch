v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template bandpass_dr: input-referred noise and dynamic range of duiren_bandpass} -560 -400 0 0 0.3 0.3 {}
T {One instance at code CACE\{code\}, measured as in the testbench bandpass_dr. An AC run finds f0 and the peak gain, a noise run integrates the output noise from 10 kHz to 1 GHz, and a scan of the input amplitude at f0 finds a5, the first crossing of 5 % THD from below. vn_in is the output noise over the peak gain, and the dynamic range is 20*log10(a5/sqrt(2)/vn_in). The cell is the copy of its netlist in which every xhigh_po bar is a plain resistor of its value at the corner, because ngspice gives the bar's body no noise. Rquiet (noiseless) and Cquiet filter V(vcm) before Ein copies it, so that no noise of the vcm replica reaches in. Cload is the 100 fF load on out.} -560 -360 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} -280 -140 0 0 {name=l16 sig_type=std_logic lab=vcm_quiet}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 -120 0 0 {name=Vin value="dc 0 ac 1 sin(0 \{amp\} \{freq\})" savecurrent=false}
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
C {devices/res.sym} -360 -280 0 0 {name=Rquiet value="1G noisy=0" m=1}
C {devices/lab_pin.sym} -360 -310 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -360 -250 0 0 {name=l29 sig_type=std_logic lab=vcm_quiet}
C {devices/capa.sym} -240 -280 0 0 {name=Cquiet value=1u m=1}
C {devices/lab_pin.sym} -240 -310 0 0 {name=l30 sig_type=std_logic lab=vcm_quiet}
C {devices/lab_pin.sym} -240 -250 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
.param vdd=CACE\{vdd\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.include CACE\{root\}/build/cace/plain/CACE\{netlist_source\}/CACE\{corner\}.spice
.param amp=0.06 freq=5e6
* Guide the operating point
* ngspice can find a second DC solution of the extracted cell with out below
* vss, so out starts near V(vcm).
.nodeset v(out)=1.1
.control
set scan = ( 0.06 0.08 0.11 0.15 0.2 0.27 0.36 0.48 0.64 0.85 1 )

* Find f0 and the peak gain
ac dec 200 1meg 30meg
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
  echo Error: bandpass_dr: the peak lies at the low end of the sweep
  quit 1
end
if peak = count - 1
  echo Error: bandpass_dr: the peak lies at the high end of the sweep
  quit 1
end
let d1 = x[peak - 1] - x[peak]
let d3 = x[peak + 1] - x[peak]
let e1 = gain[peak - 1] - gain[peak]
let e3 = gain[peak + 1] - gain[peak]
let a = (e1 * d3 - e3 * d1) / (d1 * d3 * (d1 - d3))
let b = (e1 - a * d1 * d1) / d1
let f0 = 10 ^ (x[peak] - b / (2 * a))
let peak_gain = 10 ^ ((gain[peak] - b * b / (4 * a)) / 20)
let period = 1 / f0
let step = period / 64
let stop = 10 * period
let start = 6 * period
let most = period / 128
set freq = $&f0
set peak_gain = $&peak_gain
set tstep = $&step
set tstop = $&stop
set tstart = $&start
set tmax = $&most

* Integrate the output noise and check every term
* A fully-on nfet_g5v0d10v5 with its drain at its source gets negative
* thermal noise from the kit, so a NaN or negative term fails the run.
noise v(out) vin dec 50 10k 1g 1
let vn_out = onoise_total
set vn_out = $&vn_out
print all > noise_terms
set bad = `grep -cv ' [0-9][.]' noise_terms`
set terms = `grep -c '^onoise_total' noise_terms`
if $bad > 0
  echo Error: bandpass_dr: $bad noise terms are NaN or negative or not numbers in noise_terms
  quit 1
end
if $terms < 2
  echo Error: bandpass_dr: no noise terms in noise_terms
  quit 1
end

* Search for the first crossing of 5 % THD
* THD can rise past 5 % and fall again at large amplitude, so the scan
* climbs from 60 mV to the first point over 5 % and three steps of
* bisection follow between it and the point below.
set phase = 1
set index = 1
set steps = 0
while $phase > 0
  if $phase = 1
    set amp = $scan[$index]
  else
    let middle = sqrt($low * $high)
    set amp = $&middle
  end

  * Measure THD at one amplitude
  * The four periods after six of start-up are resampled to 256 points,
  * so harmonic h sits at bin 4h.
  alterparam freq = $freq
  alterparam amp = $amp
  reset
  tran $tstep $tstop $tstart $tmax
  linearize v(out)
  if length(v(out)) < 256
    echo Error: bandpass_dr: the transient run is short
    quit 1
  end
  let y = v(out)[0,255]
  let n = vector(256)
  let h = 1
  let hsum = 0
  while h <= 9
    let re = mean(y * cos(2 * pi * 4 * h * n / 256))
    let im = mean(y * sin(2 * pi * 4 * h * n / 256))
    let amplitude = 2 * sqrt(re ^ 2 + im ^ 2)
    if h = 1
      let h1 = amplitude
    else
      let hsum = hsum + amplitude ^ 2
    end
    let h = h + 1
  end
  let thd = 100 * sqrt(hsum) / h1
  set thd = $&thd
  echo bandpass_dr: $amp V peak gives $thd % THD

  * Narrow the bracket
  if $phase = 1
    if $thd > 5
      set high = $amp
      set thd_high = $thd
      if $index = 1
        set phase = 0
        set outcome = 2
      else
        set phase = 2
      end
    else
      set low = $amp
      set thd_low = $thd
      if $index = $#scan
        set phase = 0
        set outcome = 3
      end
      let next = $index + 1
      set index = $&next
    end
  else
    if $thd > 5
      set high = $amp
      set thd_high = $thd
    else
      set low = $amp
      set thd_low = $thd
    end
    let next = $steps + 1
    set steps = $&next
    if $steps = 3
      set phase = 0
      set outcome = 1
    end
  end
end

* Take a5 and the dynamic range
* Inside the last bracket a5 is interpolated in log THD against log
* amplitude. Under 5 % up to 1 V, a5 is taken as 1 V, which reads low.
* Over 5 % at 60 mV, a5 lies below 60 mV and the dynamic range with
* 60 mV is an upper bound, written only if it fails the 50 dB row.
let vn_in = $vn_out / $peak_gain
if $outcome = 1
  let a5 = exp(ln($low) + (ln(5) - ln($thd_low)) * (ln($high) - ln($low)) / (ln($thd_high) - ln($thd_low)))
end
if $outcome = 2
  let a5 = 0.06
  echo note: bandpass_dr: $thd_high % THD at 60 mV, so a5 lies below 60 mV and its figures are upper bounds
end
if $outcome = 3
  let a5 = 1
  echo note: bandpass_dr: under 5 % THD up to 1 V, so a5 is taken as 1 V
end
let dr = 20 * log10(a5 / sqrt(2) / vn_in)
if $outcome = 2
  if dr >= 50
    echo Error: bandpass_dr: over 5 % THD at 60 mV, and the upper bound of the dynamic range does not decide the 50 dB row
    quit 1
  end
end

* Write the row
if vn_in > 0
  echo $&vn_in $vn_out $&a5 $&dr $freq $peak_gain > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  quit 0
end
echo Error: bandpass_dr: no output noise
quit 1
.endc
"}
