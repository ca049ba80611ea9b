// Self-checking bench of the wake-up sequencer around the real-number model of the macro.
`timescale 1ns / 1ps

module model_tb;

  localparam real VDD    = 1.8;
  localparam real VCM    = VDD / 2;
  localparam real STEP   = 200e-3;  // V above VCM
  localparam real BAND   = 2e-3;
  localparam real PERIOD = 100.0;   // ns
  localparam real LOW_SUPPLY = 1.0; // V, below the model's BIAS_LEVEL

  real  vdda = VDD;
  real  vin  = VCM + STEP;
  real  vcm  = VCM;
  real  vout;
  logic en = 1'bx, rst_n = 1'bx, clk = 1'b0;
  logic ready;

  // The pins hold the pin code k whose internal code 2k + 2 is the model's reference, except while
  // check_codes steps them through all eight.
  logic [2:0] trim_reference = 3'((model.CODE_REFERENCE - 2) / 2);
  logic [2:0] trim = trim_reference;

  gurbq_model model (
    .VDDA(vdda), .VIN(vin), .VCM(vcm), .VOUT(vout),
    .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .READY(ready)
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

  // The model's DC solution: gm1 (VIN - VOUT) = go1 VX' and gm2 (VX - VOUT) = go2 VOUT'.
  real settled_vout;
  initial settled_vout = VCM + STEP * model.GM1 / (model.GM1 + model.GO1 * (model.GM2 + model.GO2) / model.GM2);

  function automatic real distance(real volts);
    return volts > settled_vout ? volts - settled_vout : settled_vout - volts;
  endfunction

  function automatic bit clamped();
    return model.vx == vcm && vout == vcm;
  endfunction

  // WAKE-UP ORDER AND TIMING
  int clocks = 0, bias_ok_clock = 0, run_clock = 0;

  always @(posedge clk) clocks++;

  always @(posedge model.BIAS_OK) bias_ok_clock = clocks;

  // Two synchronizer clocks and one in WAIT come before the T_BIAS clocks of HOLD.
  always @(posedge model.RUN) begin
    run_clock = clocks;
    check(model.BIAS_OK === 1'b1, "RUN rose without BIAS_OK");
    check(clocks - bias_ok_clock == 3 + model.sequencer.T_BIAS,
          $sformatf("RUN rose %0d clocks after BIAS_OK", clocks - bias_ok_clock));
  end

  always @(posedge ready) begin
    check(model.RUN === 1'b1, "READY rose without RUN");
    check(clock_running, "READY rose while the clock was stopped");
    check(clocks - run_clock == model.sequencer.T_SETTLE,
          $sformatf("READY rose %0d clocks after RUN", clocks - run_clock));
  end

  // READY MEANS A SETTLED OUTPUT
  bit output_checked = 0;

  always #1 begin
    if (ready === 1'b1 && !output_checked && distance(vout) > BAND) begin
      check(0, $sformatf("READY high with VOUT %0.2f mV from its final value", 1e3 * distance(vout)));
      output_checked = 1;
    end
    if (ready !== 1'b1) output_checked = 0;
  end

  // TRIM CODE
  // Each pin code k gives the bias internal code 2k + 2, whatever EN, the clock and the reset do.
  // The pins move for 2 ns each, too short to move the output by a fraction of the band.
  task automatic check_codes(input string when);
    for (int k = 0; k < 8; k++) begin
      trim = 3'(k);
      #1;
      check(model.CODE === 5'(2 * k + 2), $sformatf("CODE %b for TRIM %0d %s", model.CODE, k, when));
      #1;
    end
    trim = trim_reference;
  endtask

  // SCENARIOS
  task automatic await_ready(input string after);
    fork : waiting
      @(posedge ready);
      #10000 check(0, {"READY did not rise within 10 us ", after});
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

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
