// Real-number model of the gurbq filter macro with its wake-up sequencer.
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
  // The sequencer maps pin code k to internal code 2k + 2 of the bias's 19, and each internal
  // code steps the bias current and gm by the factors below.
  parameter int  CODE_REFERENCE = 10,      // internal code at which GM1 to C2 hold
  parameter real CURRENT_STEP   = 1.075,
  parameter real GM_STEP        = 1.05,
  parameter real T_BIAS         = 0.14e-6, // s from EN to BIAS_OK
  parameter real BIAS_LEVEL     = 1.1,     // V of VDDA
  parameter real GOOD_RATIO     = 1.75,    // VDDA against VCM, the supply-good trip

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
  output logic       READY
);

  // SEQUENCER
  logic       RUN;
  logic       BIAS_OK = 1'b0;
  logic [4:0] CODE;

  gurbq_seq sequencer (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .BIAS_OK(BIAS_OK),
    .TRIM   (TRIM),
    .RUN    (RUN),
    .READY  (READY),
    .CODE   (CODE)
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
  real vx = 0.0, vin_last = 0.0;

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

    // OTAS
    // I1 = lag(clip(gm1 (VIN - VOUT), itail1)) and I2 = lag(clip(gm2 (VX - VOUT), itail2))
    current1 += (clip(gm1 * (VIN - VOUT), itail1) - current1) * lag_weight(LAG1);
    current2 += (clip(gm2 * (vx - VOUT), itail2) - current2) * lag_weight(LAG2);

    // INTEGRATORS
    // C1 dVX/dt   = I1 - go1 (VX - VCM)
    // C2 dVOUT/dt = I2 - go2 (VOUT - VCM) + CF dVIN/dt
    if (RUN === 1'b1) begin
      vx   = vx + STEP / C1 * (current1 - go1 * (vx - VCM));
      VOUT = VOUT + STEP / C2 * (current2 - go2 * (VOUT - VCM)) + CF / C2 * (VIN - vin_last);
    end else begin
      vx   = VCM;
      VOUT = VCM;
    end
    vin_last = VIN;
  end

endmodule
