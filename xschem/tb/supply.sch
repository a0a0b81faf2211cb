v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench supply: supply current of duiren_bandpass} -1360 -560 0 0 0.4 0.4 {}
T {Eight instances, one at each tuning code, in one operating point. Instance xcodeK sits at code K (code = 4*code2 + 2*code1 + code0) and draws from its own supply Vdd_codeK, which also feeds its 2 uA reference Iref_codeK, so the current of Vdd_codeK is that of the cell with the reference included.} -1360 -500 0 0 0.25 0.25 {}
T {The ideal sources are placed here only. Each Vdd_codeK and Vcode_high give \{vdd\}, which signoff sets per corner. Each Ein copies V(vcm) of its own instance onto in, as the stage that drives the cell will. Each Cload is the 100 fF load on out.} -1360 -440 0 0 0.25 0.25 {}
C {devices/vsource.sym} -650 -160 0 0 {name=Vcode_high value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -650 -190 0 0 {name=l1 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} -650 -130 0 0 {name=l2 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 0 0 0 0 {name=xcode0}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=in_code0}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 sig_type=std_logic lab=iref_code0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 80 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=out_code0}
C {devices/lab_pin.sym} 100 20 0 1 {name=l9 sig_type=std_logic lab=vcm_code0}
C {devices/lab_pin.sym} 100 40 0 1 {name=l10 sig_type=std_logic lab=vdd_code0}
C {devices/lab_pin.sym} 100 60 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} -450 -160 0 0 {name=Vdd_code0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -450 -190 0 0 {name=l12 sig_type=std_logic lab=vdd_code0}
C {devices/lab_pin.sym} -450 -130 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -300 -160 0 0 {name=Ein_code0 value=1}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l14 sig_type=std_logic lab=in_code0}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -340 -180 0 0 {name=l16 sig_type=std_logic lab=vcm_code0}
C {devices/lab_pin.sym} -340 -140 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 -160 0 0 {name=Iref_code0 value=2u}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l18 sig_type=std_logic lab=vdd_code0}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l19 sig_type=std_logic lab=iref_code0}
C {devices/capa.sym} 200 -160 0 0 {name=Cload_code0 value=100f m=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l20 sig_type=std_logic lab=out_code0}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l21 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 1000 0 0 0 {name=xcode1}
C {devices/lab_pin.sym} 900 0 0 0 {name=l22 sig_type=std_logic lab=in_code1}
C {devices/lab_pin.sym} 900 20 0 0 {name=l23 sig_type=std_logic lab=iref_code1}
C {devices/lab_pin.sym} 900 40 0 0 {name=l24 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 900 60 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 80 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l27 sig_type=std_logic lab=out_code1}
C {devices/lab_pin.sym} 1100 20 0 1 {name=l28 sig_type=std_logic lab=vcm_code1}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l29 sig_type=std_logic lab=vdd_code1}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l30 sig_type=std_logic lab=0}
C {devices/vsource.sym} 550 -160 0 0 {name=Vdd_code1 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 550 -190 0 0 {name=l31 sig_type=std_logic lab=vdd_code1}
C {devices/lab_pin.sym} 550 -130 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 700 -160 0 0 {name=Ein_code1 value=1}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l33 sig_type=std_logic lab=in_code1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l35 sig_type=std_logic lab=vcm_code1}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/isource.sym} 800 -160 0 0 {name=Iref_code1 value=2u}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l37 sig_type=std_logic lab=vdd_code1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l38 sig_type=std_logic lab=iref_code1}
C {devices/capa.sym} 1200 -160 0 0 {name=Cload_code1 value=100f m=1}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l39 sig_type=std_logic lab=out_code1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l40 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 2000 0 0 0 {name=xcode2}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l41 sig_type=std_logic lab=in_code2}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l42 sig_type=std_logic lab=iref_code2}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l44 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l46 sig_type=std_logic lab=out_code2}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l47 sig_type=std_logic lab=vcm_code2}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l48 sig_type=std_logic lab=vdd_code2}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l49 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1550 -160 0 0 {name=Vdd_code2 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1550 -190 0 0 {name=l50 sig_type=std_logic lab=vdd_code2}
C {devices/lab_pin.sym} 1550 -130 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1700 -160 0 0 {name=Ein_code2 value=1}
C {devices/lab_pin.sym} 1700 -190 0 0 {name=l52 sig_type=std_logic lab=in_code2}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l53 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l54 sig_type=std_logic lab=vcm_code2}
C {devices/lab_pin.sym} 1660 -140 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/isource.sym} 1800 -160 0 0 {name=Iref_code2 value=2u}
C {devices/lab_pin.sym} 1800 -190 0 0 {name=l56 sig_type=std_logic lab=vdd_code2}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l57 sig_type=std_logic lab=iref_code2}
C {devices/capa.sym} 2200 -160 0 0 {name=Cload_code2 value=100f m=1}
C {devices/lab_pin.sym} 2200 -190 0 0 {name=l58 sig_type=std_logic lab=out_code2}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l59 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 3000 0 0 0 {name=xcode3}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l60 sig_type=std_logic lab=in_code3}
C {devices/lab_pin.sym} 2900 20 0 0 {name=l61 sig_type=std_logic lab=iref_code3}
C {devices/lab_pin.sym} 2900 40 0 0 {name=l62 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l63 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 2900 80 0 0 {name=l64 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l65 sig_type=std_logic lab=out_code3}
C {devices/lab_pin.sym} 3100 20 0 1 {name=l66 sig_type=std_logic lab=vcm_code3}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l67 sig_type=std_logic lab=vdd_code3}
C {devices/lab_pin.sym} 3100 60 0 1 {name=l68 sig_type=std_logic lab=0}
C {devices/vsource.sym} 2550 -160 0 0 {name=Vdd_code3 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 2550 -190 0 0 {name=l69 sig_type=std_logic lab=vdd_code3}
C {devices/lab_pin.sym} 2550 -130 0 0 {name=l70 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 2700 -160 0 0 {name=Ein_code3 value=1}
C {devices/lab_pin.sym} 2700 -190 0 0 {name=l71 sig_type=std_logic lab=in_code3}
C {devices/lab_pin.sym} 2700 -130 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2660 -180 0 0 {name=l73 sig_type=std_logic lab=vcm_code3}
C {devices/lab_pin.sym} 2660 -140 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/isource.sym} 2800 -160 0 0 {name=Iref_code3 value=2u}
C {devices/lab_pin.sym} 2800 -190 0 0 {name=l75 sig_type=std_logic lab=vdd_code3}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l76 sig_type=std_logic lab=iref_code3}
C {devices/capa.sym} 3200 -160 0 0 {name=Cload_code3 value=100f m=1}
C {devices/lab_pin.sym} 3200 -190 0 0 {name=l77 sig_type=std_logic lab=out_code3}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l78 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 4000 0 0 0 {name=xcode4}
C {devices/lab_pin.sym} 3900 0 0 0 {name=l79 sig_type=std_logic lab=in_code4}
C {devices/lab_pin.sym} 3900 20 0 0 {name=l80 sig_type=std_logic lab=iref_code4}
C {devices/lab_pin.sym} 3900 40 0 0 {name=l81 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3900 60 0 0 {name=l82 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3900 80 0 0 {name=l83 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l84 sig_type=std_logic lab=out_code4}
C {devices/lab_pin.sym} 4100 20 0 1 {name=l85 sig_type=std_logic lab=vcm_code4}
C {devices/lab_pin.sym} 4100 40 0 1 {name=l86 sig_type=std_logic lab=vdd_code4}
C {devices/lab_pin.sym} 4100 60 0 1 {name=l87 sig_type=std_logic lab=0}
C {devices/vsource.sym} 3550 -160 0 0 {name=Vdd_code4 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 3550 -190 0 0 {name=l88 sig_type=std_logic lab=vdd_code4}
C {devices/lab_pin.sym} 3550 -130 0 0 {name=l89 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 3700 -160 0 0 {name=Ein_code4 value=1}
C {devices/lab_pin.sym} 3700 -190 0 0 {name=l90 sig_type=std_logic lab=in_code4}
C {devices/lab_pin.sym} 3700 -130 0 0 {name=l91 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3660 -180 0 0 {name=l92 sig_type=std_logic lab=vcm_code4}
C {devices/lab_pin.sym} 3660 -140 0 0 {name=l93 sig_type=std_logic lab=0}
C {devices/isource.sym} 3800 -160 0 0 {name=Iref_code4 value=2u}
C {devices/lab_pin.sym} 3800 -190 0 0 {name=l94 sig_type=std_logic lab=vdd_code4}
C {devices/lab_pin.sym} 3800 -130 0 0 {name=l95 sig_type=std_logic lab=iref_code4}
C {devices/capa.sym} 4200 -160 0 0 {name=Cload_code4 value=100f m=1}
C {devices/lab_pin.sym} 4200 -190 0 0 {name=l96 sig_type=std_logic lab=out_code4}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=l97 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 5000 0 0 0 {name=xcode5}
C {devices/lab_pin.sym} 4900 0 0 0 {name=l98 sig_type=std_logic lab=in_code5}
C {devices/lab_pin.sym} 4900 20 0 0 {name=l99 sig_type=std_logic lab=iref_code5}
C {devices/lab_pin.sym} 4900 40 0 0 {name=l100 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 4900 60 0 0 {name=l101 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4900 80 0 0 {name=l102 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 5100 0 0 1 {name=l103 sig_type=std_logic lab=out_code5}
C {devices/lab_pin.sym} 5100 20 0 1 {name=l104 sig_type=std_logic lab=vcm_code5}
C {devices/lab_pin.sym} 5100 40 0 1 {name=l105 sig_type=std_logic lab=vdd_code5}
C {devices/lab_pin.sym} 5100 60 0 1 {name=l106 sig_type=std_logic lab=0}
C {devices/vsource.sym} 4550 -160 0 0 {name=Vdd_code5 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 4550 -190 0 0 {name=l107 sig_type=std_logic lab=vdd_code5}
C {devices/lab_pin.sym} 4550 -130 0 0 {name=l108 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 4700 -160 0 0 {name=Ein_code5 value=1}
C {devices/lab_pin.sym} 4700 -190 0 0 {name=l109 sig_type=std_logic lab=in_code5}
C {devices/lab_pin.sym} 4700 -130 0 0 {name=l110 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 4660 -180 0 0 {name=l111 sig_type=std_logic lab=vcm_code5}
C {devices/lab_pin.sym} 4660 -140 0 0 {name=l112 sig_type=std_logic lab=0}
C {devices/isource.sym} 4800 -160 0 0 {name=Iref_code5 value=2u}
C {devices/lab_pin.sym} 4800 -190 0 0 {name=l113 sig_type=std_logic lab=vdd_code5}
C {devices/lab_pin.sym} 4800 -130 0 0 {name=l114 sig_type=std_logic lab=iref_code5}
C {devices/capa.sym} 5200 -160 0 0 {name=Cload_code5 value=100f m=1}
C {devices/lab_pin.sym} 5200 -190 0 0 {name=l115 sig_type=std_logic lab=out_code5}
C {devices/lab_pin.sym} 5200 -130 0 0 {name=l116 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 6000 0 0 0 {name=xcode6}
C {devices/lab_pin.sym} 5900 0 0 0 {name=l117 sig_type=std_logic lab=in_code6}
C {devices/lab_pin.sym} 5900 20 0 0 {name=l118 sig_type=std_logic lab=iref_code6}
C {devices/lab_pin.sym} 5900 40 0 0 {name=l119 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 5900 60 0 0 {name=l120 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 5900 80 0 0 {name=l121 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 6100 0 0 1 {name=l122 sig_type=std_logic lab=out_code6}
C {devices/lab_pin.sym} 6100 20 0 1 {name=l123 sig_type=std_logic lab=vcm_code6}
C {devices/lab_pin.sym} 6100 40 0 1 {name=l124 sig_type=std_logic lab=vdd_code6}
C {devices/lab_pin.sym} 6100 60 0 1 {name=l125 sig_type=std_logic lab=0}
C {devices/vsource.sym} 5550 -160 0 0 {name=Vdd_code6 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 5550 -190 0 0 {name=l126 sig_type=std_logic lab=vdd_code6}
C {devices/lab_pin.sym} 5550 -130 0 0 {name=l127 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 5700 -160 0 0 {name=Ein_code6 value=1}
C {devices/lab_pin.sym} 5700 -190 0 0 {name=l128 sig_type=std_logic lab=in_code6}
C {devices/lab_pin.sym} 5700 -130 0 0 {name=l129 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 5660 -180 0 0 {name=l130 sig_type=std_logic lab=vcm_code6}
C {devices/lab_pin.sym} 5660 -140 0 0 {name=l131 sig_type=std_logic lab=0}
C {devices/isource.sym} 5800 -160 0 0 {name=Iref_code6 value=2u}
C {devices/lab_pin.sym} 5800 -190 0 0 {name=l132 sig_type=std_logic lab=vdd_code6}
C {devices/lab_pin.sym} 5800 -130 0 0 {name=l133 sig_type=std_logic lab=iref_code6}
C {devices/capa.sym} 6200 -160 0 0 {name=Cload_code6 value=100f m=1}
C {devices/lab_pin.sym} 6200 -190 0 0 {name=l134 sig_type=std_logic lab=out_code6}
C {devices/lab_pin.sym} 6200 -130 0 0 {name=l135 sig_type=std_logic lab=0}
C {duiren_bandpass.sym} 7000 0 0 0 {name=xcode7}
C {devices/lab_pin.sym} 6900 0 0 0 {name=l136 sig_type=std_logic lab=in_code7}
C {devices/lab_pin.sym} 6900 20 0 0 {name=l137 sig_type=std_logic lab=iref_code7}
C {devices/lab_pin.sym} 6900 40 0 0 {name=l138 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 6900 60 0 0 {name=l139 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 6900 80 0 0 {name=l140 sig_type=std_logic lab=code_high}
C {devices/lab_pin.sym} 7100 0 0 1 {name=l141 sig_type=std_logic lab=out_code7}
C {devices/lab_pin.sym} 7100 20 0 1 {name=l142 sig_type=std_logic lab=vcm_code7}
C {devices/lab_pin.sym} 7100 40 0 1 {name=l143 sig_type=std_logic lab=vdd_code7}
C {devices/lab_pin.sym} 7100 60 0 1 {name=l144 sig_type=std_logic lab=0}
C {devices/vsource.sym} 6550 -160 0 0 {name=Vdd_code7 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 6550 -190 0 0 {name=l145 sig_type=std_logic lab=vdd_code7}
C {devices/lab_pin.sym} 6550 -130 0 0 {name=l146 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 6700 -160 0 0 {name=Ein_code7 value=1}
C {devices/lab_pin.sym} 6700 -190 0 0 {name=l147 sig_type=std_logic lab=in_code7}
C {devices/lab_pin.sym} 6700 -130 0 0 {name=l148 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 6660 -180 0 0 {name=l149 sig_type=std_logic lab=vcm_code7}
C {devices/lab_pin.sym} 6660 -140 0 0 {name=l150 sig_type=std_logic lab=0}
C {devices/isource.sym} 6800 -160 0 0 {name=Iref_code7 value=2u}
C {devices/lab_pin.sym} 6800 -190 0 0 {name=l151 sig_type=std_logic lab=vdd_code7}
C {devices/lab_pin.sym} 6800 -130 0 0 {name=l152 sig_type=std_logic lab=iref_code7}
C {devices/capa.sym} 7200 -160 0 0 {name=Cload_code7 value=100f m=1}
C {devices/lab_pin.sym} 7200 -190 0 0 {name=l153 sig_type=std_logic lab=out_code7}
C {devices/lab_pin.sym} 7200 -130 0 0 {name=l154 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -1360 200 0 0 {name=bench only_toplevel=false value="
* Defaults for hand runs: signoff drops the model line and adds its own
* corner, and its .param vdd comes after this one (the last .param wins).
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* Guide the operating point
* ngspice can find a second DC solution of the extracted cell with out below
* vss (seen once in bandpass_ac), so every output starts near V(vcm).
.nodeset v(out_code0)=1.1 v(out_code1)=1.1 v(out_code2)=1.1 v(out_code3)=1.1 v(out_code4)=1.1 v(out_code5)=1.1 v(out_code6)=1.1 v(out_code7)=1.1
.op
.control
set num_threads=1
run

* Check the operating point
* Every output must sit within 0.3 V of its own vcm, or the run fails.
set settled = 1
foreach code 0 1 2 3 4 5 6 7
  if abs(v(out_code$code) - v(vcm_code$code)) > 0.3
    set settled = 0
  end
end
if $settled = 0
  echo Error: supply: the output of some instance sits more than 0.3 V from its vcm at the operating point
  quit 1
end

* Read the current of every code's supply
* A current that cannot be read leaves its entry at -1, so that no figure is
* printed.
let idd = vector(8) * 0 - 1
foreach code 0 1 2 3 4 5 6 7
  let idd_code$code = -1e6 * i(vdd_code$code)
  let idd[$code] = idd_code$code
end

* Take the largest of the eight
if vecmin(idd) > 0
  let idd_ua = vecmax(idd)
  let idd_nominal_ua = idd[4]
  let idd_code0_ua = idd[0]
  let idd_code1_ua = idd[1]
  let idd_code2_ua = idd[2]
  let idd_code3_ua = idd[3]
  let idd_code4_ua = idd[4]
  let idd_code5_ua = idd[5]
  let idd_code6_ua = idd[6]
  let idd_code7_ua = idd[7]
  print idd_ua
  print idd_nominal_ua
  print idd_code0_ua
  print idd_code1_ua
  print idd_code2_ua
  print idd_code3_ua
  print idd_code4_ua
  print idd_code5_ua
  print idd_code6_ua
  print idd_code7_ua
else
  * Keep commas out of the message, because echo drops them.
  echo Error: supply: the supply current of some code could not be read or is not above zero and no figure is printed
end
.endc
"}
