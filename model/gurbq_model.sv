// Real-number model of the gurbq filter macro with its wake-up and trim-search sequencer.
`timescale 1ns / 1ps

module gurbq_model #(
  // OTAS AT THE REFERENCE CODE
  parameter real GM1    = 25.5e-6,  // S
  parameter real GM2    = 25.5e-6,
  parameter real GO1    = 0.142e-6,
  parameter real GO2    = 0.142e-6,
  parameter real LAG1   = 8.93e-9,  // s, gives the phase of gm at 1 MHz
  parameter real LAG2   = 5.60e-9,
  parameter real ITAIL1 = 3.86e-6,  // A, largest output current
  parameter real ITAIL2 = 3.86e-6,

  // NODE CAPACITANCES
  parameter real C1 = 6.03e-12,     // F
  parameter real C2 = 3.03e-12,     // with the ADC input
  parameter real CF = 54e-15,       // VIN to VOUT through the input pair of the first OTA

  // BIAS AND TRIM
  // The sequencer maps pin code k to internal code 2k + 2 of the bias's 19, or applies the searched
  // code, and each internal code steps the bias current and gm by the factors below.
  parameter int  CODE_REFERENCE = 10,      // internal code at which GM1 to C2 hold
  parameter real CURRENT_STEP   = 1.075,
  parameter real GM_STEP        = 1.05,
  parameter real T_BIAS         = 0.14e-6, // s from EN to BIAS_OK
  parameter real BIAS_LEVEL     = 1.1,     // V of VDDA
  parameter real GOOD_RATIO     = 1.75,    // VDDA against VCM, the supply-good trip

  // TRIM SEARCH COMPARATOR
  parameter real THRESHOLD_FRACTION = 0.641, // of V_HIGH - V_LOW, the divider's tap
  parameter real COMPARE_DELAY      = 0.0,   // s from VOUT crossing to CMP

  parameter real STEP = 0.1e-9      // s, forward Euler
) (
  input  real        VDDA,
  input  real        VIN,
  input  real        VCM,
  output real        VOUT,
  input  logic       EN,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [2:0] TRIM,
  input  logic       CAL,
  input  logic       AUTO,
  output logic       READY,
  output logic [4:0] CODE
);

  // SEQUENCER
  logic RUN;
  logic BIAS_OK = 1'b0;
  logic SEARCH, AZ1, AZ2;
  logic LEVEL_HIGH;         // the sequencer's STEP, renamed because STEP is the Euler step here
  logic CMP = 1'b0;

  gurbq_seq sequencer (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .BIAS_OK(BIAS_OK),
    .TRIM   (TRIM),
    .CAL    (CAL),
    .AUTO   (AUTO),
    .CMP    (CMP),
    .RUN    (RUN),
    .READY  (READY),
    .CODE   (CODE),
    .SEARCH (SEARCH),
    .AZ1    (AZ1),
    .AZ2    (AZ2),
    .STEP   (LEVEL_HIGH)
  );

  function automatic real clip(real value, real limit);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  function automatic real lag_weight(real lag);
    return lag > 0.0 ? 1.0 - $exp(-STEP / lag) : 1.0;
  endfunction

  real bias_time = 0.0;
  real current_ratio, gm_ratio;
  real gm1, gm2, go1, go2, itail1, itail2;
  real current1 = 0.0, current2 = 0.0;
  real vx = 0.0, filter_in = 0.0, filter_in_last = 0.0;
  real v_low, v_high;
  real held = 0.0;          // VOUT at the release of AZ2
  logic decision = 1'b0;

  initial VOUT = 0.0;

  always #(STEP * 1e9) begin
    // BIAS
    // An unknown code keeps BIAS_OK low, so the macro never reports ready.
    if (EN === 1'b1 && VDDA >= BIAS_LEVEL && VDDA >= GOOD_RATIO * VCM && !$isunknown(CODE))
      bias_time = bias_time + STEP;
    else
      bias_time = 0.0;
    BIAS_OK = bias_time >= T_BIAS;

    current_ratio = BIAS_OK ? CURRENT_STEP ** (int'(CODE) - CODE_REFERENCE) : 0.0;
    gm_ratio      = BIAS_OK ? GM_STEP ** (int'(CODE) - CODE_REFERENCE) : 0.0;
    gm1    = GM1 * gm_ratio;
    gm2    = GM2 * gm_ratio;
    go1    = GO1 * current_ratio;
    go2    = GO2 * current_ratio;
    itail1 = ITAIL1 * current_ratio;
    itail2 = ITAIL2 * current_ratio;

    // INPUT SELECT
    // V_LOW = VDDA (1/2 - 1/60) and V_HIGH = VDDA (1/2 + 1/60) while SEARCH is high, else VIN
    v_low     = VDDA * (1.0 / 2 - 1.0 / 60);
    v_high    = VDDA * (1.0 / 2 + 1.0 / 60);
    filter_in = SEARCH === 1'b1 ? (LEVEL_HIGH === 1'b1 ? v_high : v_low) : VIN;

    // OTAS
    // I1 = lag(clip(gm1 (FILT_IN - VOUT), itail1)) and I2 = lag(clip(gm2 (VX - VOUT), itail2))
    current1 += (clip(gm1 * (filter_in - VOUT), itail1) - current1) * lag_weight(LAG1);
    current2 += (clip(gm2 * (vx - VOUT), itail2) - current2) * lag_weight(LAG2);

    // INTEGRATORS
    // C1 dVX/dt   = I1 - go1 (VX - VCM)
    // C2 dVOUT/dt = I2 - go2 (VOUT - VCM) + CF dFILT_IN/dt
    if (RUN === 1'b1) begin
      vx   = vx + STEP / C1 * (current1 - go1 * (vx - VCM));
      VOUT = VOUT + STEP / C2 * (current2 - go2 * (VOUT - VCM)) + CF / C2 * (filter_in - filter_in_last);
    end else begin
      vx   = VCM;
      VOUT = VCM;
    end
    filter_in_last = filter_in;

    // COMPARATOR
    // The auto-zero tracks VOUT while AZ2 is high and holds it from its release.
    // CMP = (VOUT - held) > THRESHOLD_FRACTION (V_HIGH - V_LOW), and is low without SEARCH
    if (AZ2 === 1'b1) held = VOUT;
    if ((SEARCH === 1'b1 && VOUT - held > THRESHOLD_FRACTION * (v_high - v_low)) != decision) begin
      decision = !decision;
      CMP <= #(COMPARE_DELAY * 1e9) decision;
    end
  end

endmodule
