v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template supply: current of duiren_bandpass from vdd, iref included} -560 -360 0 0 0.3 0.3 {}
T {One instance at code CACE\{code\}. Vdd feeds the cell and its 2 uA reference, so the current of Vdd is the supply figure. Ein copies V(vcm) into in, as the cell will be driven, so the DC current through RF comes from Ein and not from vdd. The code pins sit at vdd or ground.} -560 -320 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} -240 -150 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/capa.sym} 240 -120 0 0 {name=Cload value=100f m=1}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 -120 0 0 {name=Vcode0 value=\{vdd*CACE\{code[0]\}\} savecurrent=false}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l20 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 -120 0 0 {name=Vcode1 value=\{vdd*CACE\{code[1]\}\} savecurrent=false}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -120 0 0 {name=Vcode2 value=\{vdd*CACE\{code[2]\}\} savecurrent=false}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l24 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
.param vdd=CACE\{vdd\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.op
.control
run

* Read the current of Vdd
let idd = -i(vdd)
if length(idd) = 1
  if idd > 0
    echo $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    quit 0
  end
end
echo Error: supply: the current of Vdd could not be read or is not above zero
quit 1
.endc
"}
