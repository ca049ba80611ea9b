* SEQUENCER OUTPUTS HELD
* The cosimulated sequencer drives its outputs only in a transient, and runs late in a second
* transient of the same deck. With hold = 1 these sources take RUN, CODE and the search pins over
* from its 2 kohm outputs for the deck's repeated search steps and its AC runs, and they are open
* otherwise. The corner's trim search holds them too.
.param hold = {searching}
.param hold_r = {hold > 0.5 ? 1 : 1e12}
.include bench/search_pins.inc
VRUN_HOLD run_hold 0 {vccd_run}
RRUN_HOLD run_hold run {hold_r}
XCODE_HOLD code0 code1 code2 code3 code4 gurbq_code_bus value={code} level={vccd_run} r={hold_r}
RSEARCH_HOLD search_src search {hold_r}
RAZ1_HOLD az1_src az1 {hold_r}
RAZ2_HOLD az2_src az2 {hold_r}
RSTEP_HOLD step_src step {hold_r}
