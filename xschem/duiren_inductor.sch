v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitted by sizing/emit_schematics.tcl from the sized design of duiren_inductor (tuning code 4): top cell duiren_inductor, joining its blocks. Do not edit; run make schematics and make refresh-schematics.} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=ind}
C {devices/opin.sym} -400 -160 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=iref}
C {devices/ipin.sym} -400 -80 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 -40 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -400 0 0 0 {name=p8 lab=code2}
C {duiren_inductor_core.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 100 80 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {duiren_bias.sym} 480 0 0 0 {name=x2}
C {devices/lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 20 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 580 40 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 60 0 1 {name=l10 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 580 80 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 20 0 0 {name=l12 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 380 40 0 0 {name=l13 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=code2}
