cutoff asked of a node that does not exist
* expect error 0
VIN vin 0 DC 0 AC 1
R1 vin vout 1k
C1 vout 0 159p
.control
ac dec 100 1e3 20e6
let response_db = vdb(vmissing)
.include bench/measure/cutoff.inc
let f3db_mhz = response_3db_hz / 1e6
print f3db_mhz
.endc
.end
