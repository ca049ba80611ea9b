// Wake-up sequencer and trim search of the gurbq filter.
module gurbq_seq #(
  parameter int T_BIAS    = 2,   // clocks of clamp hold after EN and BIAS_OK are both synchronized
  parameter int T_SETTLE  = 24,  // clocks from clamp release to READY
  parameter int T_FIRST   = 30,  // clocks at the low test level before the first trial
  parameter int T_LEVEL   = 20,  // clocks at the low test level before every later trial
  parameter int N_STEP    = 3,   // clocks from the step to the comparator sample
  parameter int CODE_LAST = 18   // highest internal code of the bias
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       BIAS_OK,
  input  logic [2:0] TRIM,
  input  logic       CAL,
  input  logic       AUTO,
  input  logic       CMP,
  output logic       RUN,
  output logic       READY,
  output logic [4:0] CODE,
  output logic       SEARCH,
  output logic       AZ1,
  output logic       AZ2,
  output logic       STEP
);

  function automatic int larger(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int LONGEST = larger(larger(T_BIAS + T_SETTLE, T_FIRST), larger(T_LEVEL, N_STEP + 1));
  localparam int WIDTH = $clog2(LONGEST + 1);

  localparam logic [4:0] FIRST_BIT = 5'd1 << ($clog2(CODE_LAST + 1) - 1);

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
  // EN low holds every register but the searched code in reset, so the macro sleeps with its
  // logic still.
  logic reset_n;
  assign reset_n = RST_N & EN;

  // SYNCHRONIZER
  // EN has no chain of its own. The reset holds this one clear while EN is low, so its output
  // rises two clocks after EN and BIAS_OK are both high, as a separate EN chain would give.
  logic [1:0] ok_sync;

  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n) ok_sync <= '0;
    else          ok_sync <= {ok_sync[0], BIAS_OK};

  logic awake;
  assign awake = ok_sync[1];

  // CAL EDGE
  // The chain resets to ones, as if CAL were high, so that a CAL held high through a wake is
  // never taken for a rising edge. CAL must be seen low after EN rises before it counts.
  logic [2:0] cal_sync;
  logic       cal_rise;

  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n) cal_sync <= '1;
    else          cal_sync <= {cal_sync[1:0], CAL};

  assign cal_rise = cal_sync[1] & ~cal_sync[2];

  // STATE CODES
  // The upper five bits of a code are the outputs {STEP, AZ2, AZ1, SEARCH, RUN}, so every
  // output comes straight from a flop. The lowest bit separates states whose outputs match.
  typedef enum logic [5:0] {
    WAIT           = 6'b000000,
    HOLD           = 6'b000001,
    SETTLE         = 6'b000010,
    DONE           = 6'b000011,
    LEVEL          = 6'b011110,
    RELEASE_FIRST  = 6'b010110,
    RELEASE_SECOND = 6'b000110,
    MEASURE        = 6'b100110,
    DECIDE         = 6'b000111
  } state_t;

  (* fsm_encoding = "none" *) state_t state;

  logic phase;
  assign {STEP, AZ2, AZ1, SEARCH, RUN, phase} = state;

  // STATE DECODES
  // Each decode reads only the bits that single out its states among the codes above, so a new
  // code must be checked against all of them.
  logic holding, running, leveling, releasing, measuring, deciding;
  assign holding   = !RUN;                                  // WAIT or HOLD
  assign running   = RUN && !SEARCH;                        // SETTLE or DONE
  assign leveling  = AZ1;                                   // LEVEL
  assign releasing = SEARCH && !AZ2 && !STEP && !phase;     // RELEASE_SECOND
  assign measuring = STEP;                                  // MEASURE
  assign deciding  = SEARCH && phase;                       // DECIDE

  // TRIAL ORDER
  // A trial above CODE_LAST would select a bias code that does not exist. It is decided as too
  // fast without being applied, so the search spends no time on it.
  function automatic logic [4:0] next_bit(input logic [4:0] result, input logic [4:0] candidates);
    next_bit = '0;
    for (int i = 0; i < 5; i++)
      if (candidates[i] && (result | (5'd1 << i)) <= 5'(CODE_LAST)) next_bit = 5'd1 << i;
  endfunction

  // COUNT
  // The count runs on every clock but in DONE and is cleared only by a search start and at the end
  // of each level and each measurement. A phase ends at a fixed value of the run, and the first value
  // that has all the set bits of the end value is the end value itself, so only those bits are
  // compared.
  function automatic logic reached(input logic [WIDTH-1:0] count, input int value);
    return (count & WIDTH'(value)) == WIDTH'(value);
  endfunction

  logic [WIDTH-1:0] count;
  logic             settled;
  logic             pending;   // CAL edge waiting for the clamps to open
  logic [4:0]       trial;     // code under test, result so far with the trial bit set
  logic             faster;    // CMP at the sampling edge, the filter ahead of the threshold

  logic       start;
  logic       first;
  logic       hold_end, settle_end, level_end, measure_end;
  logic [4:0] trial_bit;
  logic [4:0] kept;
  logic [4:0] following;
  logic       last;
  logic       finished;

  assign start = running && (cal_rise || pending);

  // The bits of the result lie above the trial bit, so the trial bit is the lowest one set.
  assign trial_bit = trial & -trial;
  assign first     = (trial & (FIRST_BIT - 1'b1)) == '0;

  // HOLD and a later LEVEL start at 1, one clock after the clear in WAIT or DECIDE. SETTLE goes
  // on from HOLD, and MEASURE starts at 2 after the two releases.
  assign hold_end    = reached(count, T_BIAS);
  assign settle_end  = reached(count, T_BIAS + T_SETTLE);
  assign level_end   = first ? reached(count, T_FIRST - 1) : reached(count, T_LEVEL);
  assign measure_end = reached(count, N_STEP + 1);

  // CMP is sampled by the one flop faster at the sampling edge, and the trial registers follow a
  // clock later, so a comparator that is still moving at that edge can't split the decision.
  assign kept      = faster ? trial & ~trial_bit : trial;
  assign following = next_bit(kept, trial_bit - 1'b1);
  assign last      = following == '0;
  assign finished  = awake && deciding && last;

  // SEARCH CLOCK
  // The trial, decision and searched-code registers are clocked only while a search starts or
  // runs, so that their clock pins draw no VCCD current while the macro is awake and idle.
  logic search_clock_on, clk_search;
  assign search_clock_on = SEARCH || start;

`ifdef GURBQ_KIT_CELLS
  sky130_fd_sc_hd__dlclkp_1 search_clock_gate (
    .CLK (clk_gated),
    .GATE(search_clock_on),
    .GCLK(clk_search)
  );
`else
  logic search_open;

  always_latch
    if (!clk_gated) search_open = search_clock_on;

  assign clk_search = clk_gated & search_open;
`endif

  // SEQUENCE
  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n) begin
      state   <= WAIT;
      count   <= '0;
      settled <= 1'b0;
    end else if (!awake) begin
      state   <= WAIT;
      count   <= '0;
      settled <= 1'b0;
    end else begin
      // DONE holds the count, so the counter does not toggle while the macro waits for CAL.
      if (start || leveling && level_end || measuring && measure_end) count <= '0;
      else if (!(running && phase))                                    count <= count + 1'b1;

      state[1] <= holding ? hold_end : !(deciding && last);                // RUN
      state[2] <= start || SEARCH && !(deciding && last);                  // SEARCH
      state[3] <= start || deciding && !last || AZ1 && !level_end;         // AZ1
      state[4] <= start || deciding && !last || AZ1;                       // AZ2
      state[5] <= releasing || STEP && !measure_end;                       // STEP
      state[0] <= holding && !hold_end || running && !start && (phase || settle_end)
                  || measuring && measure_end || deciding && last;

      settled <= running && !start && (phase || settle_end);
    end

  // TRIAL
  // The trial is cleared outside a search, because CODE merges it by an OR. A search that stops
  // for a lost BIAS_OK clears it at the same edge as the state, while SEARCH still opens the gate.
  always_ff @(posedge clk_search or negedge reset_n)
    if (!reset_n)                      trial <= '0;
    else if (!awake)                   trial <= '0;
    else if (start)                    trial <= FIRST_BIT;
    else if (deciding && last)         trial <= '0;
    else if (deciding)                 trial <= kept | following;

  // DECISION
  always_ff @(posedge clk_search or negedge reset_n)
    if (!reset_n)                      faster <= 1'b0;
    else if (measuring && measure_end) faster <= CMP;

  // SEARCH REQUEST
  // An edge seen before the clamps open waits for them. One seen during a search is dropped.
  always_ff @(posedge clk_gated or negedge reset_n)
    if (!reset_n)                 pending <= 1'b0;
    else if (awake && start)      pending <= 1'b0;
    else if (cal_rise && !SEARCH) pending <= 1'b1;

  // SEARCHED CODE
  // RST_N alone clears these, so the code survives sleep while VCCD is up. They change only at
  // the end of a search, while the gated clock runs.
  logic [4:0] searched_code;
  logic       searched_valid;

  always_ff @(posedge clk_search or negedge RST_N)
    if (!RST_N) begin
      searched_code  <= '0;
      searched_valid <= 1'b0;
    end else if (finished) begin
      searched_code  <= kept;
      searched_valid <= 1'b1;
    end

  // READY
  // BIAS_OK gates READY directly, ahead of its synchronizer, because the output can leave its
  // band within the two clocks that the synchronizer takes after a supply dip.
  assign READY = settled & BIAS_OK;

  // TRIM CODE
  // Pin code k selects internal code 2k + 2 of the bias's 19, so the pins step twice as far and
  // leave two codes beyond each end. Outside a search CODE follows the static pins and the searched
  // code, without EN or the clock, because the bias starts from EN while the synchronizers still run.
  logic [4:1] pin_code;
  assign pin_code = TRIM + 4'd1;

  assign CODE = trial | (SEARCH ? '0 : AUTO && searched_valid ? searched_code : {pin_code, 1'b0});

endmodule
