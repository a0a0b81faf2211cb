v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench inductor_frequency gives L = Im(Z)/w and Q = Im(Z)/Re(Z) of duiren_inductor against frequency at code 4, with Z = V(ind) / 1 A, from 10 kHz to 100 MHz at 50 points a decade. It writes both curves to inductor_code4.txt in the run folder for the datasheet, and prints l_1mhz_uh and q_1mhz at 1 MHz and q_peak, the highest Q, at q_peak_mhz.} -560 -360 0 0 0.3 0.3 {}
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
.ac dec 50 10k 100meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* Write L and Q against frequency
let l_uh = imag(v(ind)) / (2 * pi * real(frequency)) * 1e6
let q = imag(v(ind)) / real(v(ind))
wrdata inductor_code4.txt l_uh q

* Measure L and Q at 1 MHz
* A failed measure leaves no vector, and then no figure is printed.
meas ac l_at_1mhz find l_uh at=1e6
meas ac q_at_1mhz find q at=1e6

* Find the highest Q
let count = length(q)
let peak = 0
let k = 1
while k < count
  if q[k] > q[peak]
    let peak = k
  end
  let k = k + 1
end
let q_peak = q[peak]
let q_peak_mhz = real(frequency[peak]) / 1e6

* Print the figures
set figures = 0
if length(l_at_1mhz) > 0
  if length(q_at_1mhz) > 0
    let l_1mhz_uh = l_at_1mhz
    let q_1mhz = q_at_1mhz
    print l_1mhz_uh
    print q_1mhz
    print q_peak
    print q_peak_mhz
    set figures = 1
  end
end
if $figures = 0
  echo Error: inductor_frequency: L or Q at 1 MHz could not be measured and no figure is printed
end
.endc
"}
