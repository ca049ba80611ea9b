* SEARCH STEPS
* Repeats the sequencer's successive approximation on the deck's own die, one transient per trial
* with the search pins driven as in bench/search_pins.inc. Each trial starts settled at the low
* level in its operating point, and CMP is read at the sequencer's sampling edge, 300 ns after the
* clock edge that raises STEP. STEP reaches VCCD/2 0.8 ns after that edge (bench/seq_rtl.inc), so
* the read is 299.2 ns after STEP's 1 ns edge crosses VCCD/2.
* Codes above 18 are never tried. Leaves step_code at the deck's present supply and temperature,
* with the search turned off and the deck on that code.
let step_temp = $temp
let step_result = 0
let step_bit = 16
while step_bit >= 1
  let step_trial = step_result + step_bit
  if step_trial <= 18
    alterparam code = $&step_trial
    alterparam hold_search = 1
    reset
    option temp = $&step_temp
    tran 1n 620n 0 1n
    meas tran step_cmp find v(cmp) at=599.7n
    meas tran step_vccd find v(vccd) at=599.7n
    if step_cmp < step_vccd / 2
      let step_result = step_trial
    end
    echo "search step code $&step_trial cmp $&step_cmp V"
    destroy all
  end
  let step_bit = floor(step_bit / 2)
end
let step_code = step_result
alterparam hold_search = 0
alterparam code = $&step_code
reset
option temp = $&step_temp
