* Duiren hand sizing trial of the inductor core at tt

* Load the kit's models
* ngspice 45 takes PDK_ROOT from the environment in this path. Run the deck
* as ngspice -b hand_sizing_trial.spice, with PDK_ROOT set and a .spiceinit
* of set ngbehavior=hsa and set ng_nomodcheck in the folder it is run from,
* because the kit's models need both.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Core with ideal bias currents at code 4
vvdd vdd 0 3.3
xm1 x ind 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=4 nf=2
xm2 vdd x ind 0 sky130_fd_pr__nfet_g5v0d10v5 w=21 l=4 nf=6
xc1 0 x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=45 l=20 nf=2
ib1 vdd x 10u
ib2 ind 0 20u
iac 0 ind dc 0 ac 1

.control
set num_threads=1
op
print v(ind) v(x)
show m.xm1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gmbs gds vth vdsat cgg cgs cgd
show m.xm2.msky130_fd_pr__nfet_g5v0d10v5 : id gm gmbs gds vth vdsat cgg cgs cgd
show m.xc1.msky130_fd_pr__nfet_g5v0d10v5 : cgg
ac dec 50 10k 100meg
meas ac zr find vr(ind) at=1e6
meas ac zi find vi(ind) at=1e6
let l_1mhz_uh = zi/(2*pi*1e6)*1e6
let q_1mhz = zi/zr
print l_1mhz_uh q_1mhz
.endc
.end
