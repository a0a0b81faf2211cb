v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench operating_point prints the simulator's own VDS, VDS,sat, VGS and VTH of every device of duiren_inductor.} -560 -360 0 0 0.3 0.3 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Iref drives 2 uA into iref. ind and vcm are left open.} -560 -320 0 0 0.25 0.25 {}
T {The device names are those of the schematic netlist, so run this testbench with signoff sim --schematic.} -560 -290 0 0 0.25 0.25 {}
C {duiren_inductor.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/vsource.sym} -480 -120 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -90 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/isource.sym} -320 -120 0 0 {name=Iref value=2u}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
* Give defaults for hand runs
* signoff drops the model line and sets its own corner and vdd.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.control
set num_threads=1
op

* Print M1
let m1_vds = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m1_vdsat = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m1_vgs = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m1_vth = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
print m1_vds
print m1_vdsat
print m1_vgs
print m1_vth

* Print M2
let m2_vds = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m2_vdsat = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m2_vgs = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m2_vth = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print m2_vds
print m2_vdsat
print m2_vgs
print m2_vth

* Print MR
let mr_vds = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mr_vdsat = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mr_vgs = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mr_vth = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mr_vds
print mr_vdsat
print mr_vgs
print mr_vth

* Print C1
* The sizing writes these lines, because a MOS-cap C1 has an operating
* point and a MIM C1 has none.
.include c1_probe.spice

* Print MD
let md_vds = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vds]
let md_vdsat = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let md_vgs = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let md_vth = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vth]
print md_vds
print md_vdsat
print md_vgs
print md_vth

* Print MN
let mn_vds = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mn_vdsat = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mn_vgs = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mn_vth = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mn_vds
print mn_vdsat
print mn_vgs
print mn_vth

* Print MB2
let mb2_vds = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mb2_vdsat = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mb2_vgs = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mb2_vth = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mb2_vds
print mb2_vdsat
print mb2_vgs
print mb2_vth

* Print MP
let mp_vds = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mp_vdsat = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mp_vgs = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mp_vth = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mp_vds
print mp_vdsat
print mp_vgs
print mp_vth

* Print MB1
let mb1_vds = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mb1_vdsat = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mb1_vgs = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mb1_vth = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mb1_vds
print mb1_vdsat
print mb1_vgs
print mb1_vth

* Print MBR
let mbr_vds = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mbr_vdsat = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mbr_vgs = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mbr_vth = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mbr_vds
print mbr_vdsat
print mbr_vgs
print mbr_vth
.endc
"}
