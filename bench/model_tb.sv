// Cutoff of the real-number model on its reference and searched codes, found by bisection on swept sine amplitudes.
`timescale 1ns / 1ps

module model_tb #(
  parameter real VDD = 1.8
);

  localparam real AMPLITUDE = 0.01;   // V, far below the slew limit
  localparam real SETTLE    = 4e-6;
  localparam real WINDOW    = 2e-6;
  localparam real PI        = 3.141592653589793;

  real  vin, vout;
  real  vcm = VDD / 2;
  logic en = 1'bx, clk = 1'b0, rst_n = 1'bx;
  logic cal = 1'b0, auto = 1'b0;

  // The model bench sets the parameters with defparams from its transistor runs. The pins reach
  // the even internal codes 2 to 16, pin code k giving 2k + 2, and the cutoff search refuses to run
  // unless they reach the reference code.
  gurbq_model model (
    .VDDA(VDD), .VIN(vin), .VCM(vcm), .VOUT(vout),
    .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(3'((model.CODE_REFERENCE - 2) / 2)), .CAL(cal), .AUTO(auto),
    .READY(), .CODE()
  );

  always #50 clk = ~clk;

  // STIMULUS
  // The input moves half a step after the model, so the two loops never race.
  real frequency = 0.0, phase = 0.0, offset = 0.0;
  real sum_sin, sum_cos;
  int  samples;
  bit  measuring = 0;

  initial begin
    vin = vcm;
    #(model.STEP * 0.5e9);
    forever begin
      vin = vcm + offset + AMPLITUDE * $sin(phase);
      if (measuring) begin
        sum_sin += (vout - vcm) * $sin(phase);
        sum_cos += (vout - vcm) * $cos(phase);
        samples++;
      end
      phase += 2 * PI * frequency * model.STEP;
      #(model.STEP * 1e9);
    end
  end

  task automatic gain_at(input real hertz, output real gain);
    real periods;
    frequency = hertz;
    #(SETTLE * 1e9);
    periods   = $ceil(WINDOW * hertz);
    sum_sin   = 0.0;
    sum_cos   = 0.0;
    samples   = 0;
    measuring = 1;
    #(periods / hertz * 1e9);
    measuring = 0;
    gain = 2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / samples / AMPLITUDE;
  endtask

  task automatic await_ready(input string after);
    fork
      @(posedge model.READY);
      begin
        #40000;
        $fatal(1, "model never raised READY after %s", after);
      end
    join_any
    disable fork;
  endtask

  // CUTOFF SEARCH
  // The phase restarts at zero, so the input holds exactly VCM plus the offset while the DC gain
  // is taken.
  task automatic measure_cutoff(output real measured_gain, output real measured_cutoff);
    real level, gain, low, high, middle;
    frequency = 0.0;
    phase     = 0.0;
    offset    = AMPLITUDE;
    #(SETTLE * 1e9);
    measured_gain = (vout - vcm) / AMPLITUDE;
    offset        = 0.0;
    level         = measured_gain / $sqrt(2.0);

    low  = 0.2e6;
    high = 5.0e6;
    gain_at(low, gain);
    if (!(gain > level)) $fatal(1, "gain at %g Hz already below -3 dB", low);
    gain_at(high, gain);
    if (!(gain < level)) $fatal(1, "gain at %g Hz still above -3 dB", high);
    repeat (18) begin
      middle = $sqrt(low * high);
      gain_at(middle, gain);
      if (gain > level) low = middle;
      else high = middle;
    end
    measured_cutoff = $sqrt(low * high);
    frequency       = 0.0;
  endtask

  // REFERENCE CODE
  real dc_gain, cutoff, searched_gain, searched_cutoff;
  real calibrated;          // ns, CAL rise

  initial begin
    #10 rst_n = 1'b0;
    en = 1'b0;
    #5;
    if ($isunknown(model.CODE) || int'(model.CODE) != model.CODE_REFERENCE)
      $fatal(1, "the trim pins reach no internal code %0d", model.CODE_REFERENCE);
    #5 rst_n = 1'b1;
    #100 en = 1'b1;
    await_ready("EN");

    measure_cutoff(dc_gain, cutoff);
    $display("model_dc_gain = %.6f", dc_gain);
    $display("model_cutoff_hz = %.6e", cutoff);

    // TRIM SEARCH
    // The search runs after the cutoff, so the cutoff does not depend on it. AUTO then reads
    // back the searched code.
    #23 cal = 1'b1;
    calibrated = $realtime;
    await_ready("CAL");
    $display("model_search_us = %.3f", ($realtime - calibrated) / 1e3);
    auto = 1'b1;
    #1;
    if ($isunknown(model.CODE)) $fatal(1, "the search gave an unknown code");
    $display("model_search_code = %0d", model.CODE);

    // SEARCHED CODE
    measure_cutoff(searched_gain, searched_cutoff);
    $display("model_searched_cutoff_hz = %.6e", searched_cutoff);
    $finish;
  end

endmodule
