v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template inductor_prediction: L and Q of duiren_inductor at the frequency of the sized design, against the prediction of the sizing} -560 -360 0 0 0.3 0.3 {}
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
* frequency_hz and the predicted L and Q of every corner
.include CACE\{root\}/build/cace/prediction.spice
.ac dec 50 10k 100meg
.control
run

* Measure Z at frequency_hz
* Give at= the vector by name, because meas reads a named vector to seven
* digits and a substituted value has six.
let real_z = real(v(ind))
let imag_z = imag(v(ind))
meas ac z_re find real_z at=frequency_hz
meas ac z_im find imag_z at=frequency_hz

* Compare L and Q with the prediction
* The errors are |predicted - simulated| / simulated, written as fractions.
if length(z_re) > 0
  if length(z_im) > 0
    let l_uh = z_im / (2 * pi * frequency_hz) * 1e6
    let q = z_im / z_re
    if l_uh > 0
      if q > 0
        let inductance = l_uh * 1e-6
        let l_error = abs(l_predicted_uh_CACE\{corner\} - l_uh) / l_uh
        let q_error = abs(q_predicted_CACE\{corner\} - q) / q
        echo $&inductance $&q $&l_error $&q_error > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
        quit 0
      end
    end
  end
end
echo Error: inductor_prediction: Z at frequency_hz could not be measured or L or Q is not positive
quit 1
.endc
"}
