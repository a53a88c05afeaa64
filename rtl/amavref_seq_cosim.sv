// Sequencer packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module amavref_seq_cosim (
  input  logic [2:0] in,   // clk, rst_n, cmp
  output logic [8:0] out   // cal, strobe, sign, mag[4:0], done
);

  amavref_seq sequencer (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .cmp    (in[0]),
    .cal    (out[8]),
    .strobe (out[7]),
    .sign   (out[6]),
    .mag    (out[5:1]),
    .done   (out[0])
  );

endmodule
