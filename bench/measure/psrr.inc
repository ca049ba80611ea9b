* SUPPLY REJECTION
* Needs the supply's AC magnitude at 1 and every other source's at 0. Sweeps 1 kHz to 20 MHz and
* leaves psrr_db, the supply ripple over the ripple on the node named in response_node, with its
* values at 10 kHz and 1 MHz and its least value over the sweep.
ac dec 50 1e3 20e6
let psrr_db = -vdb($response_node)
meas ac psrr_10k_db find psrr_db at=10e3
meas ac psrr_1m_db find psrr_db at=1e6
meas ac psrr_min_db min psrr_db
