v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template inductor_code: L and Q of duiren_inductor at 1 MHz for every tuning code, and the tuning ratio, as the testbench inductor_code. Instance xK sits at code K (code = 4*code2 + 2*code1 + code0), with Z = V(indK) for its own 1 A AC current, so one AC run gives all eight.} -560 -360 0 0 0.3 0.3 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which CACE sets, and ties each code pin at 1 to vdd and at 0 to ground. IrefK drives 2 uA into irefK and IacK drives 1 A AC into indK. The vcmK nets are left open.} -560 -320 0 0 0.25 0.25 {}
C {devices/vsource.sym} -480 -120 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -90 0 0 {name=l2 sig_type=std_logic lab=0}
C {duiren_inductor.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 40 0 1 {name=l5 sig_type=std_logic lab=ind0}
C {devices/lab_pin.sym} 100 60 0 1 {name=l6 sig_type=std_logic lab=vcm0}
C {devices/lab_pin.sym} -100 0 0 0 {name=l7 sig_type=std_logic lab=iref0}
C {devices/lab_pin.sym} -100 20 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 -120 0 0 {name=Iref0 value=2u}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l12 sig_type=std_logic lab=iref0}
C {devices/isource.sym} 200 -120 0 0 {name=Iac0 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l14 sig_type=std_logic lab=ind0}
C {duiren_inductor.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 700 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 20 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 40 0 1 {name=l17 sig_type=std_logic lab=ind1}
C {devices/lab_pin.sym} 700 60 0 1 {name=l18 sig_type=std_logic lab=vcm1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l19 sig_type=std_logic lab=iref1}
C {devices/lab_pin.sym} 500 20 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 40 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/isource.sym} 400 -120 0 0 {name=Iref1 value=2u}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l24 sig_type=std_logic lab=iref1}
C {devices/isource.sym} 800 -120 0 0 {name=Iac1 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l26 sig_type=std_logic lab=ind1}
C {duiren_inductor.sym} 1200 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 20 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l29 sig_type=std_logic lab=ind2}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l30 sig_type=std_logic lab=vcm2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l31 sig_type=std_logic lab=iref2}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/isource.sym} 1000 -120 0 0 {name=Iref2 value=2u}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l36 sig_type=std_logic lab=iref2}
C {devices/isource.sym} 1400 -120 0 0 {name=Iac2 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l38 sig_type=std_logic lab=ind2}
C {duiren_inductor.sym} 1800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l40 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l41 sig_type=std_logic lab=ind3}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l42 sig_type=std_logic lab=vcm3}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l43 sig_type=std_logic lab=iref3}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 60 0 0 {name=l46 sig_type=std_logic lab=0}
C {devices/isource.sym} 1600 -120 0 0 {name=Iref3 value=2u}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l48 sig_type=std_logic lab=iref3}
C {devices/isource.sym} 2000 -120 0 0 {name=Iac3 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2000 -90 0 0 {name=l50 sig_type=std_logic lab=ind3}
C {duiren_inductor.sym} 2400 0 0 0 {name=x4}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 20 0 1 {name=l52 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2500 40 0 1 {name=l53 sig_type=std_logic lab=ind4}
C {devices/lab_pin.sym} 2500 60 0 1 {name=l54 sig_type=std_logic lab=vcm4}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l55 sig_type=std_logic lab=iref4}
C {devices/lab_pin.sym} 2300 20 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2300 40 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 2200 -120 0 0 {name=Iref4 value=2u}
C {devices/lab_pin.sym} 2200 -150 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2200 -90 0 0 {name=l60 sig_type=std_logic lab=iref4}
C {devices/isource.sym} 2600 -120 0 0 {name=Iac4 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 2600 -150 0 0 {name=l61 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2600 -90 0 0 {name=l62 sig_type=std_logic lab=ind4}
C {duiren_inductor.sym} 3000 0 0 0 {name=x5}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 20 0 1 {name=l64 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l65 sig_type=std_logic lab=ind5}
C {devices/lab_pin.sym} 3100 60 0 1 {name=l66 sig_type=std_logic lab=vcm5}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l67 sig_type=std_logic lab=iref5}
C {devices/lab_pin.sym} 2900 20 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 40 0 0 {name=l69 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 2800 -120 0 0 {name=Iref5 value=2u}
C {devices/lab_pin.sym} 2800 -150 0 0 {name=l71 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2800 -90 0 0 {name=l72 sig_type=std_logic lab=iref5}
C {devices/isource.sym} 3200 -120 0 0 {name=Iac5 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 3200 -150 0 0 {name=l73 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3200 -90 0 0 {name=l74 sig_type=std_logic lab=ind5}
C {duiren_inductor.sym} 3600 0 0 0 {name=x6}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 20 0 1 {name=l76 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3700 40 0 1 {name=l77 sig_type=std_logic lab=ind6}
C {devices/lab_pin.sym} 3700 60 0 1 {name=l78 sig_type=std_logic lab=vcm6}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l79 sig_type=std_logic lab=iref6}
C {devices/lab_pin.sym} 3500 20 0 0 {name=l80 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3500 40 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 60 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 3400 -120 0 0 {name=Iref6 value=2u}
C {devices/lab_pin.sym} 3400 -150 0 0 {name=l83 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3400 -90 0 0 {name=l84 sig_type=std_logic lab=iref6}
C {devices/isource.sym} 3800 -120 0 0 {name=Iac6 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 3800 -150 0 0 {name=l85 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3800 -90 0 0 {name=l86 sig_type=std_logic lab=ind6}
C {duiren_inductor.sym} 4200 0 0 0 {name=x7}
C {devices/lab_pin.sym} 4300 0 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4300 20 0 1 {name=l88 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4300 40 0 1 {name=l89 sig_type=std_logic lab=ind7}
C {devices/lab_pin.sym} 4300 60 0 1 {name=l90 sig_type=std_logic lab=vcm7}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l91 sig_type=std_logic lab=iref7}
C {devices/lab_pin.sym} 4100 20 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 40 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 60 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 4000 -120 0 0 {name=Iref7 value=2u}
C {devices/lab_pin.sym} 4000 -150 0 0 {name=l95 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4000 -90 0 0 {name=l96 sig_type=std_logic lab=iref7}
C {devices/isource.sym} 4400 -120 0 0 {name=Iac7 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 4400 -150 0 0 {name=l97 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4400 -90 0 0 {name=l98 sig_type=std_logic lab=ind7}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
.param vdd=CACE\{vdd\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.ac dec 10 100k 10meg
.control
run

* Measure Z at 1 MHz for each code
* A failed measure leaves no vector and adds no count.
let l_uh = vector(8)
let q = vector(8)
let measured = 0
foreach code 0 1 2 3 4 5 6 7
  meas ac z_re$code find vr(ind$code) at=1e6
  meas ac z_im$code find vi(ind$code) at=1e6
  if length(z_re$code) > 0
    if length(z_im$code) > 0
      let l_uh[$code] = z_im$code / (2 * pi * 1e6) * 1e6
      let q[$code] = z_im$code / z_re$code
      let measured = measured + 1
    end
  end
end

* Write one row a code
* Every L must be positive, because a code that is not inductive at 1 MHz
* makes the ratio meaningless. L is written in H.
if measured = 8
  if vecmin(l_uh) > 0
    let tuning_ratio = vecmax(l_uh) / vecmin(l_uh)
    let k = 0
    foreach code 0 1 2 3 4 5 6 7
      let inductance = l_uh[k] * 1e-6
      let quality = q[k]
      if k = 0
        echo $code $&inductance $&quality $&tuning_ratio > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      else
        echo $code $&inductance $&quality $&tuning_ratio >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      end
      let k = k + 1
    end
    quit 0
  end
end
* Keep commas out of the message, because echo drops them.
echo Error: inductor_code: L at 1 MHz could not be measured or is not positive at some code
quit 1
.endc
"}
