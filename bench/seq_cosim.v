// The sequencer behind one input and one output vector, as d_cosim and vlnggen want them.
// d_cosim gives the first listed XSPICE port the highest bit.
module seq_cosim (
  input  wire [3:0] in,    // CLK, RST_N, EN, BIAS_OK from bit 3 down
  output wire [1:0] out    // RUN, READY from bit 1 down
);
  gurbq_seq seq (
    .CLK    (in[3]),
    .RST_N  (in[2]),
    .EN     (in[1]),
    .BIAS_OK(in[0]),
    .RUN    (out[1]),
    .READY  (out[0])
  );
endmodule
