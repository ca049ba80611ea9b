search steps on a comparator that trips on code 9 and above, 300 ns after STEP
* expect step_code 8 0
* expect corner_temp -40 0.01
* expect held_code 8 0
* The comparator sits at code 9, so the search keeps code 8 and the corner's temperature and code are restored. It trips only once STEP has risen and 250 ns have passed, so a read at the
* wrong edge or before the step changes the code.
.temp -40
.param vccd_run = 1.8
.param code = 5
VCCD vccd 0 {vccd_run}
.include bench/search_pins.inc
RSEARCH search_src search 1k
RAZ1 az1_src az1 1k
RAZ2 az2_src az2 1k
RSTEP step_src step 1k
CSTEP step 0 10f
BCMP cmp_raw 0 V = (v(step) > 0.9 && time > 550n) ? ({code} >= 9 ? 1.8 : 0) : 0
RCMP cmp_raw cmp 1k
CCMP cmp 0 10f
VCODE code_node 0 {code}
RCODE code_node 0 1k
RT tp 0 1k tc1=1m
IT 0 tp 1m
.control
.include bench/search_steps.inc
op
let corner_temp = (v(tp) - 1) / 1m + 27
let held_code = v(code_node)
print corner_temp held_code
echo "step_code = $&step_code"
.endc
.end
