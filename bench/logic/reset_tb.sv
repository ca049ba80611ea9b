// Reset test of the wake-up sequencer: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

  // Every case starts from power-up with all inputs unknown, then drives EN and BIAS_OK to
  // 0, 1 or X before reset, to 0 or 1 in reset, and runs or stops the clock in reset. The static
  // TRIM pins take one of their eight codes before reset, each in turn over the cases. CAL, AUTO
  // and CMP take each of their eight combinations of levels before reset and keep them.
  localparam int CASES = 3 * 3 * 2 * 2 * 3 * 8;

  logic [CASES-1:0] en, bias_ok, rst_n, clk, cal, auto, cmp;
  logic [CASES-1:0] run, ready, search, az1, az2, step;
  logic [2:0]       trim [CASES];
  wire  [4:0]       code [CASES];
  int unknown = 0;

  for (genvar i = 0; i < CASES; i++) begin : cases
    gurbq_seq sequencer (
      .CLK    (clk[i]),
      .RST_N  (rst_n[i]),
      .EN     (en[i]),
      .BIAS_OK(bias_ok[i]),
      .TRIM   (trim[i]),
      .CAL    (cal[i]),
      .AUTO   (auto[i]),
      .CMP    (cmp[i]),
      .RUN    (run[i]),
      .READY  (ready[i]),
      .CODE   (code[i]),
      .SEARCH (search[i]),
      .AZ1    (az1[i]),
      .AZ2    (az2[i]),
      .STEP   (step[i])
    );
  end

  function automatic logic level(int index);
    return index == 0 ? 1'b0 : index == 1 ? 1'b1 : 1'bx;
  endfunction

  // CLOCKS
  // Mode 0 runs through reset, mode 1 stops low and mode 2 stops high.
  bit in_reset = 0;

  initial begin
    clk = 'x;
    #10 clk = '0;
    forever begin
      #50;
      for (int i = 0; i < CASES; i++)
        if (!in_reset || i % 3 == 0) clk[i] = ~clk[i];
        else clk[i] = i % 3 == 2;
    end
  end

  task automatic report(input logic value, input string name, input string when, input int i);
    if ($isunknown(value)) begin
      unknown++;
      $display("%s unknown %s in case %0d", name, when, i);
    end
  endtask

  task automatic count_unknown(input string when);
    for (int i = 0; i < CASES; i++) begin
      report(run[i], "RUN", when, i);
      report(ready[i], "READY", when, i);
      report(^code[i], "CODE", when, i);
      report(search[i], "SEARCH", when, i);
      report(az1[i], "AZ1", when, i);
      report(az2[i], "AZ2", when, i);
      report(step[i], "STEP", when, i);
    end
  endtask

  initial begin
    en      = 'x;
    bias_ok = 'x;
    rst_n   = 'x;
    cal     = 'x;
    auto    = 'x;
    cmp     = 'x;
    for (int i = 0; i < CASES; i++) trim[i] = 'x;

    // BEFORE RESET
    #23;
    for (int i = 0; i < CASES; i++) begin
      en[i]      = level(i / 36 % 3);
      bias_ok[i] = level(i / 12 % 3);
      trim[i]    = 3'(i % 8);
      cal[i]     = i / 108 % 2;
      auto[i]    = i / 216 % 2;
      cmp[i]     = i / 432 % 2;
    end
    #400;

    // IN RESET
    in_reset = 1;
    rst_n    = '0;
    for (int i = 0; i < CASES; i++) begin
      en[i]      = i / 6 % 2;
      bias_ok[i] = i / 3 % 2;
    end
    #400 count_unknown("in reset");

    // AFTER RESET
    rst_n = '1;
    #400 count_unknown("after reset");
    in_reset = 0;
    #1000 count_unknown("with the clock running");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
