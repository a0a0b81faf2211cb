* Duiren inductor, coded bias, first attempt

* Hand-written for the trial of the coded bias, first attempt: the core of
* the first build, stage A switched by code2 and stage B by code0 and
* code1 for every leg, and gate-line filters of one 87.5 um xhigh_po bar
* (0.65 MOhm at tt) with a MOS-cap of two 17/20 um fingers.

.param wsw=4 lsw=0.5

.subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2
x1 vdd vss ind x vcm duiren_inductor_core
x2 vdd vss iref x ind vcm code0 code1 code2 duiren_bias
.ends

.subckt duiren_inductor_core vdd vss ind x vcm
XM1 x ind vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=2
XM2 vdd x ind vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=5
XMR vcm vcm vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=2
XC1 vss x vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=45.5 nf=2
.ends

.subckt duiren_bias vdd vss iref x ind vcm code0 code1 code2
XMD iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1
XMN pa iref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1
XPAF pa pa saf vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=12 nf=3
XSAF saf vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lsw} W={3*wsw} nf=3
XPA2 pa pa sa2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=4
XSA2 sa2 code2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lsw} W={4*wsw} nf=4
XMA nb pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=12 nf=3
XMDB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1
XMNB pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=12 nf=3
XPBF pb pb sbf vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=28 nf=7
XSBF sbf vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lsw} W={7*wsw} nf=7
XPB0 pb pb sb0 vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2
XSB0 sb0 code0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lsw} W={2*wsw} nf=2
XPB1 pb pb sb1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=4
XSB1 sb1 code1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lsw} W={4*wsw} nf=4
XRP pb pbf vss sky130_fd_pr__res_xhigh_po_0p35 L=87.5 mult=1
XCP vss pbf vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=34 nf=2
XMB1 x pbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=80 nf=5
XMBR vcm pbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=80 nf=5
XMQ nq pbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=1
XMD2 nq nq vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1
XRN nq nbf vss sky130_fd_pr__res_xhigh_po_0p35 L=87.5 mult=1
XCN vdd nbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=34 nf=2
XMB2 ind nbf vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=44 nf=11
.ends
