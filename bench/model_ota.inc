* OTAS IN PLACE
* The macro is awake at the deck's internal code with VX and VOUT held at mid-supply, so each
* current into a hold is what the OTAs and the node's capacitance deliver to it. EN falls and
* rises again only in the transient at the end.
.include bench/supplies.inc

* CODE PINS
* The deck drives the internal code, as the sequencer does from the TRIM pins.
XCODE code0 code1 code2 code3 code4 gurbq_code_bus value={code} level={vccd_run}

VEN en_src 0 PWL(0 {vccd_run} 200n {vccd_run} 205n 0 1.2u 0 1.205u {vccd_run})
REN en_src en 1k
VRUN run_src 0 {vccd_run}
RRUN run_src run 1k
VSIG vin_src 0 DC {vdda_run/2} AC 0
RIN vin_src vin 1k
VHOLD_VX vx 0 DC {vdda_run/2} AC 0
VHOLD_VOUT vout 0 DC {vdda_run/2} AC 0

XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ 0 0 0 0 cmp vx gurbq_top_probe
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.control
let omega = 2*pi*1e6

* OTA1, VIN AGAINST VOUT
alter vsig acmag = 0.5
alter vhold_vout acmag = 0.5
alter vhold_vout acphase = 180
ac dec 1 1e3 1e6
let current = i(vhold_vx)
let gm1_us = mag(current[0])*1e6
let lag1_ns = -imag(current[3])/real(current[3])/omega*1e9
print gm1_us lag1_ns

* VIN TO VOUT
alter vsig acmag = 1
alter vhold_vout acmag = 0
ac dec 1 1e3 1e6
let current = i(vhold_vout)
let cf_ff = imag(current[3])/omega*1e15
print cf_ff

* VX: OTA2 AND C1
alter vsig acmag = 0
alter vhold_vx acmag = 1
ac dec 1 1e3 1e6
let current = i(vhold_vx)
let go1_us = -real(current[0])*1e6
let c1_pf = -imag(current[3])/omega*1e12
let gm2 = i(vhold_vout)
let gm2_us = mag(gm2[0])*1e6
let lag2_ns = -imag(gm2[3])/real(gm2[3])/omega*1e9
print go1_us c1_pf gm2_us lag2_ns
set gm2_low = "$&gm2_us"
let gm2_imag = imag(gm2[3])
set gm2_high_imag = "$&gm2_imag"

* VOUT: C2 AND OUTPUT CONDUCTANCE
* The admittance of VOUT holds OTA2's own transconductance, taken as equal to that from VX.
alter vhold_vx acmag = 0
alter vhold_vout acmag = 1
alter vhold_vout acphase = 0
ac dec 1 1e3 1e6
let current = i(vhold_vout)
let go2_us = -real(current[0])*1e6 - $gm2_low
let c2_pf = (-imag(current[3]) - $gm2_high_imag)/omega*1e12
print go2_us c2_pf

* LARGEST OUTPUT CURRENTS
* The input 0.3 V off mid-supply steers the whole tail current to one side.
alter vhold_vout acmag = 0
op
let low = v(vx) - 0.3
let high = v(vx) + 0.3
set low = "$&low"
set high = "$&high"
dc vsig $low $high 0.6
let current = i(vhold_vx)
let itail1_ua = (current[1] - current[0])/2*1e6
print itail1_ua
dc vhold_vx $low $high 0.6
let current = i(vhold_vout)
let itail2_ua = (current[1] - current[0])/2*1e6
print itail2_ua

* BIAS START-UP
save en bias_ok vccd
tran 2n 2.5u 0 2n
let half_vccd = v(vccd)[0]/2
meas tran enable_time when v(en)=$&half_vccd rise=1
meas tran bias_ok_time when v(bias_ok)=$&half_vccd rise=1
let t_bias_us = (bias_ok_time - enable_time)*1e6
print t_bias_us
.endc
