* CUTOFF LADDER OF THE INTERNAL CODES
* Runs codes 0 to ladder_codes - 1 at 27 C and 1.8 V on the output named in search_node, echoes each
* cutoff, and prints step_pct, the rise from the code below, for every code but the first.
let ladder_last_hz = 0
let ladder_code = 0
alterparam searching = 1
while ladder_code < ladder_codes
  alterparam code = $&ladder_code
  reset
  option temp = 27
  set response_node = $search_node
.include bench/measure/sweep.inc
  let ladder_mhz = response_3db_hz / 1e6
  echo "ladder code $&ladder_code cutoff $&ladder_mhz MHz"
  if ladder_code > 0
    let step_pct = 100 * (response_3db_hz / ladder_last_hz - 1)
    print step_pct
  end
  let ladder_last_hz = response_3db_hz
  destroy all
  let ladder_code = ladder_code + 1
end
