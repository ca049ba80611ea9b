// The sequencer behind one input and one output vector, as d_cosim and vlnggen want them.
// d_cosim gives the first listed XSPICE port the highest bit.
module seq_cosim (
  input  wire [6:0] in,    // CLK, RST_N, EN, BIAS_OK, TRIM[2:0] from bit 6 down
  output wire [6:0] out    // RUN, READY, CODE[4:0] from bit 6 down
);
  gurbq_seq seq (
    .CLK    (in[6]),
    .RST_N  (in[5]),
    .EN     (in[4]),
    .BIAS_OK(in[3]),
    .TRIM   (in[2:0]),
    .RUN    (out[6]),
    .READY  (out[5]),
    .CODE   (out[4:0])
  );
endmodule
