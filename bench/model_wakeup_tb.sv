// Wake-up time of the real-number model at each trim pin code, 200 mV above VCM.
`timescale 1ns / 1ps

module model_wakeup_tb #(
  parameter real VDD       = 1.8,
  parameter int  TRIM_CODE = -1     // pin code to run alone, or -1 for all eight
);

  localparam real STEP   = 200e-3;  // V above VCM
  localparam real BAND   = 2e-3;
  localparam int  WINDOW = 12000;   // ns after EN, as the wakeup bench
  localparam int  FIRST  = TRIM_CODE < 0 ? 0 : TRIM_CODE;
  localparam int  LAST   = TRIM_CODE < 0 ? 7 : TRIM_CODE;

  real        vin = VDD / 2 + STEP;
  real        vcm = VDD / 2;
  real        vout;
  logic       en = 1'bx, rst_n = 1'bx, clk = 1'b0;
  logic       ready;
  logic [2:0] trim = '0;

  // The model bench and the record script set the parameters with defparams from transistor figures.
  gurbq_model model (
    .VDDA(VDD), .VIN(vin), .VCM(vcm), .VOUT(vout),
    .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .CAL(1'b0), .AUTO(1'b0), .READY(ready), .CODE()
  );

  always #50 clk = ~clk;

  real trace [WINDOW];
  real final_vout;
  int  settled, ready_at;

  initial begin
    #23 rst_n = 1'b0;
    en = 1'b0;
    #100 rst_n = 1'b1;

    if (LAST > 7) $fatal(1, "no trim pin code %0d", TRIM_CODE);
    for (int code = FIRST; code <= LAST; code++) begin
      trim = code;
      #2000 en = 1'b1;
      ready_at = -1;
      for (int i = 0; i < WINDOW; i++) begin
        #1 trace[i] = vout;
        if (ready === 1'b1 && ready_at < 0) ready_at = i + 1;
      end
      en = 1'b0;

      // SETTLING
      // As in the wakeup bench, the end of the window gives the final value, which must lie
      // within 20 mV of the input.
      final_vout = trace[WINDOW - 1];
      if ((final_vout - vcm - STEP) ** 2 > 0.02 ** 2 || ready_at < 0)
        $fatal(1, "trim code %0d did not wake", code);
      settled = 0;
      for (int i = 0; i < WINDOW; i++)
        if ((trace[i] - final_vout) ** 2 > BAND ** 2) settled = i + 1;
      $display("| %0d | %0d | %.2f | %.2f |", code, model.CODE, settled / 1e3, ready_at / 1e3);
      if (TRIM_CODE >= 0) $display("model_wakeup_us = %.3f", settled / 1e3);
    end
    $finish;
  end

endmodule
