* =============================================================================
* noise_measure_diff.spice  differential gain and output noise at 915 MHz
* =============================================================================
* Needs VEMF (ac 1) as the differential source EMF and RFOUTP and RFOUTN as
* the outputs. Writes noise_vectors.txt for scripts/noise_report.py with
* --differential.

.control
set num_threads=1
* gain from the differential EMF
ac lin 1 915e6 915e6
let gain_re = real(v(rfoutp) - v(rfoutn))
let gain_im = imag(v(rfoutp) - v(rfoutn))
* output noise by device, across the outputs
noise v(rfoutp, rfoutn) VEMF lin 1 915e6 915e6 1
print all > noise_vectors.txt
print ac1.gain_re ac1.gain_im >> noise_vectors.txt
.endc
