.subckt gurbq_top VDDA VSSA VCCD VIN VOUT VCM EN RUN CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK
+ SEARCH AZ1 AZ2 STEP CMP

* CONTROL
XDRV VDDA VCCD VSSA EN RUN CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK_A BIAS_OK PD PD_B CLAMP CLAMP_B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 gurbq_drv

* BIAS
XBIAS VDDA VSSA IB1 IB2 PD PD_B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 BIAS_OK_RAW gurbq_bias

* SUPPLY GOOD
XGOOD VDDA VSSA VCM PD_B BIAS_OK_RAW BIAS_OK_A gurbq_good

* FILTER
XCORE VDDA VSSA FILT_IN VOUT VX IB1 IB2 PD PD_B gurbq_core

* SLEEP CLAMPS
XCLAMP VX VOUT VCM CLAMP CLAMP_B VDDA VSSA gurbq_clamp

* TRIM SEARCH
* OTA1's gate takes VIN or the search's test levels, so no switch sits in the signal current. The
* block comes last, so that each fixed mismatch seed draws the same values for the blocks above.
XSEARCH VDDA VSSA VCCD VIN VOUT FILT_IN SEARCH AZ1 AZ2 STEP CMP gurbq_search

* WIRE LOAD ESTIMATE
Cw_ib1 IB1 VSSA 15f
Cw_ib2 IB2 VSSA 15f
Cw_pd PD VSSA 20f
Cw_pd_b PD_B VSSA 20f
Cw_clamp CLAMP VSSA 10f
Cw_filt_in FILT_IN VSSA 10f
.ends gurbq_top
