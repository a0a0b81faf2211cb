* Duiren band-pass trial, integrated output noise at tt

.include setup.spice
.include duiren_inductor.spice
.include bandpass.spice

.control
set num_threads=1

* Set the input at vcm
* Any DC difference across RF moves I2, so the input follows the replica.
op
let vcm_dc = v(vcm)
alterparam vin_dc = $&vcm_dc
reset
op
let vcm_dc = v(vcm)
let offset_mv = 1e3*(v(out) - v(in))
print vcm_dc offset_mv

* Integrate the output noise from 10 kHz to 1 GHz with every term
noise v(out) vin dec 50 10k 1g 1
print all
echo noise trial finished
.endc

.end
