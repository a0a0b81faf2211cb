* Duiren inductor operating point

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/duiren_inductor.spice

* Feed the cell
.param vdd=3.3
vvdd vdd 0 {vdd}
iiref vdd iref 2u
x1 vdd 0 ind vcm iref duiren_inductor

.control
set num_threads=1
op

* Print M1
let m1_vds = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m1_vdsat = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m1_vgs = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m1_vth = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
print m1_vds m1_vdsat m1_vgs m1_vth

* Print M2
let m2_vds = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m2_vdsat = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m2_vgs = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m2_vth = @m.x1.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print m2_vds m2_vdsat m2_vgs m2_vth

* Print MR
let mr_vds = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mr_vdsat = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mr_vgs = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mr_vth = @m.x1.x1.xmr.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mr_vds mr_vdsat mr_vgs mr_vth

* Print C1
let c1_vds = @m.x1.x1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let c1_vdsat = @m.x1.x1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let c1_vgs = @m.x1.x1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let c1_vth = @m.x1.x1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vth]
print c1_vds c1_vdsat c1_vgs c1_vth

* Print MD
let md_vds = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vds]
let md_vdsat = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let md_vgs = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let md_vth = @m.x1.x2.xmd.msky130_fd_pr__nfet_g5v0d10v5[vth]
print md_vds md_vdsat md_vgs md_vth

* Print MN
let mn_vds = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mn_vdsat = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mn_vgs = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mn_vth = @m.x1.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mn_vds mn_vdsat mn_vgs mn_vth

* Print MB2
let mb2_vds = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let mb2_vdsat = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mb2_vgs = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let mb2_vth = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mb2_vds mb2_vdsat mb2_vgs mb2_vth

* Print MP
let mp_vds = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mp_vdsat = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mp_vgs = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mp_vth = @m.x1.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mp_vds mp_vdsat mp_vgs mp_vth

* Print MB1
let mb1_vds = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mb1_vdsat = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mb1_vgs = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mb1_vth = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mb1_vds mb1_vdsat mb1_vgs mb1_vth

* Print MBR
let mbr_vds = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vds]
let mbr_vdsat = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mbr_vgs = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let mbr_vth = @m.x1.x2.xmbr.msky130_fd_pr__pfet_g5v0d10v5[vth]
print mbr_vds mbr_vdsat mbr_vgs mbr_vth
.endc

.end
