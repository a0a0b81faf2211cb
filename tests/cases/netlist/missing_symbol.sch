v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test input for tests/netlist.test: instantiates a symbol that does not exist.} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=a}
C {duiren_no_such_block.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=a}
