# gurbq

gurbq is a duty-cycled 1 MHz second-order Butterworth gm-C low-pass filter for SKY130, an analog hard
macro in the current-sense telemetry path of a power-management chip, ahead of its ADC. Two symmetric
OTAs form a two-integrator loop on C1 and C2. A constant-gm bias on res_high_po sets their
transconductance, and a trim ladder of nineteen codes, 5% apart, removes the process spread of R and
C. The TRIM pins select every other code, and an on-chip search times the filter's own step
response against CLK on a CAL edge and keeps the nearest code over sleep. The reference device runs near strong inversion and the
input pairs nearer weak inversion, so the cutoff stays flat over temperature without a second trim.
Between conversions the macro sleeps with both integrator nodes clamped at VCM, wakes within a few
microseconds of EN, and raises READY once its output is valid. A supply-good comparator holds
BIAS_OK, and so READY, low while VDDA is below 1.75 VCM or falling fast.

```
             VCM ──────────────┬───────────────┐
                            clamp            clamp
  VIN ──►┌───────┐  VX   ┌─────┴─┐             │
         │ OTA1  ├───┬──►│ OTA2  ├──────┬──────┴──► VOUT (to the ADC, 0.5 pF)
  VOUT ─►└───┬───┘   C1  └───┬───┘      C2
             │IB1            │IB2
         ┌───┴───────────────┴───┐     ┌──────────┐   RUN  ┌───────────┐
         │ constant-gm bias,     ├────►│ drivers, ├───────►│ sequencer ├──► READY
         │ 18 trim legs          │ OK  │ shifters │BIAS_OK │ (RTL)     │◄── CLK, RST_N
  EN ───►└───────────────────────┘     │ decode   │◄───────┤           │◄── EN, TRIM
                                       └──────────┘ CODE   └───────────┘
```

## Results

Every figure below comes from `signoff run signoff/gurbq.toml` in .ci/run on a clean clone of commit
db43d17, at the corner named, except the active current elsewhere, which comes from the supply bench
at every corner and crossing on commit 0e39f11 (doc/notes/crossings.md). gurbq_core (both OTAs and the capacitor array) and gurbq_bias are drawn
and simulated from their extracted layouts, with wiring capacitance. The clamps, drivers,
supply-good comparator and the search's select, divider and comparator are schematics with junction
areas and estimated wire loads. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res
and cap low). signoff/core.toml passes on the drawn core (DRC clean, LVS matched, peaking 0.015 dB
at tt) and signoff/bias.toml on the drawn bias (DRC clean, LVS matched, start-up 0.70 µs at tt,
0.80 µs at ss_cold and 0.58 µs at ff_hot at code 10, 68.8 by 115.6 µm). The sequencer runs as its
RTL through d_cosim in every sequenced bench, and as its standard-cell netlist alone in a deck of
the supply bench that adds its VCCD current.

