v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench inductor_ac gives the impedance Z = V(ind) / 1 A of duiren_inductor at 1 MHz, with L = Im(Z)/w and Q = Im(Z)/Re(Z).} -560 -360 0 0 0.3 0.3 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, Iref drives 2 uA into iref and Iac drives 1 A AC into ind. vcm is left open.} -560 -320 0 0 0.25 0.25 {}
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
C {devices/isource.sym} 320 -120 0 0 {name=Iac value="dc 0 ac 1"}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l11 sig_type=std_logic lab=ind}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
* Defaults for hand runs: signoff drops the model line and adds its own
* corner, and its .param vdd comes after this one (the last .param wins).
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.ac dec 50 10k 100meg
.control
set num_threads=1
run
let z_re = real(v(ind))
let z_im = imag(v(ind))
meas ac z_re_1mhz find z_re at=1meg
meas ac z_im_1mhz find z_im at=1meg
* A measure that failed leaves no vector: then no figure, and an error.
set figures = 0
if length(z_re_1mhz) > 0
  if length(z_im_1mhz) > 0
    let l_1mhz_uh = z_im_1mhz / (2 * pi * 1e6) * 1e6
    let q_1mhz = z_im_1mhz / z_re_1mhz
    print l_1mhz_uh
    print q_1mhz
    set figures = 1
  end
end
if $figures = 0
  echo Error: inductor_ac: Z at 1 MHz could not be measured and no figure is printed
end
.endc
"}
