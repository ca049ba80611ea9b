* CUTOFF WINDOW OF ONE DIE
* Reads the bench's own die on its present code at 27 C and 1.8 V, then at -40, 27 and 125 C and
* 1.62 and 1.98 V, and returns to the corner. Leaves window_reference_hz, window_low_hz,
* window_high_hz and window_supply_hz (the 27 C cutoff at 1.98 V less that at 1.62 V), and prints
* each cutoff as window_f3db_mhz. The bench names its output in search_node.
let window_corner_temp = $temp
let window_reference_hz = 0
let window_low_hz = 1e30
let window_high_hz = 0
let window_supply_hz = 0
alterparam reading = 1
alterparam vdd_reading = 1.8
reset
option temp = 27
set response_node = $search_node
.include bench/measure/sweep.inc
let window_reference_hz = response_3db_hz
destroy all
foreach window_temp -40 27 125
  foreach window_vdd 1.62 1.98
    alterparam vdd_reading = $window_vdd
    reset
    option temp = $window_temp
    set response_node = $search_node
.include bench/measure/sweep.inc
    let window_f3db_mhz = response_3db_hz / 1e6
    echo "window $window_temp C $window_vdd V cutoff $&window_f3db_mhz MHz"
    print window_f3db_mhz
    if response_3db_hz lt window_low_hz
      let window_low_hz = response_3db_hz
    end
    if response_3db_hz gt window_high_hz
      let window_high_hz = response_3db_hz
    end
    if $window_temp eq 27
      let window_supply_hz = response_3db_hz - window_supply_hz
    end
    destroy all
  end
end
alterparam reading = 0
reset
option temp = $&window_corner_temp
