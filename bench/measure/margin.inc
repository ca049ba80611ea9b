* PHASE MARGIN OF LOOP_GAIN
* Reads a complex loop gain in the last AC plot, positive and real at low frequency, and leaves
* margin_deg and margin_crossover_hz. margin_min_deg keeps the smallest margin seen so far.
let margin_magnitude = mag(loop_gain)
let margin_phase_deg = cph(loop_gain) * 180 / pi
meas ac margin_crossover_hz when margin_magnitude=1 fall=1
meas ac margin_phase_at find margin_phase_deg at=$&margin_crossover_hz
let margin_deg = 180 + margin_phase_at
if margin_deg lt margin_min_deg
  let margin_min_deg = margin_deg
end
