* SEQUENCER AS STANDARD CELLS
* The cells run alone on their own VCCD through the states of the macro's deck: asleep with the
* clock running, then awake from EN with BIAS_OK good a little later, as the bias gives it, until
* READY has risen and the count has stopped. Their outputs drive the wire and gate load of the
* macro's inputs.
.param trim = 4
VCCD vccd 0 {vccd}
VCLK clk_src 0 PULSE(0 {vccd} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd})
RRST rst_src rst_n 1k
VEN en_src 0 PWL(0 0 1u 0 1.005u {vccd})
REN en_src en 1k
VOK ok_src 0 PWL(0 0 1.1u 0 1.105u {vccd})
ROK ok_src bias_ok 1k
VTRIM0 trim0 0 {vccd*(trim - 2*floor(trim/2))}
VTRIM1 trim1 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 trim2 0 {vccd*floor(trim/4)}
RCAL cal 0 1k
RAUTO auto 0 1k
RCMP cmp 0 1k
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq

* LOADS
CRUN run 0 20f
CREADY ready 0 20f
CCODE0 code0 0 20f
CCODE1 code1 0 20f
CCODE2 code2 0 20f
CCODE3 code3 0 20f
CCODE4 code4 0 20f
CSEARCH search 0 20f
CAZ1 az1 0 20f
CAZ2 az2 0 20f
CSTEP step 0 20f

.control
save vccd#branch vccd ready
tran 5n 5.3u 0 5n
let half_vccd = v(vccd)[0] / 2
meas tran ready_time when v(ready)=$&half_vccd rise=1

* Windows of whole clock periods, asleep before EN and in DONE after READY.
meas tran sleep_vccd avg vccd#branch from=0.5u to=1u
let active_start = ready_time + 0.2e-6
let active_stop = active_start + 1e-6
meas tran active_vccd avg vccd#branch from=$&active_start to=$&active_stop
let i_sleep_cells_ua = -1e6 * sleep_vccd
let i_active_cells_ua = -1e6 * active_vccd
print i_sleep_cells_ua i_active_cells_ua
.endc
