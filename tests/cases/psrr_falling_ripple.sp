supply rejection of a node coupled to the supply through a low-pass with its corner at 10 kHz
* expect psrr_10k_db 23.0 0.05
* expect psrr_1m_db 60.0 0.05
* expect psrr_min_db 20.0 0.05
* The node sees a tenth of the supply through 1 kohm and 15.9 nF, so the ripple falls with
* frequency and the least rejection lies at the bottom of the sweep.
VDDA vdda 0 DC 1.8
EDIV tenth 0 vdda 0 0.1
RLP tenth out 1k
CLP out 0 15.9155n
.control
alter @vdda[acmag] = 1
set response_node = out
.include bench/measure/psrr.inc
print psrr_10k_db psrr_1m_db psrr_min_db
.endc
.end
