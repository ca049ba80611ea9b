gurbq with one supply lost or absent, and the drivers' current at split supplies
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice

* SUPPLIES
* event 1 drops VDDA while awake, 2 raises VCCD with EN high and VDDA off, 3 drops VCCD while
* awake, 4 raises VDDA with VCCD off. Every edge takes 100 ns. Other events leave the macro off.
.param event = 1
.param vdda_start = {event == 1 || event == 3 ? vdd : 0}
.param vdda_end = {event == 3 || event == 4 ? vdd : 0}
.param vccd_start = {event == 1 || event == 3 ? vccd : 0}
.param vccd_end = {event == 1 || event == 2 ? vccd : 0}
VDDA vdda 0 PWL(0 {vdda_start} 2u {vdda_start} 2.1u {vdda_end})
VCCD vccd 0 PWL(0 {vccd_start} 2u {vccd_start} 2.1u {vccd_end})

* REFERENCE BUFFER AND INPUT
VCMSRC vcm_src 0 {vdd/2}
RCM vcm_src vcm 2k
VSIG vin_src 0 {vdd/2 + 0.2}
RIN vin_src vin 1k

* CONTROL PINS
* EN, RUN and CODE come from logic on VCCD, so they fall with it. CODE is internal code 10, the
* one that pin code 4 selects.
REN vccd en 1k
RRUN vccd run 1k
RCODE0 code0 0 1k
RCODE1 vccd code1 1k
RCODE2 code2 0 1k
RCODE3 vccd code3 1k
RCODE4 code4 0 1k
RSEARCH search 0 1k
RAZ1 az1 0 1k
RAZ2 az2 0 1k
RSTEP step 0 1k

* MACRO, ADC LOAD AND SEQUENCER INPUT
XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ search az1 az2 step cmp gurbq_top
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
CSEQ bias_ok 0 5f
CSEQ_CMP cmp 0 5f

* DRIVERS ALONE AT SPLIT SUPPLIES
* split = 1 puts VDDA 0.36 V below VCCD, split = -1 above it, both within 1.62 to 1.98 V. CODE is
* internal code 10, so half the thermometer lines sit high and half low.
.param split = 0
VDDA_SPLIT split_vdda 0 {split > 0.5 ? 1.62 : (split < -0.5 ? 1.98 : 0)}
VCCD_SPLIT split_vccd 0 {split > 0.5 ? 1.98 : (split < -0.5 ? 1.62 : 0)}
RBIAS_OK_SPLIT split_vdda split_bias_ok_a 1k
REN_SPLIT split_vccd split_en 1k
RRUN_SPLIT split_vccd split_run 1k
XDRV_SPLIT split_vdda split_vccd 0 split_en split_run 0 split_vccd 0 split_vccd 0 split_bias_ok_a split_bias_ok
+ split_pd split_pd_b split_clamp split_clamp_b split_th0 split_th1 split_th2 split_th3 split_th4
+ split_th5 split_th6 split_th7 split_th8 split_th9 split_th10 split_th11 split_th12 split_th13
+ split_th14 split_th15 split_th16 split_th17 gurbq_drv

.control
* Every figure starts at a failing value and keeps it unless its case ran as intended.
let fail_current_ua = 1000
let fail_level_v = 10
let bias_ok_vdda_lost_v = fail_level_v
let bias_ok_vdda_absent_v = fail_level_v
let i_vdda_vccd_lost_ua = fail_current_ua
let pd_vccd_lost_v = -fail_level_v
let clamp_vccd_lost_v = -fail_level_v
let i_vdda_vccd_absent_ua = fail_current_ua
let i_drv_split_na = 0

* VDDA LOST WHILE AWAKE
save bias_ok vccd
tran 2n 5u 0 10n
meas tran bias_ok_awake find v(bias_ok) at=1.9u
meas tran bias_ok_lost find v(bias_ok) at=5u
if bias_ok_awake lt 0.9 * v(vccd)[0]
  echo "BIAS_OK was not high before VDDA was lost"
