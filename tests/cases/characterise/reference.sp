* Duiren characterisation reference at tt
* Test input of tests/char.test, which fills in each field between at signs.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Bias an nfet and a pfet at one table row each
* The nfet's source and the pfet's body are lifted off ground, so that the
* table's VSB is met in another way than in the sweep.
vns ns 0 dc @nfet_vs@
vng ng 0 dc @nfet_vg@ ac 1
vnd nd 0 dc @nfet_vd@
vnb nb 0 dc @nfet_vb@
xn nd ng ns nb sky130_fd_pr__nfet_g5v0d10v5 l=@nfet_l@ w=@nfet_w@ nf=1
vps ps 0 dc @pfet_vs@
vpg pg 0 dc @pfet_vg@ ac 1
vpd pd 0 dc @pfet_vd@
vpb pb 0 dc @pfet_vb@
xp pd pg ps pb sky130_fd_pr__pfet_g5v0d10v5 l=@pfet_l@ w=@pfet_w@ nf=1

* Bias four pfets at the low VDS rows of one L and VGS
* They share the gate and differ only in the drain voltage, so that the fall
* of gm/gds below VDS,sat is met outside the sweep.
vsg sg 0 dc @sat_vg@
vsd1 sd1 0 dc @sat_vd1@
vsd2 sd2 0 dc @sat_vd2@
vsd3 sd3 0 dc @sat_vd3@
vsd4 sd4 0 dc @sat_vd4@
xs1 sd1 sg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@sat_l@ w=@pfet_w@ nf=1
xs2 sd2 sg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@sat_l@ w=@pfet_w@ nf=1
xs3 sd3 sg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@sat_l@ w=@pfet_w@ nf=1
xs4 sd4 sg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@sat_l@ w=@pfet_w@ nf=1

* Build a common-source stage of each device with a noiseless load
* A copy with its drain held at the table's VDS gives the drain current, from
* which the supply of the load is set before the small-signal runs.
vcg cg 0 dc @cs_nfet_vg@ ac 1
xcs cd cg 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=@cs_nfet_l@ w=@nfet_w@ nf=1
rcs csup cd @load@ noisy=0
vcsup csup 0 dc 0
xcr crd cg 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=@cs_nfet_l@ w=@nfet_w@ nf=1
vcrd crd 0 dc @cs_nfet_vd@
vdd dd 0 dc @top@
vkg kg 0 dc @cs_pfet_vg@ ac 1
xks kd kg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@cs_pfet_l@ w=@pfet_w@ nf=1
rks kd ksup @load@ noisy=0
vksup ksup 0 dc 0
xkr krd kg dd dd sky130_fd_pr__pfet_g5v0d10v5 l=@cs_pfet_l@ w=@pfet_w@ nf=1
vkrd krd 0 dc @cs_pfet_vd@

* Drive a MOS-cap
vmg mg 0 dc @cap_vg@ ac 1
xm 0 mg 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=@cap_l@ w=@cap_w@ nf=1

.control
set num_threads=1

* Read the operating points
op
let nfet_id = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
let nfet_gm = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let nfet_gds = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let nfet_gmbs = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let pfet_id = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
let pfet_gm = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pfet_gds = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let pfet_gmbs = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
print nfet_id nfet_gm nfet_gds nfet_gmbs
print pfet_id pfet_gm pfet_gds pfet_gmbs
let sat_id_1 = @m.xs1.msky130_fd_pr__pfet_g5v0d10v5[id]
let sat_gm_1 = @m.xs1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sat_gds_1 = @m.xs1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let sat_vdsat_1 = @m.xs1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let sat_id_2 = @m.xs2.msky130_fd_pr__pfet_g5v0d10v5[id]
let sat_gm_2 = @m.xs2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sat_gds_2 = @m.xs2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let sat_vdsat_2 = @m.xs2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let sat_id_3 = @m.xs3.msky130_fd_pr__pfet_g5v0d10v5[id]
let sat_gm_3 = @m.xs3.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sat_gds_3 = @m.xs3.msky130_fd_pr__pfet_g5v0d10v5[gds]
let sat_vdsat_3 = @m.xs3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let sat_id_4 = @m.xs4.msky130_fd_pr__pfet_g5v0d10v5[id]
let sat_gm_4 = @m.xs4.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sat_gds_4 = @m.xs4.msky130_fd_pr__pfet_g5v0d10v5[gds]
let sat_vdsat_4 = @m.xs4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print sat_id_1 sat_gm_1 sat_gds_1 sat_vdsat_1 sat_id_2 sat_gm_2 sat_gds_2 sat_vdsat_2
print sat_id_3 sat_gm_3 sat_gds_3 sat_vdsat_3 sat_id_4 sat_gm_4 sat_gds_4 sat_vdsat_4

