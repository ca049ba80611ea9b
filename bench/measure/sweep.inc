* AC SWEEP AND ITS CUTOFF
* Sweeps 1 kHz to 20 MHz and reads vdb of the node named in response_node through cutoff.inc, at
* sweep_points a decade. sweep_points is 100 unless the deck sets it, and holds for one sweep only.
if $?sweep_points = 0
  set sweep_points = 100
end
ac dec $sweep_points 1e3 20e6
unset sweep_points
let response_3db_hz = 0
let response_db = vdb($response_node)
.include bench/measure/cutoff.inc
