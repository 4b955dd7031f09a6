* ============================================================================
* cutoff.inc : cutoff of the AC plot now current
* ============================================================================
* Needs an AC plot of v(outp) and v(outn) from 10 kHz or below to 5 MHz or
* above. Leaves the vector cutoff (Hz): the last falling crossing of the
* passband maximum less 1 dB, interpolated linearly in log frequency, because
* the 1 dB Chebyshev touches that level near half its edge as well.
let gain_db = db(v(outp) - v(outn))
meas ac peak_db max gain_db
let below = gain_db - peak_db + 1
let log_freq = ln(real(frequency))
setscale log_freq
let log_cutoff = -1000
meas ac log_cutoff when below=0 fall=last
setscale frequency
let cutoff = exp(log_cutoff)
if cutoff < 1
  echo "Error: no falling crossing of the maximum less 1 dB"
  quit 1
end
if below[length(below) - 1] > 0
  echo "Error: the response is above the maximum less 1 dB at the end of the sweep"
  quit 1
end
