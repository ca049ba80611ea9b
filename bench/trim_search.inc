* TRIM SEARCH
* Picks the pin code whose cutoff at 27 C and 1.8 V lies nearest f_target, then returns to the corner.
* The bench names the output to search on in the variable search_node.
* The target sits above 1 MHz because the cutoff falls more than it rises over temperature and
* supply at every process corner. A code chosen against 1 MHz lands at a window's low edge, where
* a small shift at 27 C tips the search to the code below.
* The cutoff is monotonic in the code, so the search bisects. Codes 3 and 4 come first and give the
* direction, and the bracket of the target then closes in at most two more sweeps. Both ends of the
* final bracket are measured, so the nearest code is the one that a sweep of all eight codes would
* give.
let temp_corner = $temp
let f_target = 1.012e6
let code_hz = vector(8) * 0
let probe_code = 3
let probe_count = 0
set response_node = $search_node
alterparam searching = 1
while probe_code >= 0 and probe_count < 8
  alterparam trim = $&probe_code
  reset
  option temp = 27
  set sweep_points = 40
.include bench/measure/sweep.inc
  let code_f3db_mhz = response_3db_hz/1e6
  echo "trim code $&probe_code cutoff $&code_f3db_mhz MHz"
  let code_hz[probe_code] = response_3db_hz
  let probe_count = probe_count + 1
  destroy all

  * BRACKET IN RANK ORDER, THE RANK RISING WITH THE CUTOFF
  let probe_code = -1
  if code_hz[4] = 0
    let probe_code = 4
  else
    let ladder_rising = code_hz[4] ge code_hz[3]
    let rank_low = -1
    let rank_high = 8
    let rank = 0
    while rank < 8
      let rank_code = ladder_rising ? rank : 7 - rank
      if code_hz[rank_code] > 0
        if code_hz[rank_code] <= f_target
          let rank_low = rank
        else
          if rank_high > 7
            let rank_high = rank
          end
        end
      end
      let rank = rank + 1
    end
    if rank_high - rank_low > 1
      let probe_rank = floor((rank_low + rank_high) / 2)
      let probe_code = ladder_rising ? probe_rank : 7 - probe_rank
    end
  end
end

* NEAREST END OF THE BRACKET
let code_low = ladder_rising ? rank_low : 7 - rank_low
let code_high = ladder_rising ? rank_high : 7 - rank_high
if rank_low < 0
  let best_code = code_high
else
  if rank_high > 7
    let best_code = code_low
  else
    let error_low = abs(code_hz[code_low] - f_target)
    let error_high = abs(code_hz[code_high] - f_target)
    let best_code = error_low lt error_high ? code_low : code_high
    if error_low = error_high
      let best_code = code_low lt code_high ? code_low : code_high
    end
  end
end
alterparam searching = 0
alterparam trim = $&best_code
reset
option temp = $&temp_corner
let internal_code = 2 * best_code + 2
echo "trim_sweeps = $&probe_count"
echo "trim_code = $&best_code"
echo "internal_code = $&internal_code"
