v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template inductor_impedance: Z, L and Q of duiren_inductor against frequency} -560 -360 0 0 0.3 0.3 {}
T {As the testbench inductor_ac: Iac drives 1 A AC into ind, so Z = V(ind), L = Im(Z)/w and Q = Im(Z)/Re(Z). Iref drives 2 uA into iref. The code pins sit at the nominal code 4. vcm is left open.} -560 -320 0 0 0.25 0.25 {}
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
.param vdd=CACE\{vdd\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.ac dec 20 10k 100meg
.control
run

* Take Z, L and Q at every point
let frequency_hz = real(frequency)
let impedance = mag(v(ind))
let inductance = imag(v(ind)) / (2 * pi * frequency_hz)
let quality = imag(v(ind)) / real(v(ind))

* Write one row a frequency
* Every value must be finite, because CACE reads the rows as they stand.
if length(impedance) > 0
  if vecmin(impedance) > 0
    set wr_singlescale
    wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data impedance inductance quality
    quit 0
  end
end
echo Error: inductor_impedance: Z could not be measured and no row is written
quit 1
.endc
"}
