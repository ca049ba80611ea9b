* AMPLITUDE OF ONE TONE IN TONE_SIGNAL
* Needs a uniformly sampled plot, tone_freq, and a window from tone_start to tone_stop of whole periods.
* Leaves tone_amplitude.
let tone_window = (time ge tone_start) * (time lt tone_stop)
let tone_dc = mean(tone_signal * tone_window) / mean(tone_window)
let tone_phase = 2 * pi * tone_freq * time
let tone_in_phase = 2 * mean((tone_signal - tone_dc) * cos(tone_phase) * tone_window) / mean(tone_window)
let tone_quadrature = 2 * mean((tone_signal - tone_dc) * sin(tone_phase) * tone_window) / mean(tone_window)
let tone_amplitude = sqrt(tone_in_phase^2 + tone_quadrature^2)
