Design review
=============

The plan was reviewed before design by reading and hand calculation against the requirements and the
kit's models. A second reading of the plan added cases S1 to S4, and a reading of the netlists of
the first design added N1 to N4. A reading of the plan for the work beyond the specification added
B1 to B5, building the trim ladder found F1 to F3, and building the search found F4 and F5. Measuring the
search's landing on a clean clone and at two crossings, and reading the amended plan, added C1 to C9. Each line gives the failing case, its
severity, the fix taken into the design, and the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sleep current counted on VDDA only. With the 10 MHz clock running, the sequencer alone draws
       about 2.5 µA at ff and 125 C.
     - high
     - The sequencer's clock is gated and its registers held in reset while EN is low. The supply
       bench adds VDDA and VCCD, with the sequencer as the kit's standard cells.
     - supply bench: 0.42 µA asleep at ff_hot, 29.3 µA awake at tt (schematic)
   * - R2
     - Mirror poles of 7 to 10 ns per OTA put the cutoff 7 to 10% above gm/(2π√(C1 C2)).
     - high
     - The middle trim code is set from the simulated cutoff. The OTA's mirrors could not reach
       3 ns within the offset budget (see ``doc/notes/ota_excess_delay.md``), so the delay is
       trimmed out at 27 C and only its change over corners is left in the budget.
     - ota bench (7.5 ns at tt), ac bench with its code table; the cutoff row holds at every corner
       on the schematic
   * - R3
     - A model built from low-frequency gm and C gives a cutoff 4 to 9% below the transistors.
     - high
     - The model takes each OTA's excess delay from the block simulation at the same corner.
     - model bench (not built yet, listed in signoff/pending)
   * - R4
     - In sleep the start-up injects into the gate line that the power-down switch holds.
     - high
     - PD disables the start-up.
     - supply bench at ff_hot, startup bench at every corner (0.71 to 0.83 µs)
   * - R5
     - A transmission-gate clamp is off at ss, −40 C, 1.62 V, so VX and VOUT drift during T_BIAS
       and in sleep.
     - high
     - Clamps of nfet_01v8_lvt, below 1 kΩ at that corner.
     - clamp bench (712 Ω at ss_cold), wakeup bench (VX 5.0 to 7.4 mV from VCM at the end of
       T_BIAS)
   * - R6
     - Standard-threshold PMOS loads push the input pair out of saturation at VCM + 200 mV at
       ss, −40 C, 1.62 V.
     - medium
     - pfet_01v8_lvt loads and mirrors, input range checked from VCM − 50 mV to VCM + 210 mV.
     - ota bench (gm within 0.1% over the range at ss_cold), wakeup at every corner
   * - R7
     - Three binary-weighted legs cannot make geometric steps in the cutoff.
     - medium
     - TRIM decoded into seven thermometer legs with geometric weights. The steps were widened
       to 10% in cutoff, see ``doc/notes/trim_range.md``.
     - bias bench code table, ac bench code table
   * - R8
     - READY from clock counts alone rises while VDDA is still ramping.
     - medium
     - BIAS_OK into the sequencer. T_BIAS starts on it, and RUN and READY fall with it. This is
       not enough, because BIAS_OK trips near 20% of the bias current on a ramp. Still open.
     - startup bench, row ready_after_supply, not met (−5.3 µs at tt), listed in signoff/pending
   * - R9
     - The capacitor array does not fit the planned 70 µm square.
     - medium
     - Core planned at about 130 by 110 µm. As drawn it is 142.5 by 101 µm, with a 9 by 9 array
       because eleven C2 units need an odd array to share the centre with C1.
     - signoff/core.toml: DRC and LVS of the drawn core
   * - S1
     - BIAS_OK can stay low at −40 C and 1.98 V with high resistance, where a long PMOS pull-up is
       strongest and the multiplier current weakest, so the macro never wakes.
     - high
     - The case held. The pull-up is sized against the smallest settled multiplier copy, and it
       trips near 21% of the nominal current at tt.
     - bias block at ff, fs, tt and ss with high resistance, −40 C, 1.98 V, and four more crossings,
       in decks with hand-made corner headers outside CI; BIAS_OK rose in every case with the copy
       at least 1.6 times the pull-up
   * - S2
     - The cutoff budget allows 0.3% for mismatch, while the mirror offset budget implies several
       percent of gm spread, and the trim code is fixed for each process corner.
     - high
     - The case held, and worse than read: the beta multiplier amplifies its own mirror and pair
       mismatch about three times, so the cutoff spreads 4.1% at 1σ at tt (bias 3.3%, OTAs 1.6%).
       Three attempts at larger multiplier devices and a larger ratio fell short or slowed the bias
       start-up past 1 µs (doc/notes/cutoff_mismatch.md). The multiplier at twice the base
       current, which the nineteen-code ladder needed for its start-up, now meets the project row
       cutoff_mismatch with 0.2% to spare.
     - cutoff_mismatch row of signoff/gurbq.toml (ac_mismatch bench, 30 fixed seeds, code found on
       the die with the kit's mismatch switch off); scratch decks for the split by block
   * - S3
     - With the reference near strong inversion the cutoff does not follow 1/(RC), so the trim range
       may not cover crossed corners.
     - medium
     - The case holds: the spread at 27 C over tt, ss, ff, sf and fs with res and cap low, typical
       and high is 1.92, not 1.73. The steps were widened to 10% in cutoff, which still leaves four
       crossed pairs outside ±8% once supply and temperature are added (ss with low res and cap
       1.141 MHz, fs with high res and cap 0.889 MHz). Still open, listed in signoff/pending.
     - ``make crossed`` on the schematic, outside CI (doc/notes/trim_range.md)
   * - S4
     - The cutoff row could pass on the schematic while the extracted core misses.
     - medium
     - The core has a configuration of kind analog with DRC, LVS and a row of its own, and every
       row of the macro that simulates the core runs on its extracted netlist, the trim search
       included.
     - signoff/core.toml, and every row of signoff/gurbq.toml on the extracted core
   * - N1
     - The trim search aimed at 1.000 MHz. The cutoff of a code falls more over temperature and
       supply than it rises, so the chosen code sat at the low edge of its window, and a shift of
       0.3% at 27 C would have tipped tt onto code 3, which falls below 0.92 MHz at 125 C and
       1.62 V.
     - high
     - The search aims at 1.012 MHz, the 27 C cutoff that centres the measured windows, and the
       bias resistor was shortened by 1.1% so that the locked corners sit away from the code
       boundaries (doc/notes/trim_target.md). The ac bench prints the cutoff's deviation from
       1 MHz.
     - ac bench, rows cutoff and cutoff_centring (at least 1% inside the limits) on the extracted
       core; tests/cases/trim_search_target.sp
   * - N2
     - The cross-coupled level shifters held their last state with the supply on their input side
       absent. BIAS_OK, and so READY, stayed high with VDDA gone, and the macro stayed awake with
       its clamps open with VCCD gone.
     - high
     - A supply-present qualifier on each side: without VDDA, BIAS_OK reads low, and without VCCD,
       PD is high, the clamps are on and the trim lines rest at code 0
       (doc/notes/supply_loss_shifters.md).
     - supply_loss bench and its rows
   * - N3
     - ready_after_supply compares READY with VDDA at 98% of its final value, which no on-chip
       detector of VDDA alone can know.
     - medium
     - Three rows state what READY promises: VOUT within 2 mV of its settled value while READY is
       high, on VDDA ramps of 20 and 100 µs and on a VDDA dip. gurbq_good compares VDDA with VCM
       and gates BIAS_OK at VDDA = 1.9 VCM, a ratio that holds at every corner, and READY is gated
       by BIAS_OK ahead of the synchronizer. All three rows and ready_after_supply are now met
       (doc/notes/ready_on_supply_events.md, three attempts).
     - benches ready_ramp20, ready_ramp100, ready_dip and startup, rows ready_hold_ramp20,
       ready_hold_ramp100, ready_hold_dip and ready_after_supply
   * - N4
     - The startup bench ran code 4 at every corner and accepted any final current.
     - medium
     - The bench runs the corner's trim search first and compares the current that the start-up
       reaches with the operating point found with EN high.
     - startup bench, rows startup and startup_current at every corner
   * - B1
     - A die on its nearest pin code lands anywhere within ±4.9% of the target, and the drift
       windows measured −6.5/+3.1% at ss_cold and −4.3/+2.9% at ff_hot, so a per-die row at 3σ
       fails before any drift and the worst points reach 0.902 and 1.094 MHz.
     - high
     - The row cutoff_trimmed_die asks every one of 30 dies, each on its own pin code found at
       27 C and 1.8 V, to hold 0.92 to 1.08 MHz over −40 to 125 C and 1.62 to 1.98 V. One die in 30
       reads 0.915 MHz, because half a pin step and a mismatched die's window together exceed the
       limits. The row cutoff_drift_span holds the span of one code to 6.5%. It is met at tt and
       missed at ss_cold and ff_hot, because the drift of a code follows the OTA pair's inversion
       level and these corners sit six codes either side of the flattest code
       (doc/notes/cutoff_drift_span.md, three attempts). Both still open, listed in
       signoff/pending.
     - drift bench (rows cutoff_drift_span and cutoff_supply), trimmed bench (row
       cutoff_trimmed_die)
   * - B2
     - A replica OTA can't stand in for the filter in an on-chip search: per-OTA gm spreads 2.2% at
       1σ, and the replica capacitor tracks √(C1 C2) only within −0.8/+1.1%.
     - high
     - The search times the filter itself. A select on OTA1's gate side feeds it a 60 mV step from a
       divider on VDDA, and an auto-zeroed comparator holds VOUT 300 ns later against a tap of the
       same divider, so neither the OTAs' offsets nor the absolute step enter.
     - searched bench (rows cutoff_searched, search_time, search_agreement), searched_die bench
       (row cutoff_searched_spread, 30 samples), search bench (row search_comparator)
   * - B3
     - Sixteen 5% codes reach only one step beyond the pin range, and ff_hot's nominal die already
       sat on the lowest pin code.
     - high
     - Nineteen internal codes, 5% apart, with pin code k on internal code 2k + 2, so two codes lie
       beyond each end of the pin range. ff_hot now takes pin code 1.
     - drift bench, row trim_step (every step 3.5 to 6.5%); logic bench (CODE = 2 TRIM + 2)
   * - B4
     - The sequencer resets every register while EN is low, so a searched code would be lost at
       each sleep.
     - high
     - The searched code and its valid bit sit in registers that RST_N alone resets, written only
       when a search ends. Outside a search CODE is the searched code with AUTO high and a valid
       code, and 2 TRIM + 2 otherwise, without EN, the clock or the reset.
     - logic bench (code kept over sleep, AUTO before any search, EN and RST_N during a search);
       planted fault search_valid_cleared_by_en
   * - B5
     - The third-order budget counted OTA3 at 8 µA, where each OTA draws three times its IB.
     - medium
     - OTA3 at half of IB, 43 µA budgeted with ORDER = 1. Not built yet.
     - listed in signoff/pending with the third-order mode
   * - F1
     - With the code bus driven by the cosimulated sequencer, the operating point of the startup
       bench ran code 0, because d_cosim drives its outputs only once a transient runs. The start-up
       current then read 1.47 times the operating point.
     - medium
     - In the operating point the startup bench holds the code bus through sources that are open
       in the transient.
     - startup bench, row startup_current (1.000 at every corner)
   * - F2
     - Trim legs 1 µm wide on a 2 µm base drift apart from it over temperature, and 2 µm legs load
       the gate line so that the bias took 1.41 µs to start at tt.
     - high
     - Every device on the gate line is 1 µm wide, and the multiplier carries twice the base
       current (doc/notes/trim_ladder.md).
     - bias configuration, row bias_startup on the drawn bias; startup bench at every corner
   * - F3
     - The bias resistor drawn as four segments has three more pairs of contact heads than the one
       resistor of the schematic, so the schematic ran 5.5% more current than the drawn bias.
     - medium
     - The schematic has the four segments.
     - signoff/bias.toml (LVS merges the segments); the macro rows on the extracted bias
   * - F4
     - The search's divider tap at 0.700, the ideal Butterworth step fraction at 300 ns, kept code
       12 at tt, 1.100 MHz, because the filter on transistors reaches 0.609 of its step there at
       0.997 MHz (excess delay, the select's 3 ns and the sampling capacitor on VOUT).
     - high
     - The tap is 0.635, the fraction read on the filter itself at the boundary between codes
       (doc/notes/search_threshold.md).
     - searched bench, row cutoff_searched at every corner
   * - F5
     - CMP reached five trial registers in the sampling edge without a synchronizer, so a comparator
       still moving at that edge could split one decision between them.
     - medium
     - One flop samples CMP, and the trial registers follow a clock later.
     - logic bench (trial timing, one clock of decision per trial)
   * - C1
     - The search's step fraction against the cutoff moves with the process (the OTAs' excess
       delay, the 3 ns step path, the 27 fF sampling load), so one divider tap puts the boundary
       between codes 0.5% above the ideal one at tt, 1.4% above at ff_hot and 1.0% below at ss.
       ff_hot's nominal die keeps code 4 (1.053 MHz) where code 3 lies nearer 1.012 MHz.
     - high
     - Planned: remove the corner dependence of the lag (a later sample, a faster step path, a
       smaller sampling load) until the boundary sits within ±1% of the ideal one at every corner
       and crossing, then set the tap from the measured fractions. Not built yet.
     - planned: ``make search-fraction`` at every corner and crossing, row search_boundary, the
       30-sample searched_die at ss_cold and ff_hot outside CI
   * - C2
     - Searched at fs, 125 C and 1.62 V with res and cap high, the nominal die keeps code 18, the
       top, and 30 mismatched dies keep codes 17 and 18, so a die more than about 2σ slow can't be
       reached.
     - high
     - Planned: a slow end that reaches a 3σ-slow die at the slowest crossing, and the fast end
       checked the same way, with the pins' codes and the five-bit bus kept. Not built yet.
     - planned: row search_headroom, ``make crossed-searched`` at each crossing's own supply and
       temperature with 30 samples at the slowest and fastest crossings
   * - C3
     - A third-order mode with Q = 1 set by gm1/gm2 = 2 raises OTA1 to about 1.74 IB, which leaves
       it without headroom at 125 C and 1.62 V with VOUT 200 mV above a 0.9 V VCM.
     - medium
     - Planned: Q = 1 by the capacitor ratio, C1 and C2 switched at their bottom plates, with
       IB1 = IB2 as in the second-order mode. Not built yet.
     - planned: OTA and third-order wake-up benches at ff, sf and fs, 125 C, 1.62 V, row
       third_order_wakeup
   * - C4
     - In a third-order mode OTA3's offset adds to OTA1's, so the 3σ sum lands near 19 to 21 mV
       against the 20 mV of the offset row.
     - medium
     - Planned: OTA3 sized for an input-referred σ of at most 2.5 mV. Not built yet.
     - planned: row third_order_offset on the CI seeds, and a larger run outside CI
   * - C5
     - An ORDER pin that acts at once would move VOUT out of its 2 mV band for about 1.5 µs with
       READY still high.
     - medium
     - Planned: the sequencer takes ORDER only while the macro sleeps. Not built yet.
     - planned: a logic bench case, and a tt deck that toggles ORDER while READY is high
   * - C6
     - The pending row on the active current named 47.6 µA at sf, 125 C, 1.62 V as the worst case,
       while CI's own supply run printed 51.3 µA at ff_hot.
     - medium
     - The supply bench was run at every locked corner and at every crossing of
       ``make crossings``, and the pending row and the datasheet give the largest current with its
       run (doc/notes/crossings.md).
     - supply bench at every corner and crossing
   * - C7
     - The sign-off took 28.9 minutes on 8 cores, 10,500 CPU-seconds in the spec stage, before the
       third-order rows and the drawn remainder add about a third.
     - medium
     - The corner's trim search bisects, the transient benches search on their own macro in place
       of a second one, the standard-cell sequencer runs alone in a short deck of the supply bench,
       and the supply ramp, dip and loss benches take a longer largest step while the clock's edges
       still set the step where the logic moves (doc/notes/signoff_time.md).
     - the CPU time of each bench, recorded with its run in doc/notes/signoff_time.md
   * - C8
     - The model's own search keeps one code lower than the transistors at ss_cold and ff_hot, so a
       chip simulation reads another CODE than the silicon.
     - medium
     - Planned: after C1, the lag that the search sees written into the model as an equation, with
       its parameters from the block simulations at the same corner. Not built yet.
     - planned: row model_search_code at every corner
   * - C9
     - With VCM = VDDA/2 at ss, −40 C, 1.62 V, an input 200 mV below VCM puts the tail in triode and
       the cutoff at 1.236 MHz. With a fixed 0.9 V VCM at fs, 125 C, 1.62 V, an input 200 mV above
       it puts the cutoff at 0.860 MHz and the passband gain 0.45 dB low. No row reads the input
       away from VCM.
     - high
     - Planned: an input stage whose tail copies IB at a low input and whose loads leave the pair
       its drain voltage at a high one, for ±200 mV around a fixed 0.9 V over 1.62 to 1.98 V and
       −40 to 125 C. Not built yet.
     - planned: rows cutoff_input_low, cutoff_input_high, gain_input_low and gain_input_high at
       every corner, and both input ends in ``make crossings``
   * - C10
     - From TRIM 0 at ss, −40 C, 1.62 V, the search's step to code 16 pulls BIAS_OK low and it
       keeps code 2.
     - medium
     - Not fixed. The datasheet asks for pin code 4 where CAL is used.
     - none in CI
