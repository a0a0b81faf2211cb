v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitted by sizing/emit_schematics.tcl from the sized design of duiren_bandpass (tuning code 4): band-pass cell duiren_bandpass, the inductor x1 with RF and CF. Do not edit; run make schematics and make refresh-schematics.} -400 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -240 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -200 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=iref}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -400 -80 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -400 -40 0 0 {name=p7 lab=code2}
C {devices/iopin.sym} -400 0 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=vss}
C {duiren_inductor.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -100 60 0 0 {name=l8 sig_type=std_logic lab=code2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 280 0 0 {name=RF
L=2.74
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 250 0 1 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 310 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 280 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 280 0 0 {name=CF_0
W=15.92
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 250 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 310 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 280 0 0 {name=CF_1
W=15.92
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 250 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 310 0 1 {name=l15 sig_type=std_logic lab=vss}
