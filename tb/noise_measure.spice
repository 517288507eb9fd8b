* =============================================================================
* noise_measure.spice  gain and output noise at 915 MHz
* =============================================================================
* Needs VEMF (ac 1) as the source EMF and RFOUT as the output. Writes
* noise_vectors.txt for scripts/noise_report.py.

.control
set num_threads=1
* gain from the EMF
ac lin 1 915e6 915e6
let gain_re = real(v(rfout))
let gain_im = imag(v(rfout))
* output noise by device
noise v(rfout) VEMF lin 1 915e6 915e6 1
print all > noise_vectors.txt
print ac1.gain_re ac1.gain_im >> noise_vectors.txt
.endc
