v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench bandpass_response: response of duiren_bandpass against frequency at every code} -1360 -560 0 0 0.4 0.4 {}
T {One instance xdut takes the codes 0 to 7 in turn. For each code the control script runs an AC analysis of in to out from 100 kHz to 100 MHz at 100 points a decade, as bandpass_ac does, and writes |V(out)/V(in)| in dB against frequency to response_codeN.txt in the run folder for the datasheet. It prints f0_codeN_mhz and gain_codeN_db, the peak of each curve. Code = 4*code2 + 2*code1 + code0.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Vcode0 to Vcode2 give 0 or \{vdd\} from the parameters bit0 to bit2. Iref drives 2 uA from vdd into iref. Ein copies V(vcm) of the instance, and Vin adds the 1 V AC input on top, so in sits at V(vcm). Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} -400 -160 0 0 {name=Vin value="dc 0 ac 1" savecurrent=false}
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
.param bit0=0 bit1=0 bit2=0
* Guide the operating point
* ngspice can find a second DC solution of the extracted cell with out below
* vss (seen once in bandpass_ac), so out starts near V(vcm).
.nodeset v(out)=1.1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set complete = 1

* Sweep the codes in turn
foreach code 0 1 2 3 4 5 6 7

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

  * Check the operating point
  * The output must sit within 0.3 V of vcm, as in bandpass_ac.
  op
  if abs(v(out) - v(vcm)) > 0.3
    echo Error: bandpass_response: at code $code the output sits more than 0.3 V from vcm at the operating point
    quit 1
  end

  * Write the response
  ac dec 100 100k 100meg
  let gain_db = db(v(out) / v(in))
  wrdata response_code\{$code\}.txt gain_db

  * Find the peak
  * The peak is the vertex of a parabola through the three highest points, in
  * dB against log10 of the frequency, as in bandpass_ac. A highest point at
  * either end of the sweep leaves the code unmeasured.
  let x = log10(real(frequency))
  let count = length(x)
  let peak = 0
  let k = 1
  while k < count
    if gain_db[k] > gain_db[peak]
      let peak = k
    end
    let k = k + 1
  end
  set found = 0
  if peak > 0
    if peak < count - 1
      let d1 = x[peak - 1] - x[peak]
      let d3 = x[peak + 1] - x[peak]
      let e1 = gain_db[peak - 1] - gain_db[peak]
      let e3 = gain_db[peak + 1] - gain_db[peak]
      let a = (e1 * d3 - e3 * d1) / (d1 * d3 * (d1 - d3))
      let b = (e1 - a * d1 * d1) / d1
      let f0_code\{$code\}_mhz = 10 ^ (x[peak] - b / (2 * a)) / 1e6
      let gain_code\{$code\}_db = gain_db[peak] - b * b / (4 * a)
      print f0_code\{$code\}_mhz
      print gain_code\{$code\}_db
      set found = 1
    end
  end
  if $found = 0
    set complete = 0
  end
end
if $complete = 0
  echo Error: bandpass_response: the peak of some code lies outside the sweep and its figures are not printed
end
.endc
"}
