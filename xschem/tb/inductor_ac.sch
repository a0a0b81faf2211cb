v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench inductor_ac gives the impedance Z = V(ind) / 1 A of duiren_inductor at frequency_hz, with L = Im(Z)/w and Q = Im(Z)/Re(Z). frequency_hz is that of the sized design, from sizing.spice beside the deck (make benches copies it there).} -560 -360 0 0 0.3 0.3 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, Iref drives 2 uA into iref and Iac drives 1 A AC into ind. The code pins sit at the nominal code 4, with code2 at vdd and code1 and code0 at ground. vcm is left open.} -560 -320 0 0 0.25 0.25 {}
C {duiren_inductor.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 20 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l14 sig_type=std_logic lab=vdd}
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
* The frequency of the sized design, as .param and .csparam frequency_hz
.include sizing.spice
.ac dec 50 10k 100meg
.control
set num_threads=1
run
let real_z = real(v(ind))
let imag_z = imag(v(ind))
* Give at= the vector by name, because meas reads a named vector to seven
* digits and a substituted value has six.
meas ac z_re find real_z at=frequency_hz
meas ac z_im find imag_z at=frequency_hz
* A measure that failed leaves no vector: then no figure, and an error.
set figures = 0
if length(z_re) > 0
  if length(z_im) > 0
    let l_uh = z_im / (2 * pi * frequency_hz) * 1e6
    let q = z_im / z_re
    print l_uh
    print q
    print frequency_hz
    set figures = 1
  end
end
if $figures = 0
  echo Error: inductor_ac: Z at frequency_hz could not be measured and no figure is printed
end
.endc
"}
