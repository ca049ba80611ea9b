* TIME TO A VALID OUTPUT
* Needs valid_ready (the READY waveform), v(vccd), valid_start and the inputs of settle.inc, and
* leaves valid_time, the later of READY rising and VOUT settling, after valid_start. A READY that
* never rises fails the measure.
.include bench/measure/settle.inc
let valid_threshold = v(vccd)[0] / 2
meas tran valid_ready_time when valid_ready=$&valid_threshold rise=1
let valid_time = settle_time
if valid_ready_time - valid_start gt valid_time
  let valid_time = valid_ready_time - valid_start
end
