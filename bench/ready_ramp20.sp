gurbq output while READY is high, VDDA ramped from 0 V in 20 us with EN high
.param event = 1
.include bench/ready_events.inc

.control
set search_node = vout
.include bench/trim_search.inc

save vout vdda vccd ready
tran 5n 23u 0 20n
linearize vout vdda vccd ready
let hold_dip = 0
.include bench/measure/hold.inc
print hold_error_mv hold_vdda_at_ready_v
.endc
.end
