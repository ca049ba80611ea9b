// The sequencer behind one input and one output vector, as d_cosim and vlnggen want them.
// d_cosim gives the first listed XSPICE port the highest bit.
module seq_cosim (
  input  wire [9:0]  in,   // CLK, RST_N, EN, BIAS_OK, TRIM[2:0], CAL, AUTO, CMP from bit 9 down
  output wire [10:0] out   // RUN, READY, CODE[4:0], SEARCH, AZ1, AZ2, STEP from bit 10 down
);
  gurbq_seq seq (
    .CLK    (in[9]),
    .RST_N  (in[8]),
    .EN     (in[7]),
    .BIAS_OK(in[6]),
    .TRIM   (in[5:3]),
    .CAL    (in[2]),
    .AUTO   (in[1]),
    .CMP    (in[0]),
    .RUN    (out[10]),
    .READY  (out[9]),
    .CODE   (out[8:4]),
    .SEARCH (out[3]),
    .AZ1    (out[2]),
    .AZ2    (out[1]),
    .STEP   (out[0])
  );
endmodule
