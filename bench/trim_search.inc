* TRIM SEARCH
* Picks the pin code whose cutoff at 27 C and 1.8 V lies nearest f_target, then returns to the corner.
* The bench names the output to search on in the variable search_node.
* The target sits above 1 MHz because the cutoff falls more than it rises over temperature and
* supply at every process corner. A code chosen against 1 MHz lands at a window's low edge, where
* a small shift at 27 C tips the search to the code below.
let temp_corner = $temp
let f_target = 1.012e6
let best_code = -1
let best_error = 1e30
let code_index = 0
alterparam searching = 1
while code_index < 8
  alterparam trim = $&code_index
  reset
  option temp = 27
  ac dec 40 1e3 20e6
  let response_3db_hz = 0
  let response_db = vdb($search_node)
.include bench/measure/cutoff.inc
  let code_f3db_mhz = response_3db_hz/1e6
  echo "trim code $&code_index cutoff $&code_f3db_mhz MHz"
  let search_error = abs(response_3db_hz - f_target)
  if search_error < best_error
    let best_error = search_error
    let best_code = code_index
  end
  destroy all
  let code_index = code_index + 1
end
alterparam searching = 0
alterparam trim = $&best_code
reset
option temp = $&temp_corner
let internal_code = 2 * best_code + 2
echo "trim_code = $&best_code"
echo "internal_code = $&internal_code"
