v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitted by sizing/emit_schematics.tcl from the sized design of duiren_inductor (tuning code 4): block core, cell duiren_inductor_core. Do not edit; run make schematics and make refresh-schematics.} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=ind}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=x}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=vcm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1
L=8
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -200 0 0 {name=M2
L=8
W=48
nf=12
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l7 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -200 0 0 {name=MR
L=8
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -200 0 0 {name=C1
L=20
W=36.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