| Row | Limit | Figure | Where |
|---|---|---|---|
| cutoff | 0.92 to 1.08 MHz | 0.962 to 1.010 MHz (internal code 10), 0.946 to 1.049 MHz (code 16), 0.966 to 1.046 MHz (code 4), over −40/27/125 C and 1.62/1.98 V, trim at 27 C | tt, ss_cold, ff_hot, VIN at VCM |
| cutoff margin (project row cutoff_centring) | at least 1% inside the limits | 4.2% (tt), 2.6% (ss_cold), 3.4% (ff_hot) | every corner |
| passband_gain | ±0.5 dB | −0.045 dB | tt (−0.045 ss_cold, −0.048 ff_hot), VIN at VCM |
| peaking | at most 1 dB | 0.020 dB | tt (0.014 ss_cold, 0.035 ff_hot), VIN at VCM |
| thd | at most −40 dBc | −74.2 dBc | tt (−74.8 ss_cold, −76.3 ff_hot) |
| offset | ±20 mV at 3σ | mean ± 3σ −12.9 to 11.6 mV (30 samples) | tt |
| noise (stretch) | below 300 µVrms | 143 µVrms, an estimate from .noise | tt (120 ss_cold, 176 ff_hot) |
| wakeup | at most 5 µs | 1.76 µs | tt (1.86 ss_cold, 1.69 ff_hot) |
| wakeup_fast (stretch) | at most 2 µs | 1.86 µs at worst | every corner |
| active_current | at most 40 µA | 38.5 µA, VDDA and VCCD | tt |
| active current elsewhere (pending, no limit) | | 51.2 µA at ff_hot, the largest over the locked corners and the crossings of `make crossings` | every corner and crossing |
| sleep_current | at most 1 µA | 0.51 µA, VDDA and VCCD | ff_hot |
| function_typical | at least 20 dB | 28.0 dB | tt |
| function_corners | at least 20 dB | 27.2 dB, 27.1 dB | ss_cold, ff_hot |
| stability | at least 45° | 64.4° | tt (64.6° ss_cold, 64.0° ff_hot) |
| startup | at most 1 µs | 0.68 µs | tt (0.84 ss_cold, 0.51 ff_hot) |
| startup_current (project) | 0.8 to 1.2 | 1.000 | every corner |
| ready_after_supply (project) | READY after VDDA at 98% and the bias good | 0.83 µs after | 20 µs ramp, tt (1.03 ss_cold, 0.73 ff_hot) |
| ready_hold_ramp20, _ramp100, _dip (project) | VOUT within 2 mV while READY is high | at most 0.018, 0.77 and 1.24 mV (ff_hot) | every corner |
| supply-loss rows (project) | BIAS_OK low without VDDA, asleep without VCCD | BIAS_OK within 2.5 µV of 0 V, VDDA current at most 0.022 µA without VCCD, drivers 2.7 nA at split supplies | every corner |
| psrr (project) | at least 30 dB from 1 kHz to 20 MHz | 39.5 dB at least, 40.2 dB at 1 MHz, 72.3 dB at 10 kHz | tt (41.1 ss_cold, 38.0 ff_hot at least) |
| cutoff_mismatch (project) | mean ± 3σ within 0.92 to 1.08 MHz | 0.922 to 1.078 MHz (30 samples, code 10 of the nominal die) | tt |
| cutoff_drift_span (project) | at most 6.5% | 4.8% (tt), 10.0% (ss_cold), 7.8% (ff_hot) | not met at ss_cold and ff_hot, out of reach |
| cutoff_supply (project) | within ±0.5% | 2.8% (tt), 3.0% (ss_cold), 2.8% (ff_hot) | not met, out of reach |
| trim_step (project) | 3.5 to 6.5% between neighbouring codes | 4.2 to 5.6% over all nineteen codes | every corner |
| cutoff_trimmed_die (project) | every sample within 0.92 to 1.08 MHz | 0.915 to 1.067 MHz (30 samples, each on its own pin code, worst sample 24 on pin code 4) | tt, not met |
| vcm_range_low, _high, vcm_ready_low, _high (project) | valid within 5 µs of EN, READY after VOUT settles | 3.13 µs at worst, READY at least 1.25 µs after VOUT settles, with VCM at 0.45 VDDA and at VDDA/1.8 | every corner |
| model_agreement | within ±3% | −0.45%, −0.33%, −0.50% (model bench) | tt, ss_cold, ff_hot |
| search_time (project) | CAL to READY at most 30 µs | 16.83, 11.63 and 16.83 µs | tt, ss_cold, ff_hot |
| search_ready (project) | READY after VOUT is within 2 mV | at least 1.25 µs after | every corner |
| search_agreement (project) | the sequencer's code equals the repeated steps' code | 0 (codes 10, 16 and 4) | every corner |
| cutoff_searched (project) | 0.94 to 1.06 MHz | 1.001, 1.022 and 1.053 MHz, search and cutoff at the corner | tt, ss_cold, ff_hot |
| cutoff_searched_spread (project) | mean ± 3σ within 0.94 to 1.06 MHz | 0.982 to 1.057 MHz (30 samples) | tt |
| cutoff_searched_27c (project) | 0.92 to 1.08 MHz | 0.962 to 1.010, 0.946 to 1.049 and 0.966 to 1.046 MHz | tt, ss_cold, ff_hot |
| cutoff_searched_cold_hot (stretch) | 0.92 to 1.08 MHz | 1.022, 0.970 and 1.078 MHz | tt, ss_cold, ff_hot |
| search_comparator (project) | trip within ±0.3 mV | +0.029, −0.004 and +0.102 mV | tt, ss_cold, ff_hot |
| model_searched_agreement, model_wakeup_agreement (project) | within ±3% and ±5% | −0.84% and −1.33% at worst | every corner |
| logic_bench, logic_reset | no failures, no unknown output | 0 and 0 (Icarus) | once |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 ns, no violation | 95.58 ns, 0.164 ns, 0 (routed sequencer, slow and fast corners, 5% derate) | once |

Rows that are not met, and parts not built yet, are listed with their reasons in
[signoff/pending](signoff/pending).

## Sign-off

