v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench bandpass_thd_amplitude: THD of duiren_bandpass against input amplitude} -1360 -560 0 0 0.4 0.4 {}
T {One instance xdut is measured at codes 0, 4 and 7 in turn. For each code the control script finds f0 by a short AC analysis, as bandpass_thd does, and then drives 14 amplitudes from 10 mV to 600 mV peak at f0, taking THD from harmonics 2 to 9 of V(out) by the same coherent sampling. It writes the amplitude in V and THD in % to thd_codeN.txt in the run folder for the datasheet, and prints f0_codeN_mhz, thd_60mv_codeN_pct and thd_600mv_codeN_pct. Code = 4*code2 + 2*code1 + code0.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Vcode0 to Vcode2 give 0 or \{vdd\} from the parameters bit0 to bit2. Iref drives 2 uA from vdd into iref. Ein copies V(vcm) of the instance, and Vin adds the AC input and the sine of amplitude amp and frequency freq on top, so in sits at V(vcm). Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
C {devices/vsource.sym} -800 -160 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -800 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 -130 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 -160 0 0 {name=Vcode0 value=\{bit0*vdd\} savecurrent=false}
C {devices/lab_pin.sym} -700 -190 0 0 {name=l3 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -700 -130 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 -160 0 0 {name=Vcode1 value=\{bit1*vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 -190 0 0 {name=l5 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -600 -130 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 -160 0 0 {name=Vcode2 value=\{bit2*vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l7 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l8 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -100 80 0 0 {name=l13 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 100 0 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 100 20 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 100 40 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 60 0 1 {name=l17 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 -160 0 0 {name=Iref value=2u}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l19 sig_type=std_logic lab=iref}
C {devices/vcvs.sym} -300 -160 0 0 {name=Ein value=1}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l20 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -340 -140 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 -160 0 0 {name=Vin value="dc 0 ac 1 sin(0 \{amp\} \{freq\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -190 0 0 {name=l24 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l25 sig_type=std_logic lab=drive}
C {devices/capa.sym} 200 -160 0 0 {name=Cload value=100f m=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -1360 200 0 0 {name=bench only_toplevel=false value="
* Defaults for hand runs: signoff drops the model line and adds its own
* corner, and its .param vdd comes after this one (the last .param wins).
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param bit0=0 bit1=0 bit2=0 amp=0.06 freq=5e6
* Guide the operating point
* ngspice can find a second DC solution of the extracted cell with out below
* vss (seen once in bandpass_ac), so out starts near V(vcm).
.nodeset v(out)=1.1
.control
set num_threads=1
set complete = 1
set amplitudes = ( 0.01 0.015 0.02 0.03 0.04 0.06 0.08 0.11 0.15 0.2 0.27 0.36 0.48 0.6 )

* Measure the codes in turn
foreach code 0 4 7

  * Set the code pins
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  set bit0 = $&b0
  set bit1 = $&b1
  set bit2 = $&b2
  alterparam bit0 = $bit0
  alterparam bit1 = $bit1
  alterparam bit2 = $bit2
  alterparam amp = 0.06
  reset

  * Find the centre frequency
  * The peak is the vertex of a parabola through the three highest points, in
  * dB against log10 of the frequency, as in bandpass_thd. A highest point at
  * either end of the sweep leaves the code unmeasured.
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
  set found = 0
  if peak > 0
    if peak < count - 1
      let d1 = x[peak - 1] - x[peak]
      let d3 = x[peak + 1] - x[peak]
      let e1 = gain[peak - 1] - gain[peak]
      let e3 = gain[peak + 1] - gain[peak]
      let a = (e1 * d3 - e3 * d1) / (d1 * d3 * (d1 - d3))
      let b = (e1 - a * d1 * d1) / d1
      let f0 = 10 ^ (x[peak] - b / (2 * a))
      let f0_code\{$code\}_mhz = f0 / 1e6
      print f0_code\{$code\}_mhz
      let period = 1 / f0
      let step = period / 64
      let stop = 10 * period
      let start = 6 * period
      let most = period / 128
      set freq = $&f0
      set tstep = $&step
      set tstop = $&stop
      set tstart = $&start
      set tmax = $&most
      set found = 1
    end
  end

  * Drive each amplitude at f0 and keep four periods after six
  * The kept periods are resampled to 256 points, so harmonic h sits at
  * bin 4h, as in bandpass_thd.
  if $found = 1
    echo amplitude_v thd_pct > thd_code\{$code\}.txt
    foreach amp $amplitudes
      alterparam freq = $freq
      alterparam amp = $amp
      reset
      tran $tstep $tstop $tstart $tmax
      linearize v(out)
      if length(v(out)) < 256
        echo Error: bandpass_thd_amplitude: the transient run of code $code at $amp V is short
        set found = 0
        break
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
      echo $amp $thd >> thd_code\{$code\}.txt
      if $amp = 0.06
        let thd_60mv_code\{$code\}_pct = thd
        print thd_60mv_code\{$code\}_pct
      end
      if $amp = 0.6
        let thd_600mv_code\{$code\}_pct = thd
        print thd_600mv_code\{$code\}_pct
      end
    end
  end
  if $found = 0
    set complete = 0
  end
end
if $complete = 0
  echo Error: bandpass_thd_amplitude: the peak of some code lies outside the sweep or a transient run is short and its curve is incomplete
end
.endc
"}
