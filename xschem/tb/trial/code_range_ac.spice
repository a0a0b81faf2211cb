* Duiren band-pass trial, centre frequency and noise

.include setup.spice
.include duiren_inductor.spice
.include bandpass.spice

.control
set num_threads=1

* Set the input at vcm
op
let vcm_dc = v(vcm)
alterparam vin_dc = $&vcm_dc
reset
op
let vcm_dc = v(vcm)
let idd_ua = -1e6*i(vvdd)
let offset_mv = 1e3*(v(out) - v(in))
print vcm_dc idd_ua offset_mv

* Print the headroom of the current sources
let mb1_headroom = @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.x2.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mb2_headroom = @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.x2.xmb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m1_vov = @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.x1.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
print mb1_headroom mb2_headroom m1_vov

* Sweep the response
ac dec 400 100k 100meg
wrdata response.txt mag(v(out))

* Integrate the output noise with every term
* The integrated plot is the third noise plot of this deck.
noise v(out) vin dec 50 10k 1g 1
setplot noise3
print all > noise_terms.txt
.endc

.end
