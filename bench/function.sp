gurbq woken by its sequencer, 200 kHz tone against 4 MHz tone
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/sequenced.inc
.include bench/search_hold.inc
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl

* ENABLE
VEN en_src 0 PWL(0 {en_rest} 0.5u {en_rest} 0.505u {vccd_run})
REN en_src en 1k

* TWO TONES OF 40 MV AROUND VCM
VSIG vin_src 0 DC {vdda_run/2} AC 1 SIN({vdda_run/2} 40m 200k 0 0 0)
VALIAS vin_alias vin_src SIN(0 40m 4meg 0 0 0)
RIN vin_alias vin 1k

.control
set search_node = vout
.include bench/trim_search.inc

* WAKE AND FILTER
save vout vccd ready en
tran 2n 16u 0 2n
linearize vout vccd ready en
let half_vccd = v(vccd)[0] / 2
meas tran ready_time when v(ready)=$&half_vccd rise=1

* Two whole periods of 200 kHz, and so 40 of 4 MHz, from READY on.
let tone_signal = v(vout)
let tone_start = ready_time
let tone_stop = ready_time + 10e-6
let run_length = time[length(time) - 1]
if tone_stop gt run_length
  echo "the run ends before the demodulation window"
  let tone_stop = 1
end
let tone_freq = 200e3
.include bench/measure/tone.inc
let passed_amplitude = tone_amplitude
let tone_freq = 4e6
.include bench/measure/tone.inc
let rejection_db = 20 * log10(passed_amplitude / tone_amplitude)
let t_ready_us = ready_time * 1e6
print rejection_db t_ready_us
.endc
.end