* Set the supplies of the common-source stages
let nfet_supply = @cs_nfet_vd@ + abs(@m.xcr.msky130_fd_pr__nfet_g5v0d10v5[id]) * @load@
let pfet_supply = @cs_pfet_vd@ - abs(@m.xkr.msky130_fd_pr__pfet_g5v0d10v5[id]) * @load@
alter vcsup dc = nfet_supply
alter vksup dc = pfet_supply
op
let cs_nfet_vds = v(cd)
let cs_pfet_vds = @top@ - v(kd)
print cs_nfet_vds cs_pfet_vds

* Measure the gains and the gate capacitances
* Cgg comes from the AC gate current, so that it holds the overlap and does
* not reuse the model's own capacitance outputs that the sweep reads.
ac dec 1 10k 1meg
let nfet_cgg = imag(-i(vng))[0] / (2 * pi * real(frequency[0]))
let pfet_cgg = imag(-i(vpg))[0] / (2 * pi * real(frequency[0]))
print nfet_cgg pfet_cgg

* Measure Cgs and Cgd from the gate current when the source or the drain moves
* A vector made by let lives in the plot of the last analysis, so each is
* printed before the next analysis.
alter vng acmag = 0
alter vpg acmag = 0
alter vns acmag = 1
alter vps acmag = 1
ac dec 1 10k 1meg
let nfet_cgs = imag(i(vng))[0] / (2 * pi * real(frequency[0]))
let pfet_cgs = imag(i(vpg))[0] / (2 * pi * real(frequency[0]))
print nfet_cgs pfet_cgs
alter vns acmag = 0
alter vps acmag = 0
alter vnd acmag = 1
alter vpd acmag = 1
ac dec 1 10k 1meg
let nfet_cgd = imag(i(vng))[0] / (2 * pi * real(frequency[0]))
let pfet_cgd = imag(i(vpg))[0] / (2 * pi * real(frequency[0]))
print nfet_cgd pfet_cgd
let gain = mag(v(cd))
let cs_nfet_gain_10k = gain[0]
let cs_nfet_gain_1m = gain[2]
let gain = mag(v(kd))
let cs_pfet_gain_10k = gain[0]
let cs_pfet_gain_1m = gain[2]
let current = imag(-i(vmg))
let cap_current = current[1]
let cap_frequency = real(frequency[1])
print cs_nfet_gain_10k cs_nfet_gain_1m cs_pfet_gain_10k cs_pfet_gain_1m cap_current cap_frequency

* Measure the output noise of each stage
destroy all
noise v(cd) vcg dec 1 10k 1meg
setplot noise1
let cs_nfet_noise_10k = onoise_spectrum[0]
let cs_nfet_noise_1m = onoise_spectrum[2]
print cs_nfet_noise_10k cs_nfet_noise_1m
destroy all
noise v(kd) vkg dec 1 10k 1meg
setplot noise1
let cs_pfet_noise_10k = onoise_spectrum[0]
let cs_pfet_noise_1m = onoise_spectrum[2]
print cs_pfet_noise_10k cs_pfet_noise_1m
echo reference finished
quit
.endc
.end