else
  let bias_ok_vdda_lost_v = bias_ok_lost
end
destroy all

* VCCD RISING WITHOUT VDDA, EN HIGH
alterparam event = 2
reset
save bias_ok vccd
tran 2n 5u 0 10n
meas tran bias_ok_absent find v(bias_ok) at=5u
meas tran vccd_up find v(vccd) at=5u
if vccd_up lt 1.5
  echo "VCCD did not rise"
else
  let bias_ok_vdda_absent_v = bias_ok_absent
end
destroy all

* VCCD LOST WHILE AWAKE
alterparam event = 3
reset
save vdda#branch xtop.pd xtop.clamp
tran 2n 6u 0 10n
meas tran vdda_awake avg vdda#branch from=1.5u to=1.9u
meas tran vdda_lost avg vdda#branch from=5u to=6u
meas tran clamp_awake find v(xtop.clamp) at=1.9u
meas tran pd_lost find v(xtop.pd) at=6u
meas tran clamp_lost find v(xtop.clamp) at=6u
let i_vdda_awake_ua = -1e6 * vdda_awake
if i_vdda_awake_ua lt 10
  echo "the macro was not awake before VCCD was lost"
else
  if clamp_awake gt 0.2
    echo "the clamps were not open before VCCD was lost"
  else
    let i_vdda_vccd_lost_ua = -1e6 * vdda_lost
    let pd_vccd_lost_v = pd_lost
    let clamp_vccd_lost_v = clamp_lost
  end
end
destroy all

* VDDA RISING WITHOUT VCCD
alterparam event = 4
reset
save vdda#branch vdda
tran 2n 6u 0 10n
meas tran vdda_absent avg vdda#branch from=5u to=6u
meas tran vdda_level find v(vdda) at=6u
if vdda_level lt 1.5
  echo "VDDA did not rise"
else
  let i_vdda_vccd_absent_ua = -1e6 * vdda_absent
end
destroy all

* DRIVERS AT SPLIT SUPPLIES
* Both shifters and both supply qualifiers settle, then the current of both supplies is read. The
* current counts only if the decode sits at code 10: TH9 at VDDA and TH10 at ground.
alterparam event = 5
let split_index = 0
while split_index < 2
  let split_value = split_index * 2 - 1
  alterparam split = $&split_value
  reset
  save vdda_split#branch vccd_split#branch split_pd split_bias_ok split_th9 split_th10
  tran 2n 3u 0 10n
  meas tran split_vdda avg vdda_split#branch from=2u to=3u
  meas tran split_vccd avg vccd_split#branch from=2u to=3u
  meas tran split_pd_level find v(split_pd) at=3u
  meas tran split_bias_ok_level find v(split_bias_ok) at=3u
  meas tran split_th9_level find v(split_th9) at=3u
  meas tran split_th10_level find v(split_th10) at=3u
  let split_current_na = -1e9 * (split_vdda + split_vccd)
  if split_pd_level gt 0.2
    echo "the drivers did not wake at split supplies"
    let split_current_na = fail_current_ua * 1000
  end
  if split_bias_ok_level lt 1.5
    echo "BIAS_OK did not rise at split supplies"
    let split_current_na = fail_current_ua * 1000
  end
  if split_th9_level lt 1.5 or split_th10_level gt 0.1
    echo "the thermometer decode did not settle at code 10 at split supplies"
    let split_current_na = fail_current_ua * 1000
  end
  if split_current_na gt i_drv_split_na
    let i_drv_split_na = split_current_na
  end
  destroy all
  let split_index = split_index + 1
end

print bias_ok_vdda_lost_v bias_ok_vdda_absent_v i_vdda_vccd_lost_ua pd_vccd_lost_v clamp_vccd_lost_v
print i_vdda_vccd_absent_ua i_drv_split_na
.endc
.end
