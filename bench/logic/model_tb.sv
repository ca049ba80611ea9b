// Self-checking bench of the wake-up sequencer and trim search around the real-number model of the macro.
`timescale 1ns / 1ps

module model_tb;

  localparam real VDD    = 1.8;
  localparam real VCM    = VDD / 2;
  localparam real STEP   = 200e-3;  // V above VCM
  localparam real BAND   = 2e-3;
  localparam real PERIOD = 100.0;   // ns
  localparam real LOW_SUPPLY = 1.0; // V, below the model's BIAS_LEVEL
  localparam real PI     = 3.141592653589793;
  localparam real TARGET = 1e6;     // Hz
  localparam real SEARCH_LIMIT = 30e3;  // ns from CAL to READY
  localparam int  CODE_LAST    = 18;

  real  vdda = VDD;
  real  vin  = VCM + STEP;
  real  vcm  = VCM;
  real  vout;
  logic en = 1'bx, rst_n = 1'bx, clk = 1'b0;
  logic cal = 1'b0, auto = 1'b0;
  logic ready;
  logic [4:0] code;

  // The pins hold the pin code k whose internal code 2k + 2 is the model's reference, except while
  // check_codes steps them through all eight.
  logic [2:0] trim_reference = 3'((model.CODE_REFERENCE - 2) / 2);
  logic [2:0] trim = trim_reference;

  gurbq_model model (
    .VDDA(vdda), .VIN(vin), .VCM(vcm), .VOUT(vout),
    .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .CAL(cal), .AUTO(auto), .READY(ready), .CODE(code)
  );

  // CLOCK
  // Edges stay on a 50 ns grid through stops, and every stimulus lands off it.
  bit clock_running = 1;

  initial forever begin
    #(PERIOD / 2);
    clk = clock_running ? ~clk : 1'b0;
  end

  // CHECKS
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic real code_ratio(input real factor, input int k);
    return factor ** (k - model.CODE_REFERENCE);
  endfunction

  // The model's DC solution at the code in use: gm1 (VIN - VOUT) = go1 VX' and gm2 (VX - VOUT) = go2 VOUT'.
  function automatic real settled_vout();
    real gm1, gm2, go1, go2;
    gm1 = model.GM1 * code_ratio(model.GM_STEP, int'(code));
    gm2 = model.GM2 * code_ratio(model.GM_STEP, int'(code));
    go1 = model.GO1 * code_ratio(model.CURRENT_STEP, int'(code));
    go2 = model.GO2 * code_ratio(model.CURRENT_STEP, int'(code));
    return VCM + STEP * gm1 / (gm1 + go1 * (gm2 + go2) / gm2);
  endfunction

  function automatic real distance(real volts);
    return volts > settled_vout() ? volts - settled_vout() : settled_vout() - volts;
  endfunction

  function automatic bit clamped();
    return model.vx == vcm && vout == vcm;
  endfunction

  // MODEL LADDER
  // Gain of the model's equations at internal code k, with Y = go + jwC and L = 1 + jw LAG:
  // H = (gm1 gm2 + jw CF Y1 L1 L2) / (Y1 Y2 L1 L2 + gm2 Y1 L1 + gm1 gm2)
  function automatic real gain(input int k, input real hertz);
    real w, gm1, gm2, go1, go2;
    real l_re, l_im, q_re, q_im, n_re, n_im, d_re, d_im;
    w   = 2 * PI * hertz;
    gm1 = model.GM1 * code_ratio(model.GM_STEP, k);
    gm2 = model.GM2 * code_ratio(model.GM_STEP, k);
    go1 = model.GO1 * code_ratio(model.CURRENT_STEP, k);
    go2 = model.GO2 * code_ratio(model.CURRENT_STEP, k);

    l_re = 1 - w * w * model.LAG1 * model.LAG2;            // L1 L2
    l_im = w * (model.LAG1 + model.LAG2);
    q_re = go1 * l_re - w * model.C1 * l_im;               // Y1 L1 L2
    q_im = go1 * l_im + w * model.C1 * l_re;

    n_re = gm1 * gm2 - w * model.CF * q_im;
    n_im = w * model.CF * q_re;
    d_re = q_re * go2 - q_im * w * model.C2 + gm2 * (go1 - w * w * model.C1 * model.LAG1) + gm1 * gm2;
    d_im = q_re * w * model.C2 + q_im * go2 + gm2 * w * (model.C1 + go1 * model.LAG1);
    return $sqrt((n_re * n_re + n_im * n_im) / (d_re * d_re + d_im * d_im));
  endfunction

  function automatic real cutoff(input int k);
    real low = 0.1e6, high = 10e6, middle;
    repeat (40) begin
      middle = $sqrt(low * high);
      if (gain(k, middle) > gain(k, 0.0) / $sqrt(2.0)) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int k = 1; k <= CODE_LAST; k++)
      if ($ln(cutoff(k) / TARGET) ** 2 < $ln(cutoff(best) / TARGET) ** 2) best = k;
    return best;
  endfunction

  // WAKE-UP ORDER AND TIMING
  int clocks = 0, start_clock = 0, run_clock = 0, search_end_clock = -1;

  always @(posedge clk) clocks++;

  // The synchronizers start again from BIAS_OK and from the release of RST_N alike.
  always @(posedge model.BIAS_OK) begin
    start_clock      = clocks;
    search_end_clock = -1;
  end

  always @(posedge rst_n) begin
    start_clock      = clocks;
    search_end_clock = -1;
  end

  // Two synchronizer clocks and one in WAIT come before the T_BIAS clocks of HOLD. A search that
  // ends goes straight back to HOLD.
  always @(posedge model.RUN) begin
    run_clock = clocks;
    check(model.BIAS_OK === 1'b1, "RUN rose without BIAS_OK");
    if (search_end_clock >= 0)
      check(clocks - search_end_clock == model.sequencer.T_BIAS,
            $sformatf("RUN rose %0d clocks after the search ended", clocks - search_end_clock));
    else
      check(clocks - start_clock == 3 + model.sequencer.T_BIAS,
            $sformatf("RUN rose %0d clocks after BIAS_OK or RST_N", clocks - start_clock));
    search_end_clock = -1;
  end

  always @(posedge ready) begin
    check(model.RUN === 1'b1, "READY rose without RUN");
    check(clock_running, "READY rose while the clock was stopped");
    check(clocks - run_clock == model.sequencer.T_SETTLE,
          $sformatf("READY rose %0d clocks after RUN", clocks - run_clock));
  end

  int ready_falls = 0;

  always @(negedge ready) ready_falls++;

  // READY MEANS A SETTLED OUTPUT
  bit output_checked = 0;

  always #1 begin
    if (ready === 1'b1 && !output_checked && distance(vout) > BAND) begin
      check(0, $sformatf("READY high with VOUT %0.2f mV from its final value", 1e3 * distance(vout)));
      output_checked = 1;
    end
    if (ready !== 1'b1) output_checked = 0;
  end

  // SEARCH PROTOCOL
  // Every trial holds {AZ1, AZ2, STEP} at 110 for T_FIRST clocks (first trial) or T_LEVEL clocks,
  // then at 010, 000 and 001 for 1, 1 and N_STEP clocks, and at 000 for the clock of the decision,
  // with the trial code steady. The decision clock is phase 1000 here. The bench runs
  // its own successive approximation from the CMP that the sequencer samples and predicts every
  // trial code and the result.
  int         searches = 0, completed = 0, trials = 0;
  bit         searching = 0;
  logic [4:0] result, trial_bit, expected_code, searched_code;
  logic [3:0] phase, last_phase;
  int         length;
  logic       sampled;
  bit         code_wrong;   // one report per trial

  always @(posedge model.SEARCH) searches++;

  // An aborted search leaves no timing of its own, because the sequencer restarts from a wake.
  always @(negedge model.SEARCH)
    search_end_clock = en === 1'b1 && rst_n === 1'b1 && model.BIAS_OK === 1'b1 ? clocks : -1;

  // CMP is read before the edge updates the sequencer, so the last value read while STEP is high
  // is the one that it samples.
  always @(posedge clk)
    if (model.SEARCH === 1'b1 && model.LEVEL_HIGH === 1'b1) sampled = model.CMP;

  task automatic next_trial();
    while (trial_bit != '0 && (result | trial_bit) > CODE_LAST) trial_bit >>= 1;
    check(trial_bit != '0, "search ran a trial after its last bit");
    expected_code = result | trial_bit;
    code_wrong    = 0;
    trials++;
  endtask

  task automatic end_phase();
    case (last_phase)
      4'b0110: check(length == (trials == 1 ? model.sequencer.T_FIRST : model.sequencer.T_LEVEL),
                     $sformatf("level of trial %0d held %0d clocks", trials, length));
      4'b0010, 4'b0000: check(length == 1, $sformatf("auto-zero release %b held %0d clocks", last_phase, length));
      4'b1000: check(length == 1, $sformatf("decision of trial %0d held %0d clocks", trials, length));
      4'b0001: begin
        check(length == model.sequencer.N_STEP, $sformatf("step of trial %0d held %0d clocks", trials, length));
        check(!$isunknown(sampled), "CMP unknown at its sample");
        if (!sampled) result |= trial_bit;
        trial_bit >>= 1;
      end
      default: check(0, $sformatf("search drove AZ1, AZ2 and STEP to %b", last_phase));
    endcase
  endtask

  function automatic logic [3:0] following_phase(input logic [3:0] now);
    case (now)
      4'b0110: return 4'b0010;
      4'b0010: return 4'b0000;
      4'b0000: return 4'b0001;
      4'b0001: return 4'b1000;
      default: return 4'b0110;
    endcase
  endfunction

  always @(negedge clk)
    if (model.SEARCH === 1'b1) begin
      phase = {1'b0, model.AZ1, model.AZ2, model.LEVEL_HIGH};
      if (searching && phase == 4'b0000 && (last_phase == 4'b0001 || last_phase == 4'b1000)) phase = 4'b1000;
      if (!searching) begin
        check(phase == 4'b0110, $sformatf("search began with AZ1, AZ2 and STEP at %b", phase));
        searching  = 1;
        result     = '0;
        trial_bit  = 5'b10000;
        trials     = 0;
        last_phase = phase;
        length     = 1;
        next_trial();
      end else if (phase == last_phase) begin
        length++;
      end else begin
        check(phase == following_phase(last_phase), $sformatf("search went from %b to %b", last_phase, phase));
        end_phase();
        if (phase == 4'b0110) next_trial();
        last_phase = phase;
        length     = 1;
      end
      if (!code_wrong && code !== expected_code) begin
        check(0, $sformatf("CODE %0d in trial %0d, where %0d was due", code, trials, expected_code));
        code_wrong = 1;
      end
    end else if (searching) begin
      searching = 0;
      if (en === 1'b1 && rst_n === 1'b1 && model.BIAS_OK === 1'b1) begin
        check(last_phase == 4'b1000, "search ended before the decision of its last trial");
        end_phase();
        while (trial_bit != '0 && (result | trial_bit) > CODE_LAST) trial_bit >>= 1;
        check(trial_bit == '0, "search ended with bits left");
        searched_code = result;
        completed++;
      end
    end

  // TRIM CODE
  // Each pin code k gives the bias internal code 2k + 2, whatever EN, the clock and the reset do.
  // The pins move for 2 ns each, too short to move the output by a fraction of the band.
  task automatic check_codes(input string when);
    for (int k = 0; k < 8; k++) begin
      trim = 3'(k);
      #1;
      check(code === 5'(2 * k + 2), $sformatf("CODE %b for TRIM %0d %s", code, k, when));
      #1;
    end
    trim = trim_reference;
  endtask

  function automatic logic [4:0] pin_code();
    return 5'(2 * trim + 2);
  endfunction

  // SCENARIOS
  task automatic await_ready(input string after, input real limit = 10000);
    fork : waiting
      @(posedge ready);
      #limit check(0, $sformatf("READY did not rise within %0.0f us %s", limit / 1e3, after));
    join_any
    disable waiting;
  endtask

  task automatic await_state(input logic [1:0] state, input string name);
    fork : waiting
      wait (model.sequencer.state == state);
      #10000 check(0, {"sequencer did not reach ", name});
    join_any
    disable waiting;
  endtask

  task automatic wake();
    en = 1'b1;
    await_ready("of EN");
    #1000;
  endtask

  task automatic drop_enable(input string state);
    en = 1'b0;
    #20;
    check(model.RUN === 1'b0 && ready === 1'b0, {"RUN or READY still high after EN fell in ", state});
    check(clamped(), {"clamps not back after EN fell in ", state});
    #1000;
    check(model.RUN === 1'b0 && ready === 1'b0 && clamped(), {"macro woke with EN low after ", state});
  endtask

  // CAL lands 23 ns after a clock edge, so searches from a settled macro take the same time.
  real calibrated;          // ns, last CAL rise

  task automatic start_search(input string when);
    @(posedge clk);
    #23 cal = 1'b1;
    calibrated = $realtime;
    #(3 * PERIOD);
    check(ready === 1'b0 && model.SEARCH === 1'b1, {"READY high or no search three clocks after CAL ", when});
  endtask

  task automatic await_trial(input int trial);
    fork : waiting
      wait (trials == trial);
      #20000 check(0, $sformatf("search did not reach trial %0d", trial));
    join_any
    disable waiting;
    #523;
  endtask

  real search_time, repeat_time;
  int  falls_before, nearest;

  initial begin
    // RESET
    #23 rst_n = 1'b0;
    en = 1'b0;
    #50 check_codes("in reset");
    #50 rst_n = 1'b1;
    #100;
    check(model.CODE_REFERENCE == 2 * trim_reference + 2, "the pins reach no reference code");
    check_codes("asleep");

    // EN DROPPED IN EVERY STATE
    wake();
    check(model.sequencer.state == 2'd3, "sequencer not in DONE with READY high");
    check_codes("awake with READY high");
    #1000;
    drop_enable("DONE");

    en = 1'b1;
    #(model.T_BIAS * 0.5e9);
    check(model.sequencer.state == 2'd0, "sequencer left WAIT before BIAS_OK");
    drop_enable("WAIT");

    en = 1'b1;
    await_state(2'd1, "HOLD");
    #23 drop_enable("HOLD");

    en = 1'b1;
    await_state(2'd2, "SETTLE");
    #523 drop_enable("SETTLE");

    // BIAS_OK LOST WHILE AWAKE
    wake();
    vdda = LOW_SUPPLY;
    #2;
    check(model.BIAS_OK === 1'b0 && ready === 1'b0, "READY still high with BIAS_OK lost");
    #400;
    check(model.RUN === 1'b0 && clamped(), "RUN high or clamps off after BIAS_OK was lost");
    #1000 vdda = VDD;
    await_ready("of the supply's return");
    #1000;

    // CLOCK STOPPED BEFORE BIAS_OK
    en = 1'b0;
    #1000 en = 1'b1;
    #(model.T_BIAS * 0.5e9) clock_running = 0;
    #3000;
    check(model.BIAS_OK === 1'b1 && model.RUN === 1'b0, "RUN rose with the clock stopped");
    clock_running = 1;
    await_ready("of the clock's restart in WAIT");

    // CLOCK STOPPED IN SETTLE
    en = 1'b0;
    #1000 en = 1'b1;
    await_state(2'd2, "SETTLE");
    #523 clock_running = 0;
    #5000;
    check(ready === 1'b0, "READY high with the clock stopped");
    clock_running = 1;
    await_ready("of the clock's restart in SETTLE");
    #1000;

    // AUTO BEFORE ANY SEARCH
    auto = 1'b1;
    check_codes("with AUTO before any search");
    auto = 1'b0;

    // CAL WHILE ASLEEP
    en = 1'b0;
    #1000 cal = 1'b1;
    #1000 cal = 1'b0;
    #1000 wake();
    check(searches == 0, "CAL while asleep started a search");

    // CAL HELD HIGH THROUGH A WAKE
    en = 1'b0;
    #1000 cal = 1'b1;
    #1000 wake();
    #3000 check(searches == 0, "CAL held high through a wake started a search");
    cal = 1'b0;
    #1000;
    check(searches == 0, "CAL falling started a search");

    // SEARCH AT TYPICAL
    // The search must land within one code of the code whose cutoff is nearest 1 MHz in log.
    start_search("at typical");
    await_ready("of the search", 2 * SEARCH_LIMIT);
    search_time = $realtime - calibrated;
    $display("search_time_us = %0.2f", search_time / 1e3);
    check(search_time <= SEARCH_LIMIT, $sformatf("search took %0.2f us", search_time / 1e3));
    check(searches == 1 && completed == 1, "search did not complete exactly once");
    check(distance(vout) <= BAND, "VOUT not settled when READY rose after the search");
    check(code === pin_code(), "CODE left the pins with AUTO low after the search");
    #1000 cal = 1'b0;

    // AUTO CHANGED WHILE AWAKE
    falls_before = ready_falls;
    auto = 1'b1;
    #1;
    check(code === searched_code, $sformatf("CODE %0d with AUTO high, search gave %0d", code, searched_code));
    nearest = nearest_code();
    $display("search_code = %0d, nearest code %0d at %0.4f MHz", searched_code, nearest, cutoff(nearest) / 1e6);
    check(int'(searched_code) - nearest <= 1 && nearest - int'(searched_code) <= 1,
          $sformatf("search gave code %0d, the nearest to 1 MHz is %0d", searched_code, nearest));
    #1000 auto = 1'b0;
    #1;
    check(code === pin_code(), "CODE did not return to the pins with AUTO low");
    #1000 auto = 1'b1;
    #1;
    check(code === searched_code, "CODE did not return to the searched code with AUTO high");
    #1000;
    check(ready_falls == falls_before && ready === 1'b1, "READY fell as AUTO changed");

    // SECOND CAL DURING A SEARCH
    fork
      start_search("for the second time");
      begin
        #5000 cal = 1'b0;
        #1000 cal = 1'b1;
      end
    join
    await_ready("of the second search", 2 * SEARCH_LIMIT);
    repeat_time = $realtime - calibrated;
    check(repeat_time > search_time - 1 && repeat_time < search_time + 1,
          $sformatf("search with a second CAL took %0.2f us", repeat_time / 1e3));
    #3000;
    check(searches == 2 && completed == 2, "second CAL during a search started another");
    check(code === searched_code, "second search changed the code");
    cal = 1'b0;

    // CODE KEPT OVER SLEEP
    drop_enable("DONE with a searched code");
    check(code === searched_code, "searched code lost in sleep");
    wake();
    check(code === searched_code, "searched code lost over sleep");
    check(searches == 2, "wake started a search");

    // EN FALLING DURING A SEARCH
    // The pins move to pin code 0, away from the searched code, so the code in use shows which
    // register drives it.
    trim = 3'd0;
    #1000 start_search("before EN falls");
    await_trial(3);
    drop_enable("a search");
    check(model.SEARCH === 1'b0, "search still running with EN low");
    check(completed == 2 && code === searched_code, "EN falling in a search changed the code");
    cal = 1'b0;
    wake();
    check(code === searched_code && searches == 3, "wake after a stopped search changed the code or searched");
    auto = 1'b0;
    #1 check(code === pin_code(), "CODE did not follow the pins with AUTO low");
    auto = 1'b1;

    // BIAS_OK LOST DURING A SEARCH
    start_search("before BIAS_OK falls");
    await_trial(2);
    vdda = LOW_SUPPLY;
    #2;
    check(model.BIAS_OK === 1'b0 && ready === 1'b0, "READY high with BIAS_OK lost in a search");
    #400;
    check(model.SEARCH === 1'b0 && model.RUN === 1'b0 && clamped(), "search, RUN or clamps kept after BIAS_OK was lost");
    check(code === searched_code, "BIAS_OK lost in a search changed the code");
    #1000 vdda = VDD;
    await_ready("of the supply's return after a search");
    #1000;
    check(searches == 4 && completed == 2 && code === searched_code, "supply's return searched or changed the code");
    cal = 1'b0;

    // RST_N DURING A SEARCH
    #1000 start_search("before RST_N");
    await_trial(2);
    rst_n = 1'b0;
    #20;
    check(model.SEARCH === 1'b0 && model.RUN === 1'b0 && ready === 1'b0 && clamped(), "search, RUN or READY kept in reset");
    check(code === pin_code(), "RST_N kept the searched code");
    #500 cal = 1'b0;
    #500 rst_n = 1'b1;
    await_ready("of the release of RST_N");
    #1000;
    check(code === pin_code() && searches == 5 && completed == 2, "release of RST_N searched or restored a code");

    // EN FALLING DURING THE FIRST SEARCH
    start_search("for the first time after reset");
    await_trial(2);
    drop_enable("the first search after reset");
    check(code === pin_code(), "stopped search left a code");
    cal = 1'b0;
    wake();
    check(code === pin_code() && searches == 6 && completed == 2, "wake after a stopped first search left a code");

    // COMPARATOR STUCK
    // CMP held low passes over every trial above code 18 and ends on 18. CMP held high clears
    // every bit and ends on 0.
    force model.CMP = 1'b0;
    start_search("with CMP held low");
    await_ready("of the search with CMP held low", 2 * SEARCH_LIMIT);
    check(completed == 3 && searched_code == 5'd18 && code === 5'd18,
          $sformatf("search with CMP held low gave code %0d", code));
    cal = 1'b0;
    force model.CMP = 1'b1;
    #1000 start_search("with CMP held high");
    await_ready("of the search with CMP held high", 2 * SEARCH_LIMIT);
    check(completed == 4 && searched_code == 5'd0 && code === 5'd0,
          $sformatf("search with CMP held high gave code %0d", code));
    release model.CMP;
    cal = 1'b0;

    auto = 1'b0;
    trim = trim_reference;
    #1000;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
