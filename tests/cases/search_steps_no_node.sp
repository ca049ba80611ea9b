search steps on a deck without a CMP node
* expect error 0
.param vccd_run = 1.8
.param code = 5
VCCD vccd 0 {vccd_run}
.include bench/search_pins.inc
RSEARCH search_src search 1k
RAZ1 az1_src az1 1k
RAZ2 az2_src az2 1k
RSTEP step_src step 1k
.control
.include bench/search_steps.inc
echo "step_code = $&step_code"
.endc
.end
