* ----------------------------------------------------------------------
* noise_measure.inc  input noise integrated over the ECG band
* ----------------------------------------------------------------------

.control
set num_threads=1
noise v(vout) vin dec 50 0.5 150
setplot noise2
let input_noise_uvrms = inoise_total * 1e6
echo "input_noise_uvrms = $&input_noise_uvrms"
.endc
