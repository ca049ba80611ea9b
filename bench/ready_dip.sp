gurbq output while READY is high, a VDDA dip to 0 V and back with VCCD held
.param event = 3
.include bench/ready_events.inc

.control
set search_node = vout
.include bench/trim_search.inc

save vout vdda vccd ready
tran 5n 21u 0 20n
linearize vout vdda vccd ready
let hold_dip = 1
.include bench/measure/hold.inc
print hold_error_mv hold_vdda_at_ready_v
.endc
.end
