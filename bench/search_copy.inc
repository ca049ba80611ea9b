* SEARCH COPY
* A second macro, held awake, finds the trim code in AC while the bench's own macro rests. It is
* unpowered outside the search. The code is chosen once for each process corner, so the copy is the
* corner's nominal die: the kit's mismatch switch is off inside it, and a mismatch run keeps its
* samples on the bench's own macro only.
.subckt gurbq_nominal_die VDDA VSSA VCCD VIN VOUT VCM EN RUN CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK
.param MC_MM_SWITCH = 0
XTOP VDDA VSSA VCCD VIN VOUT VCM EN RUN CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK
+ VSSA VSSA VSSA VSSA CMP gurbq_top
CCMP CMP VSSA 5f
.ends gurbq_nominal_die
VDDA_SEARCH search_vdda 0 {searching > 0.5 ? 1.8 : 0}
VCM_SEARCH search_vcm_src 0 {searching > 0.5 ? 0.9 : 0}
RCM_SEARCH search_vcm_src search_vcm 2k
VIN_SEARCH search_vin_src 0 DC {searching > 0.5 ? 0.9 : 0} AC 1
RIN_SEARCH search_vin_src search_vin 1k
XTOP_SEARCH search_vdda 0 search_vdda search_vin search_vout search_vcm search_vdda search_vdda
+ search_code0 search_code1 search_code2 search_code3 search_code4 search_bias_ok gurbq_nominal_die
XCODE_SEARCH search_code0 search_code1 search_code2 search_code3 search_code4 gurbq_code_bus
+ value={code} level={searching > 0.5 ? 1.8 : 0}
XADC_SEARCH search_vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
