// Wake-up sequencer of the gurbq filter: releases the clamps after the bias is good, then flags the output valid.
module gurbq_seq #(
  parameter int T_BIAS   = 2,   // clocks of clamp hold after EN and BIAS_OK are both synchronized
  parameter int T_SETTLE = 24   // clocks from clamp release to READY
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       BIAS_OK,
  input  logic [2:0] TRIM,
  output logic       RUN,
  output logic       READY,
  output logic [4:0] CODE
);

  localparam int WIDTH = $clog2((T_BIAS > T_SETTLE ? T_BIAS : T_SETTLE) + 1);

  // CLOCK GATE
  // The latch is transparent while CLK is low, so an EN edge never cuts a clock pulse short.
  // Synthesis takes the kit's gate, whose drive holds the clock edge sharp at every register.
  logic clk_gated;

`ifdef GURBQ_KIT_CELLS
  sky130_fd_sc_hd__dlclkp_4 clock_gate (
    .CLK (CLK),
    .GATE(EN),
    .GCLK(clk_gated)
  );
`else
  logic gate_open;

  always_latch
    if (!CLK) gate_open = EN;

  assign clk_gated = CLK & gate_open;
`endif

  // RESET
  // EN low holds every register in reset, so the macro sleeps with its logic still.
  logic reset_n;
  assign reset_n = RST_N & EN;

  // SYNCHRONIZERS
  logic [1:0] en_sync;
  logic [1:0] ok_sync;

  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n) begin
      en_sync <= '0;
      ok_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      ok_sync <= {ok_sync[0], BIAS_OK};
    end

  logic awake;
  assign awake = en_sync[1] & ok_sync[1];

  // SEQUENCE
  typedef enum logic [1:0] {WAIT, HOLD, SETTLE, DONE} state_t;

  state_t           state;
  logic [WIDTH-1:0] count;
  logic             settled;

  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n) begin
      state   <= WAIT;
      count   <= '0;
      RUN     <= 1'b0;
      settled <= 1'b0;
    end else if (!awake) begin
      state   <= WAIT;
      count   <= '0;
      RUN     <= 1'b0;
      settled <= 1'b0;
    end else begin
      unique case (state)
        WAIT: begin
          state <= HOLD;
          count <= '0;
        end
        HOLD:
          if (count == WIDTH'(T_BIAS - 1)) begin
            state <= SETTLE;
            count <= '0;
            RUN   <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        SETTLE:
          if (count == WIDTH'(T_SETTLE - 1)) begin
            state   <= DONE;
            settled <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        DONE: ;
      endcase
    end

  // READY
  // BIAS_OK gates READY directly, ahead of its synchronizer, because the output can leave its
  // band within the two clocks that the synchronizer takes after a supply dip.
  assign READY = settled & BIAS_OK;

  // TRIM CODE
  // Pin code k selects internal code 2k + 2 of the bias's 19, so the pins step twice as far and
  // leave two codes beyond each end. CODE follows the static pins alone, without EN, the clock or
  // the reset, because the bias starts from EN while the synchronizers still run.
  assign CODE = {1'b0, TRIM, 1'b0} + 5'd2;

endmodule
