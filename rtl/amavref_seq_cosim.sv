// Sequencer packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module amavref_seq_cosim (
  input  logic [2:0] in,   // clk, rst_n, cmp
  output logic [9:0] out   // cal, strobe, sign, mag[4:0], done, filter
);

  amavref_seq sequencer (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .cmp    (in[0]),
    .cal    (out[9]),
    .strobe (out[8]),
    .sign   (out[7]),
    .mag    (out[6:2]),
    .done   (out[1]),
    .filter (out[0])
  );

endmodule
