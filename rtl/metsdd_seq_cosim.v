// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports.
`timescale 1ns / 1ps

module metsdd_seq_cosim (
  input  wire [3:0] din,   // {clk, rst_n, pd, supply_ok}
  output wire [2:0] dout   // {bias_en, reset, ready}
);

  wire bias_en, reset, ready;

  metsdd_seq sequencer (
    .clk      (din[3]),
    .rst_n    (din[2]),
    .pd       (din[1]),
    .supply_ok(din[0]),
    .bias_en  (bias_en),
    .reset    (reset),
    .ready    (ready)
  );

  // An event simulator sees no negedge on a reset that is low from time 0, so the flip-flops would
  // wait for the first clock. The silicon's asynchronous reset acts on the level: show that level here,
  // so the DC operating point starts in power-down.
  assign dout = din[2] ? {bias_en, reset, ready} : 3'b010;

endmodule
