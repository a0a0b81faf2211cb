v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench bandpass_noise_density: input-referred noise density of duiren_bandpass} -1360 -560 0 0 0.4 0.4 {}
T {One instance xdut is measured at codes 0, 4 and 7 in turn. For each code the control script runs the noise analysis of bandpass_dr, V(out) against Vin from 10 kHz to 1 GHz at 50 points a decade, and writes the output noise density and the input-referred density (the output density over |V(out)/V(in)| at each frequency) in V/sqrt(Hz) to noise_codeN.txt in the run folder for the datasheet. It prints vn_out_codeN_uv, the output noise integrated over the band, and peak_gain_codeN, the greatest |V(out)/V(in)| of the sweep. Code = 4*code2 + 2*code1 + code0.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Vcode0 to Vcode2 give 0 or \{vdd\} from the parameters bit0 to bit2. Iref drives 2 uA from vdd into iref. Rquiet and Cquiet filter V(vcm) of the instance with a time constant of 1000 s, and Ein copies the filtered level, so that no noise of the vcm replica reaches in, as in bandpass_dr. Rquiet is noiseless (noisy=0). Vin adds the AC input on top, so in sits at V(vcm). Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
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

* Measure the codes in turn
foreach code 0 4 7
  set found = 1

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

  * Integrate the output noise and check every term
  * A fully-on nfet_g5v0d10v5 with its drain at its source gets negative
  * thermal noise from the kit, so a NaN or negative term fails the run, as
  * in bandpass_dr.
  noise v(out) vin dec 50 10k 1g 1
  let vn_out = onoise_total
  set vn_out = $&vn_out
  print all > noise_terms_code$code
  set bad = `grep -cv ' [0-9][.]' noise_terms_code$code`
  set terms = `grep -c '^onoise_total' noise_terms_code$code`
  if $bad > 0
    echo Error: bandpass_noise_density: code $code has $bad noise terms that are NaN or negative or not numbers in noise_terms_code$code
    set found = 0
  end
  if $terms < 2
    echo Error: bandpass_noise_density: code $code has no noise terms in noise_terms_code$code
    set found = 0
  end

  * Write the densities
  * The noise analysis leaves the spectrum in the plot before the totals.
  setplot previous
  wrdata noise_code\{$code\}.txt onoise_spectrum inoise_spectrum
  let gain = onoise_spectrum / inoise_spectrum
  let peak_gain_code\{$code\} = vecmax(gain)
  let vn_out_code\{$code\}_uv = 1e6 * $vn_out
  if $found = 1
    print vn_out_code\{$code\}_uv
    print peak_gain_code\{$code\}
  else
    set complete = 0
  end
end
if $complete = 0
  echo Error: bandpass_noise_density: some code has no usable noise and its figures are not printed
end
.endc
"}
