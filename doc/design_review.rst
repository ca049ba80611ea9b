Design review
=============

The plan was reviewed before design by reading and hand calculation against the requirements and the
kit's models. A second reading of the plan added cases S1 to S4. Each line gives the failing case, its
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
     - Core planned at about 130 by 110 µm.
     - core layout (not drawn yet, listed in signoff/pending)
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
       start-up past 1 µs (doc/notes/cutoff_mismatch.md). Still open: the project row
       cutoff_mismatch misses and stands in signoff/pending.
     - cutoff_mismatch row of signoff/gurbq.toml (ac bench, 30 fixed seeds, code found on a nominal
       search copy); scratch decks for the split by block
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
     - The core gets a configuration of kind analog with DRC, LVS and the extracted cutoff when it
       is drawn.
     - core layout (not drawn yet, listed in signoff/pending)
