.subckt gurbq_core VDDA VSSA VIN VOUT VX IB1 IB2 PD PD_B

* INTEGRATOR ON C1
XOTA1 VDDA VSSA VIN VOUT VX IB1 PD PD_B gurbq_ota

* LOSSY INTEGRATOR ON C2
XOTA2 VDDA VSSA VX VOUT VOUT IB2 PD PD_B gurbq_ota

XCAPS VX VOUT VSSA gurbq_caps
.ends gurbq_core
