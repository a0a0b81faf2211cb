v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitted by sizing/emit_schematics.tcl from the sized design of duiren_inductor (tuning code 4): block bias, cell duiren_bias. Do not edit; run make schematics and make refresh-schematics.} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=ind}
C {devices/opin.sym} -400 -80 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -400 -40 0 0 {name=p7 lab=code0}
C {devices/ipin.sym} -400 0 0 0 {name=p8 lab=code1}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=code2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MD
L=8
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -200 0 0 {name=MN
L=8
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l5 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=MAF
L=8
W=12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l9 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l10 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l11 sig_type=std_logic lab=sa_fixed}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -200 0 0 {name=SAF
L=0.5
W=12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l13 sig_type=std_logic lab=sa_fixed}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 40 0 0 {name=MAC2
L=8
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} -20 40 0 0 {name=l18 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 20 10 0 1 {name=l19 sig_type=std_logic lab=sa_code2}
C {devices/lab_pin.sym} 20 40 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 40 0 0 {name=SAC2
L=0.5
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 70 0 1 {name=l21 sig_type=std_logic lab=sa_code2}
C {devices/lab_pin.sym} 300 40 0 0 {name=l22 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 340 10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 40 0 0 {name=MPF
L=8
W=28
nf=7
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 70 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 40 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 10 0 1 {name=l27 sig_type=std_logic lab=sp_fixed}
C {devices/lab_pin.sym} 660 40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 40 0 0 {name=SPF
L=0.5
W=28
nf=7
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 70 0 1 {name=l29 sig_type=std_logic lab=sp_fixed}
C {devices/lab_pin.sym} 940 40 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 10 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 40 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 280 0 0 {name=MPC0
L=8
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=sp_code0}
C {devices/lab_pin.sym} 20 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 280 0 0 {name=SPC0
L=0.5
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 310 0 1 {name=l37 sig_type=std_logic lab=sp_code0}
C {devices/lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 340 250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 280 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 280 0 0 {name=MPC1
L=8
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 310 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 250 0 1 {name=l43 sig_type=std_logic lab=sp_code1}
C {devices/lab_pin.sym} 660 280 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 280 0 0 {name=SPC1
L=0.5
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 310 0 1 {name=l45 sig_type=std_logic lab=sp_code1}
C {devices/lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 280 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MAO
L=8
W=12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 520 0 0 {name=MDB
L=8
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 490 0 1 {name=l53 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 300 520 0 0 {name=l54 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 340 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 520 0 0 {name=MNB
L=8
W=12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 490 0 1 {name=l57 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 520 0 0 {name=l58 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 660 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 520 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 520 0 0 {name=RP
L=350
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 490 0 1 {name=l61 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 550 0 1 {name=l62 sig_type=std_logic lab=pbias_f}
C {devices/lab_pin.sym} 940 520 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 760 0 0 {name=CP
L=20
W=17
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l65 sig_type=std_logic lab=pbias_f}
C {devices/lab_pin.sym} 20 790 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 760 0 0 {name=MB1
L=8
W=80
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 790 0 1 {name=l68 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 760 0 0 {name=l69 sig_type=std_logic lab=pbias_f}
C {devices/lab_pin.sym} 340 730 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 760 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 760 0 0 {name=MBR
L=8
W=80
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 790 0 1 {name=l72 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 760 0 0 {name=l73 sig_type=std_logic lab=pbias_f}
C {devices/lab_pin.sym} 660 730 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 760 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 760 0 0 {name=MQ
L=8
W=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 790 0 1 {name=l76 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 760 0 0 {name=l77 sig_type=std_logic lab=pbias_f}
C {devices/lab_pin.sym} 980 730 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 760 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MD2
L=8
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l80 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 1000 0 0 {name=RN
L=350
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 970 0 1 {name=l84 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l85 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1000 0 0 {name=CN
L=20
W=17
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l88 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 660 970 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1000 0 0 {name=MB2
L=8
W=44
nf=11
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 970 0 1 {name=l91 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l92 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l94 sig_type=std_logic lab=vss}
