* SEQUENCER OUTPUTS HELD
* The cosimulated sequencer drives its outputs only in a transient, and runs late in a second
* transient of the same deck. With hold = 1 these sources take RUN, CODE and the search pins over
* from its 2 kohm outputs for the deck's repeated search steps and its AC runs, and they are open
* otherwise.
.param hold = 0
.param hold_r = {hold > 0.5 ? 1 : 1e12}
.include bench/search_pins.inc
VRUN_HOLD run_hold 0 {vccd_run}
RRUN_HOLD run_hold run {hold_r}
VCODE0_HOLD code0_hold 0 {vccd_run*(code - 2*floor(code/2))}
VCODE1_HOLD code1_hold 0 {vccd_run*(floor(code/2) - 2*floor(code/4))}
VCODE2_HOLD code2_hold 0 {vccd_run*(floor(code/4) - 2*floor(code/8))}
VCODE3_HOLD code3_hold 0 {vccd_run*(floor(code/8) - 2*floor(code/16))}
VCODE4_HOLD code4_hold 0 {vccd_run*floor(code/16)}
RCODE0_HOLD code0_hold code0 {hold_r}
RCODE1_HOLD code1_hold code1 {hold_r}
RCODE2_HOLD code2_hold code2 {hold_r}
RCODE3_HOLD code3_hold code3 {hold_r}
RCODE4_HOLD code4_hold code4 {hold_r}
RSEARCH_HOLD search_src search {hold_r}
RAZ1_HOLD az1_src az1 {hold_r}
RAZ2_HOLD az2_src az2 {hold_r}
RSTEP_HOLD step_src step {hold_r}
