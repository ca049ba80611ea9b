* THD OF TONE_SIGNAL
* Needs the tone.inc window and thd_fundamental_hz, and leaves distortion_dbc from harmonics 2 to 5.
let tone_freq = thd_fundamental_hz
.include bench/measure/tone.inc
let distortion_fundamental = tone_amplitude
let distortion_power = 0
let distortion_harmonic = 2
while distortion_harmonic le 5
  let tone_freq = distortion_harmonic * thd_fundamental_hz
.include bench/measure/tone.inc
  let distortion_power = distortion_power + tone_amplitude^2
  let distortion_harmonic = distortion_harmonic + 1
end
let distortion_dbc = 10 * log10(distortion_power / distortion_fundamental^2)
