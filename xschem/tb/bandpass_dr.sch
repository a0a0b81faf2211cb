v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench bandpass_dr: dynamic range of duiren_bandpass} -1360 -560 0 0 0.4 0.4 {}
T {One instance xdut is measured at codes 0, 4 and 7 in turn. For each code the control script finds f0 and the peak gain by a short AC analysis, integrates the output noise from 10 kHz to 1 GHz, and searches the input amplitude a5 at 5 % THD at f0 (its first crossing from below). vn_in is the output noise over the peak gain, and the dynamic range is 20*log10(a5/sqrt(2)/vn_in). It prints dr_db, the worst of the three codes, with vn_in_uv and a5_mv of that code, and dr_codeN_db, vn_in_codeN_uv, vn_out_codeN_uv and a5_codeN_mv of each code N. Code = 4*code2 + 2*code1 + code0.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Vcode0 to Vcode2 give 0 or \{vdd\} from the parameters bit0 to bit2. Iref drives 2 uA from vdd into iref. Rquiet and Cquiet filter V(vcm) of the instance with a time constant of 1000 s, and Ein copies the filtered level, so that no noise of the vcm replica reaches in. Rquiet is noiseless (noisy=0). Vin adds the AC input and the sine of amplitude amp and frequency freq on top, so in sits at V(vcm). Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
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
C {devices/res.sym} -300 -300 0 0 {name=Rquiet value="1G noisy=0" m=1}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l29 sig_type=std_logic lab=vcm_quiet}
C {devices/capa.sym} -200 -300 0 0 {name=Cquiet value=1u m=1}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l30 sig_type=std_logic lab=vcm_quiet}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -300 -160 0 0 {name=Ein value=1}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l20 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l22 sig_type=std_logic lab=vcm_quiet}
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
set scan = ( 0.06 0.08 0.11 0.15 0.2 0.27 0.36 0.48 0.64 0.85 1 )

* Measure the codes in turn
foreach code 0 4 7
  set found = 0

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
  reset

  * Find the centre frequency and the peak gain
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
  if peak > 0
    if peak < count - 1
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
      set found = 1
    end
  end

  * Integrate the output noise and check every term
  * A fully-on nfet_g5v0d10v5 with its drain at its source gets negative
  * thermal noise from the kit, so a NaN or negative term fails the run.
  if $found = 1
    noise v(out) vin dec 50 10k 1g 1
    let vn_out = onoise_total
    set vn_out = $&vn_out
    print all > noise_terms_code$code
    set bad = `grep -cv ' [0-9][.]' noise_terms_code$code`
    set terms = `grep -c '^onoise_total' noise_terms_code$code`
    if $bad > 0
      echo Error: bandpass_dr: code $code has $bad noise terms that are NaN or negative or not numbers in noise_terms_code$code
      set found = 0
    end
    if $terms < 2
      echo Error: bandpass_dr: code $code has no noise terms in noise_terms_code$code
      set found = 0
    end
  end

  * Search for the first crossing of 5 % THD
  * THD can rise past 5 % and fall again at large amplitude, so the scan
  * climbs from 60 mV to the first point over 5 % and three steps of
  * bisection follow between it and the point below.
  set phase = 0
  if $found = 1
    set phase = 1
    set index = 1
    set steps = 0
  end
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
      echo Error: bandpass_dr: the transient run of code $code is short
      set found = 0
      set phase = 0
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
    echo bandpass_dr: code $code at $amp V peak has $thd % THD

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
  * 60 mV is an upper bound, printed only if it fails the 50 dB row.
  if $found = 1
    let vn_in = $vn_out / $peak_gain
    if $outcome = 1
      let a5 = exp(ln($low) + (ln(5) - ln($thd_low)) * (ln($high) - ln($low)) / (ln($thd_high) - ln($thd_low)))
    end
    if $outcome = 2
      let a5 = 0.06
      echo note: bandpass_dr: code $code has $thd_high % THD at 60 mV so a5 lies below 60 mV and its figures are upper bounds
    end
    if $outcome = 3
      let a5 = 1
      echo note: bandpass_dr: code $code stays under 5 % THD up to 1 V so a5 is taken as 1 V
    end
    let dr = 20 * log10(a5 / sqrt(2) / vn_in)
    if $outcome = 2
      if dr >= 50
        echo Error: bandpass_dr: code $code is over 5 % THD at 60 mV and its upper bound of the dynamic range does not decide the 50 dB row
        set found = 0
      end
    end
    set vn_out_code$code = $vn_out
    set vn_in_code$code = $&vn_in
    set a5_code$code = $&a5
    set dr_code$code = $&dr
  end
  if $found = 0
    set complete = 0
  end
end

* Print the worst code and every code
if $complete = 1
  let vn_out_code0_uv = 1e6 * $vn_out_code0
  let vn_out_code4_uv = 1e6 * $vn_out_code4
  let vn_out_code7_uv = 1e6 * $vn_out_code7
  let vn_in_code0_uv = 1e6 * $vn_in_code0
  let vn_in_code4_uv = 1e6 * $vn_in_code4
  let vn_in_code7_uv = 1e6 * $vn_in_code7
  let a5_code0_mv = 1e3 * $a5_code0
  let a5_code4_mv = 1e3 * $a5_code4
  let a5_code7_mv = 1e3 * $a5_code7
  let dr_code0_db = $dr_code0
  let dr_code4_db = $dr_code4
  let dr_code7_db = $dr_code7
  let dr_db = dr_code0_db
  let vn_in_uv = vn_in_code0_uv
  let a5_mv = a5_code0_mv
  if dr_code4_db < dr_db
    let dr_db = dr_code4_db
    let vn_in_uv = vn_in_code4_uv
    let a5_mv = a5_code4_mv
  end
  if dr_code7_db < dr_db
    let dr_db = dr_code7_db
    let vn_in_uv = vn_in_code7_uv
    let a5_mv = a5_code7_mv
  end
  print dr_db
  print vn_in_uv
  print a5_mv
  print dr_code0_db
  print dr_code4_db
  print dr_code7_db
  print vn_in_code0_uv
  print vn_in_code4_uv
  print vn_in_code7_uv
  print vn_out_code0_uv
  print vn_out_code4_uv
  print vn_out_code7_uv
  print a5_code0_mv
  print a5_code4_mv
  print a5_code7_mv
else
  echo Error: bandpass_dr: some code has no peak inside the sweep or no usable noise or THD and no figure is printed
end
.endc
"}
