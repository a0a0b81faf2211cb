v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench bandpass_ac: AC response of duiren_bandpass} -1360 -560 0 0 0.4 0.4 {}
T {Seven instances run in one AC analysis, each with its own reference, input and load. xcode4 at the nominal code 4 gives f0_mhz, gain_db, q and bw_mhz. xcode0 and xcode7 give the same at codes 0 and 7, and the four offset instances give f0 with the input 50 mV above or below V(vcm) at codes 0 and 4. Code = 4*code2 + 2*code1 + code0.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Vdd and Vcode_high give \{vdd\}, which signoff sets per corner. Each Iref drives 2 uA from vdd into its iref pin. Each Ein copies V(vcm) of its own instance, and Vin adds the offset and the 1 V AC input on top, so in sits at V(vcm) + offset. Each Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
C {devices/vsource.sym} -800 -160 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -800 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 -130 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -650 -160 0 0 {name=Vcode_high value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -650 -190 0 0 {name=l3 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} -650 -130 0 0 {name=l4 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 0 0 0 0 {name=xcode4}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=in_code4}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=iref_code4}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 80 0 0 {name=l9 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 100 0 0 1 {name=l10 sig_type=std_logic lab=out_code4}
C {devices/lab_pin.sym} 100 20 0 1 {name=l11 sig_type=std_logic lab=vcm_code4}
C {devices/lab_pin.sym} 100 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 60 0 1 {name=l13 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 -160 0 0 {name=Iref_code4 value=2u}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l15 sig_type=std_logic lab=iref_code4}
C {devices/vcvs.sym} -300 -160 0 0 {name=Ein_code4 value=1}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l16 sig_type=std_logic lab=drive_code4}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l18 sig_type=std_logic lab=vcm_code4}
C {devices/lab_pin.sym} -340 -140 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} -450 -160 0 0 {name=Vin_code4 value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -450 -190 0 0 {name=l20 sig_type=std_logic lab=in_code4}
C {devices/lab_pin.sym} -450 -130 0 0 {name=l21 sig_type=std_logic lab=drive_code4}
C {devices/capa.sym} 200 -160 0 0 {name=Cload_code4 value=100f m=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l22 sig_type=std_logic lab=out_code4}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l23 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 1000 0 0 0 {name=xcode0}
C {devices/lab_pin.sym} 900 0 0 0 {name=l24 sig_type=std_logic lab=in_code0}
C {devices/lab_pin.sym} 900 20 0 0 {name=l25 sig_type=std_logic lab=iref_code0}
C {devices/lab_pin.sym} 900 40 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 60 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 80 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l29 sig_type=std_logic lab=out_code0}
C {devices/lab_pin.sym} 1100 20 0 1 {name=l30 sig_type=std_logic lab=vcm_code0}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l32 sig_type=std_logic lab=0}
C {devices/isource.sym} 800 -160 0 0 {name=Iref_code0 value=2u}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l34 sig_type=std_logic lab=iref_code0}
C {devices/vcvs.sym} 700 -160 0 0 {name=Ein_code0 value=1}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l35 sig_type=std_logic lab=drive_code0}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l37 sig_type=std_logic lab=vcm_code0}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/vsource.sym} 550 -160 0 0 {name=Vin_code0 value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 550 -190 0 0 {name=l39 sig_type=std_logic lab=in_code0}
C {devices/lab_pin.sym} 550 -130 0 0 {name=l40 sig_type=std_logic lab=drive_code0}
C {devices/capa.sym} 1200 -160 0 0 {name=Cload_code0 value=100f m=1}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l41 sig_type=std_logic lab=out_code0}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l42 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 2000 0 0 0 {name=xcode7}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l43 sig_type=std_logic lab=in_code7}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l44 sig_type=std_logic lab=iref_code7}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l45 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l46 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l47 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l48 sig_type=std_logic lab=out_code7}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l49 sig_type=std_logic lab=vcm_code7}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l51 sig_type=std_logic lab=0}
C {devices/isource.sym} 1800 -160 0 0 {name=Iref_code7 value=2u}
C {devices/lab_pin.sym} 1800 -190 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l53 sig_type=std_logic lab=iref_code7}
C {devices/vcvs.sym} 1700 -160 0 0 {name=Ein_code7 value=1}
C {devices/lab_pin.sym} 1700 -190 0 0 {name=l54 sig_type=std_logic lab=drive_code7}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l56 sig_type=std_logic lab=vcm_code7}
C {devices/lab_pin.sym} 1660 -140 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1550 -160 0 0 {name=Vin_code7 value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1550 -190 0 0 {name=l58 sig_type=std_logic lab=in_code7}
C {devices/lab_pin.sym} 1550 -130 0 0 {name=l59 sig_type=std_logic lab=drive_code7}
C {devices/capa.sym} 2200 -160 0 0 {name=Cload_code7 value=100f m=1}
C {devices/lab_pin.sym} 2200 -190 0 0 {name=l60 sig_type=std_logic lab=out_code7}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l61 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 3000 0 0 0 {name=xcode0_offset_p50}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l62 sig_type=std_logic lab=in_code0_offset_p50}
C {devices/lab_pin.sym} 2900 20 0 0 {name=l63 sig_type=std_logic lab=iref_code0_offset_p50}
C {devices/lab_pin.sym} 2900 40 0 0 {name=l64 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l65 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2900 80 0 0 {name=l66 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l67 sig_type=std_logic lab=out_code0_offset_p50}
C {devices/lab_pin.sym} 3100 20 0 1 {name=l68 sig_type=std_logic lab=vcm_code0_offset_p50}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 60 0 1 {name=l70 sig_type=std_logic lab=0}
C {devices/isource.sym} 2800 -160 0 0 {name=Iref_code0_offset_p50 value=2u}
C {devices/lab_pin.sym} 2800 -190 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l72 sig_type=std_logic lab=iref_code0_offset_p50}
C {devices/vcvs.sym} 2700 -160 0 0 {name=Ein_code0_offset_p50 value=1}
C {devices/lab_pin.sym} 2700 -190 0 0 {name=l73 sig_type=std_logic lab=drive_code0_offset_p50}
C {devices/lab_pin.sym} 2700 -130 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2660 -180 0 0 {name=l75 sig_type=std_logic lab=vcm_code0_offset_p50}
C {devices/lab_pin.sym} 2660 -140 0 0 {name=l76 sig_type=std_logic lab=0}
C {devices/vsource.sym} 2550 -160 0 0 {name=Vin_code0_offset_p50 value="dc 0.05 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 2550 -190 0 0 {name=l77 sig_type=std_logic lab=in_code0_offset_p50}
C {devices/lab_pin.sym} 2550 -130 0 0 {name=l78 sig_type=std_logic lab=drive_code0_offset_p50}
C {devices/capa.sym} 3200 -160 0 0 {name=Cload_code0_offset_p50 value=100f m=1}
C {devices/lab_pin.sym} 3200 -190 0 0 {name=l79 sig_type=std_logic lab=out_code0_offset_p50}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l80 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 4000 0 0 0 {name=xcode0_offset_m50}
C {devices/lab_pin.sym} 3900 0 0 0 {name=l81 sig_type=std_logic lab=in_code0_offset_m50}
C {devices/lab_pin.sym} 3900 20 0 0 {name=l82 sig_type=std_logic lab=iref_code0_offset_m50}
C {devices/lab_pin.sym} 3900 40 0 0 {name=l83 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3900 60 0 0 {name=l84 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3900 80 0 0 {name=l85 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l86 sig_type=std_logic lab=out_code0_offset_m50}
C {devices/lab_pin.sym} 4100 20 0 1 {name=l87 sig_type=std_logic lab=vcm_code0_offset_m50}
C {devices/lab_pin.sym} 4100 40 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 60 0 1 {name=l89 sig_type=std_logic lab=0}
C {devices/isource.sym} 3800 -160 0 0 {name=Iref_code0_offset_m50 value=2u}
C {devices/lab_pin.sym} 3800 -190 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3800 -130 0 0 {name=l91 sig_type=std_logic lab=iref_code0_offset_m50}
C {devices/vcvs.sym} 3700 -160 0 0 {name=Ein_code0_offset_m50 value=1}
C {devices/lab_pin.sym} 3700 -190 0 0 {name=l92 sig_type=std_logic lab=drive_code0_offset_m50}
C {devices/lab_pin.sym} 3700 -130 0 0 {name=l93 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3660 -180 0 0 {name=l94 sig_type=std_logic lab=vcm_code0_offset_m50}
C {devices/lab_pin.sym} 3660 -140 0 0 {name=l95 sig_type=std_logic lab=0}
C {devices/vsource.sym} 3550 -160 0 0 {name=Vin_code0_offset_m50 value="dc -0.05 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 3550 -190 0 0 {name=l96 sig_type=std_logic lab=in_code0_offset_m50}
C {devices/lab_pin.sym} 3550 -130 0 0 {name=l97 sig_type=std_logic lab=drive_code0_offset_m50}
C {devices/capa.sym} 4200 -160 0 0 {name=Cload_code0_offset_m50 value=100f m=1}
C {devices/lab_pin.sym} 4200 -190 0 0 {name=l98 sig_type=std_logic lab=out_code0_offset_m50}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=l99 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 5000 0 0 0 {name=xcode4_offset_p50}
C {devices/lab_pin.sym} 4900 0 0 0 {name=l100 sig_type=std_logic lab=in_code4_offset_p50}
C {devices/lab_pin.sym} 4900 20 0 0 {name=l101 sig_type=std_logic lab=iref_code4_offset_p50}
C {devices/lab_pin.sym} 4900 40 0 0 {name=l102 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4900 60 0 0 {name=l103 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4900 80 0 0 {name=l104 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 5100 0 0 1 {name=l105 sig_type=std_logic lab=out_code4_offset_p50}
C {devices/lab_pin.sym} 5100 20 0 1 {name=l106 sig_type=std_logic lab=vcm_code4_offset_p50}
C {devices/lab_pin.sym} 5100 40 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5100 60 0 1 {name=l108 sig_type=std_logic lab=0}
C {devices/isource.sym} 4800 -160 0 0 {name=Iref_code4_offset_p50 value=2u}
C {devices/lab_pin.sym} 4800 -190 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4800 -130 0 0 {name=l110 sig_type=std_logic lab=iref_code4_offset_p50}
C {devices/vcvs.sym} 4700 -160 0 0 {name=Ein_code4_offset_p50 value=1}
C {devices/lab_pin.sym} 4700 -190 0 0 {name=l111 sig_type=std_logic lab=drive_code4_offset_p50}
C {devices/lab_pin.sym} 4700 -130 0 0 {name=l112 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4660 -180 0 0 {name=l113 sig_type=std_logic lab=vcm_code4_offset_p50}
C {devices/lab_pin.sym} 4660 -140 0 0 {name=l114 sig_type=std_logic lab=0}
C {devices/vsource.sym} 4550 -160 0 0 {name=Vin_code4_offset_p50 value="dc 0.05 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 4550 -190 0 0 {name=l115 sig_type=std_logic lab=in_code4_offset_p50}
C {devices/lab_pin.sym} 4550 -130 0 0 {name=l116 sig_type=std_logic lab=drive_code4_offset_p50}
C {devices/capa.sym} 5200 -160 0 0 {name=Cload_code4_offset_p50 value=100f m=1}
C {devices/lab_pin.sym} 5200 -190 0 0 {name=l117 sig_type=std_logic lab=out_code4_offset_p50}
C {devices/lab_pin.sym} 5200 -130 0 0 {name=l118 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 6000 0 0 0 {name=xcode4_offset_m50}
C {devices/lab_pin.sym} 5900 0 0 0 {name=l119 sig_type=std_logic lab=in_code4_offset_m50}
C {devices/lab_pin.sym} 5900 20 0 0 {name=l120 sig_type=std_logic lab=iref_code4_offset_m50}
C {devices/lab_pin.sym} 5900 40 0 0 {name=l121 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 5900 60 0 0 {name=l122 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 5900 80 0 0 {name=l123 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 6100 0 0 1 {name=l124 sig_type=std_logic lab=out_code4_offset_m50}
C {devices/lab_pin.sym} 6100 20 0 1 {name=l125 sig_type=std_logic lab=vcm_code4_offset_m50}
C {devices/lab_pin.sym} 6100 40 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6100 60 0 1 {name=l127 sig_type=std_logic lab=0}
C {devices/isource.sym} 5800 -160 0 0 {name=Iref_code4_offset_m50 value=2u}
C {devices/lab_pin.sym} 5800 -190 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5800 -130 0 0 {name=l129 sig_type=std_logic lab=iref_code4_offset_m50}
C {devices/vcvs.sym} 5700 -160 0 0 {name=Ein_code4_offset_m50 value=1}
C {devices/lab_pin.sym} 5700 -190 0 0 {name=l130 sig_type=std_logic lab=drive_code4_offset_m50}
C {devices/lab_pin.sym} 5700 -130 0 0 {name=l131 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 5660 -180 0 0 {name=l132 sig_type=std_logic lab=vcm_code4_offset_m50}
C {devices/lab_pin.sym} 5660 -140 0 0 {name=l133 sig_type=std_logic lab=0}
C {devices/vsource.sym} 5550 -160 0 0 {name=Vin_code4_offset_m50 value="dc -0.05 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 5550 -190 0 0 {name=l134 sig_type=std_logic lab=in_code4_offset_m50}
C {devices/lab_pin.sym} 5550 -130 0 0 {name=l135 sig_type=std_logic lab=drive_code4_offset_m50}
C {devices/capa.sym} 6200 -160 0 0 {name=Cload_code4_offset_m50 value=100f m=1}
C {devices/lab_pin.sym} 6200 -190 0 0 {name=l136 sig_type=std_logic lab=out_code4_offset_m50}
C {devices/lab_pin.sym} 6200 -130 0 0 {name=l137 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -1360 200 0 0 {name=bench only_toplevel=false value="
* Defaults for hand runs: signoff drops the model line and adds its own
* corner, and its .param vdd comes after this one (the last .param wins).
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* Guide the operating point
* In one mismatch sample at tt ngspice found a second DC solution of the
* extracted cell with out at -1.27 V, below vss, which no element can hold;
* a starting guess near V(vcm) keeps every instance on the working one.
.nodeset v(out_code4)=1.1 v(out_code0)=1.1 v(out_code7)=1.1 v(out_code0_offset_p50)=1.1 v(out_code0_offset_m50)=1.1 v(out_code4_offset_p50)=1.1 v(out_code4_offset_m50)=1.1
.ac dec 100 100k 100meg
.control
set num_threads=1

* Check the operating point
* Every output must sit within 0.3 V of its own vcm, or the run fails.
op
set settled = 1
foreach name code4 code0 code7 code0_offset_p50 code0_offset_m50 code4_offset_p50 code4_offset_m50
  if abs(v(out_$name) - v(vcm_$name)) > 0.3
    set settled = 0
  end
end
if $settled = 0
  echo Error: bandpass_ac: the output of some instance sits more than 0.3 V from its vcm at the operating point
  quit 1
end
run

* Find the peak of every instance
* The peak is the vertex of a parabola through the three highest points, in
* dB against log10 of the frequency. A highest point at either end of the
* sweep leaves the instance unmeasured.
let x = log10(real(frequency))
let count = length(x)
foreach name code4 code0 code7 code0_offset_p50 code0_offset_m50 code4_offset_p50 code4_offset_m50
  let found_$name = 0
  let gain = db(v(out_$name) / v(in_$name))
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
      let f0_$name = 10 ^ (x[peak] - b / (2 * a))
      let peak_db_$name = gain[peak] - b * b / (4 * a)
      let index_$name = peak
      let found_$name = 1
    end
  end
end

* Find the -3 dB edges at codes 4, 0 and 7
* Each edge is the first point on its side of the peak that lies more than
* 10*log10(2) dB below it, interpolated linearly with the point before, in
* dB against log10 of the frequency.
foreach name code4 code0 code7
  let measured_$name = 0
  if found_$name = 1
    let gain = db(v(out_$name) / v(in_$name))
    let level = peak_db_$name - 10 * log10(2)
    let k = index_$name
    while k > 0
      if gain[k] < level
        break
      end
      let k = k - 1
    end
    if gain[k] < level
      let low = x[k] + (level - gain[k]) * (x[k + 1] - x[k]) / (gain[k + 1] - gain[k])
      let k = index_$name
      while k < count - 1
        if gain[k] < level
          break
        end
        let k = k + 1
      end
      if gain[k] < level
        let high = x[k - 1] + (level - gain[k - 1]) * (x[k] - x[k - 1]) / (gain[k] - gain[k - 1])
        let bw_$name = 10 ^ high - 10 ^ low
        let measured_$name = 1
      end
    end
  end
end

* Print the figures of every measured instance
set complete = 1
if measured_code4 = 1
  let f0_mhz = f0_code4 / 1e6
  let gain_db = peak_db_code4
  let q = f0_code4 / bw_code4
  let bw_mhz = bw_code4 / 1e6
  print f0_mhz
  print gain_db
  print q
  print bw_mhz
else
  set complete = 0
end
if measured_code0 = 1
  let f0_code0_mhz = f0_code0 / 1e6
  let gain_code0_db = peak_db_code0
  let q_code0 = f0_code0 / bw_code0
  print f0_code0_mhz
  print gain_code0_db
  print q_code0
else
  set complete = 0
end
if measured_code7 = 1
  let f0_code7_mhz = f0_code7 / 1e6
  let gain_code7_db = peak_db_code7
  let q_code7 = f0_code7 / bw_code7
  print f0_code7_mhz
  print gain_code7_db
  print q_code7
else
  set complete = 0
end
if found_code0_offset_p50 = 1
  let f0_code0_offset_p50_mhz = f0_code0_offset_p50 / 1e6
  print f0_code0_offset_p50_mhz
else
  set complete = 0
end
if found_code0_offset_m50 = 1
  let f0_code0_offset_m50_mhz = f0_code0_offset_m50 / 1e6
  print f0_code0_offset_m50_mhz
else
  set complete = 0
end
if found_code4_offset_p50 = 1
  let f0_code4_offset_p50_mhz = f0_code4_offset_p50 / 1e6
  print f0_code4_offset_p50_mhz
else
  set complete = 0
end
if found_code4_offset_m50 = 1
  let f0_code4_offset_m50_mhz = f0_code4_offset_m50 / 1e6
  print f0_code4_offset_m50_mhz
else
  set complete = 0
end
if $complete = 0
  * Keep commas out of the message, because echo drops them.
  echo Error: bandpass_ac: a peak or a -3 dB edge of some instance lies outside the sweep and its figures are not printed
end
.endc
"}
