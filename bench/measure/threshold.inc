* VOUT RISE AT THE COMPARATOR DECISION
* Needs v(vout), v(cmp) and v(vccd) in the last transient, threshold_release (where VOUT gives its
* start level) and threshold_after (where the search for CMP rising starts). Leaves
* threshold_level_mv, the rise of VOUT from threshold_release to CMP rising through VCCD/2. A CMP
* that never rises fails the measure.
let threshold_half = v(vccd)[0]/2
meas tran threshold_start_v find v(vout) at=$&threshold_release
meas tran threshold_cross when v(cmp)=$&threshold_half rise=1 td=$&threshold_after
meas tran threshold_end_v find v(vout) at=$&threshold_cross
let threshold_level_mv = 1000*(threshold_end_v - threshold_start_v)
