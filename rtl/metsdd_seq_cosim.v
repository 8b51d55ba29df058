// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports.
`timescale 1ns / 1ps

module metsdd_seq_cosim (
  input  wire [2:0] din,   // {clk, rst_n, pd}
  output wire [2:0] dout   // {bias_en, reset, ready}
);

  wire bias_en, reset, ready;

  metsdd_seq sequencer (
    .clk    (din[2]),
    .rst_n  (din[1]),
    .pd     (din[0]),
    .bias_en(bias_en),
    .reset  (reset),
    .ready  (ready)
  );

  // An event simulator sees no negedge on a reset that is low from time 0, so the flip-flops would
  // wait for the first clock. The silicon's asynchronous reset acts on the level: show that level here,
  // so the DC operating point starts in power-down.
  assign dout = din[1] ? {bias_en, reset, ready} : 3'b010;

endmodule
