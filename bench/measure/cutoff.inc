* CUTOFF OF THE LAST AC PLOT
* Reads response_db (a gain in dB) and leaves response_10k_db, response_peaking_db and response_3db_hz.
meas ac response_10k_db find response_db at=10e3
meas ac response_max_db max response_db
let response_peaking_db = response_max_db - response_10k_db
let response_level_db = response_10k_db - 3
meas ac response_3db_hz when response_db=$&response_level_db fall=1
