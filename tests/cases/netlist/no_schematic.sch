v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test input for tests/netlist.test: instantiates a symbol whose schematic does not exist.} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=a}
C {lonely_block.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M1
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=a}
