supply rejection of a node coupled to the supply through a high-pass with its corner at 1 MHz
* expect psrr_10k_db 60.0 0.05
* expect psrr_1m_db 23.0 0.05
* expect psrr_min_db 20.01 0.02
* The node sees a tenth of the supply through 1 kohm and 159 pF, so the ripple rises with
* frequency and the least rejection falls at the top of the sweep. A sign error gives negative dB.
VDDA vdda 0 DC 1.8
VIN vin 0 DC 0.9 AC 1
EDIV tenth 0 vdda 0 0.1
CHP tenth out 159.155p
RHP out 0 1k
RIN vin out 1e9
.control
alter vin acmag = 0
alter @vdda[acmag] = 1
set response_node = out
.include bench/measure/psrr.inc
print psrr_10k_db psrr_1m_db psrr_min_db
.endc
.end