The project is judged by `signoff`, a tool that this project needs on the machine (it is not part of
the repository). signoff/core.toml judges the drawn core: DRC, LVS and its peaking on the extracted
netlist. signoff/bias.toml judges the drawn bias the same way, with its start-up as its row.
signoff/gurbq.toml runs the benches in bench/ at every corner on the whole macro, with the core and
bias extracted and the other blocks as schematics, with fixed-seed mismatch where a row asks for
it, and holds each figure to the locked limits in signoff/gurbq.limits.toml. Only a last line
of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending.

## Use

The machine needs ngspice 45 with d_cosim, Yosys with read_slang, Verilator, Icarus, Magic,
Netgen, KLayout with its Python module, the SKY130 kit under `$PDK_ROOT`, Python 3, make, a C++
compiler and `signoff`.

```
make function      # builds the sequencer netlist and runs the whole macro at typical
bash .ci/run       # builds everything, runs the tests and the whole sign-off, prints signoff/pending
```

`make test` runs the tests alone: known-answer cases for the measurement fragments in bench/measure/,
bench/trim_search.inc, bench/search_steps.inc and bench/code_bus.inc, for the sweep's and the
histogram's reading of their runs and the supply bench's sums, and a check that every MOSFET
geometry in spice/ has a valid model at −40 and 125 C in every process corner. flow/test_read_reports.py
holds the flow's report reader to typed-in reports, and tests/model_cases.py holds the model
bench's cutoff search, the model's own trim search and its figure readers to an ideal Butterworth
of known cutoff.

These targets run outside CI, and their last results are recorded:

```
make crossed           # the cutoff over crossed transistor and res/cap corners (doc/notes/trim_range.md)
make crossed-searched  # the same corners on the codes that the on-chip search keeps (doc/notes/trim_range.md)
make search-fraction   # the search's step fraction against each code's cutoff (doc/notes/search_threshold.md)
make search-window     # 30 mismatched dies searched at 27 C and read over supply and temperature (doc/notes/search_window.md)
make search-clock      # the search against CLK at 9.8 and 10.2 MHz (doc/notes/search_clock.md)
make crossings         # each block's bench at fourteen crossed corners (doc/notes/crossings.md)
make plots             # doc/gurbq_core.png, doc/gurbq_bias.png and the datasheet's curves
make model-wakeup      # the model's wake-up over every trim code (doc/notes/model_records.md)
```

Every sequenced bench runs the sequencer's RTL through ngspice's d_cosim with Verilator
(bench/seq_rtl.inc), which needs Verilator and a C++ compiler, because the netlist with the trim
search took about two thirds of a wake-up transient (doc/notes/search_sequencer_size.md). The supply
bench (bench/supply.py) adds the sequencer's own VCCD current from a short deck of its standard-cell
netlist alone, run through the same states, asleep and awake after READY. Each bench that needs
the corner's trim code searches on its own macro, with the sequencer's outputs held from sources
during the search, except where the bench's die carries mismatch (doc/notes/signoff_time.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V, and the macro's only ground |
| VCCD | supply | logic supply, 1.62 to 1.98 V |
| VIN | input | signal, centred on VCM |
| VOUT | output | filtered signal to the ADC's sampling input |
| VCM | input | reference from 0.45 VDDA to VDDA/1.8, held on VX and VOUT in sleep |
| EN | input | wake request, asynchronous |
| CLK | input | sequencer clock, 10 MHz |
| RST_N | input | asynchronous reset of the sequencer |
| TRIM[2:0] | input | bias trim code, static; pin code k selects internal code 2k + 2; hold pin code 4 where CAL is used |
| CAL | input | a rising edge while awake runs the trim search |
| AUTO | input | 1 uses the searched code, 0 the TRIM code, static |
| READY | output | VOUT is valid and the bias is good |
| CODE[4:0] | output | internal trim code in use |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block; gurbq_caps.spice and gurbq_trim_legs.spice are written by scripts/gen_caps.py and scripts/gen_trim_legs.py |
| layout/ | the drawing scripts of gurbq_core (klayout.db), its OTA and capacitor array, and of gurbq_bias, and the plot script |
| rtl/ | the wake-up sequencer and trim search |
| model/ | the real-number model of the macro for chip simulations |
| flow/ | the OpenROAD flow configuration of the sequencer and its one script |
| bench/ | ngspice testbenches, their shared fixtures, and measurement fragments in bench/measure/ |
| scripts/ | the capacitor and trim-leg netlist generators, the standard-cell netlist writer, the crossed-corner sweep and its deck helpers |
| signoff/ | the macro's configuration (gurbq.toml), the drawn core's (core.toml) and bias's (bias.toml), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, design notes and the datasheet's plots |
| tests/ | the test runner, its cases and the planted faults |
