// Wake-up sequencer of the metsdd channel.
// When pd falls with supply_ok high, the sequencer enables the bias, holds the input reset for T_BIAS
// cycles while the bias settles, releases it, waits T_SETTLE cycles for the baseline and then raises
// ready. A rise of pd, or a fall of supply_ok, drops ready first, then closes the reset and removes the
// bias. Nothing is clocked in power-down: every flip-flop, the synchroniser's included, runs on a gated
// clock that stops while the channel is asked to sleep and the power-down sequence has finished.

module metsdd_seq #(
  parameter int T_BIAS   = 11,  // cycles from bias_en to the reset release (5.5 us at 2 MHz)
  parameter int T_SETTLE = 78   // cycles from the reset release to ready (39 us at 2 MHz)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic supply_ok,
  output logic bias_en,
  output logic reset,
  output logic ready
);

  localparam int COUNT_WIDTH = $clog2(T_BIAS + T_SETTLE);

  // state codes
  // The state register holds the outputs (reset inverted) and one bit for the closing steps, so the
  // level shifters see flip-flops and never a decode glitch. bias_en is low only once the power-down
  // sequence has finished, so it also serves as the clock gate's "not off". Every flip-flop resets
  // to 0, which is where Verilator starts them too, because d_cosim sees no negedge on a reset that
  // is low from time 0.
  typedef enum logic [3:0] {
    OFF    = 4'b0000,
    BIAS   = 4'b1000,
    SETTLE = 4'b1100,
    READY  = 4'b1110,
    CLOSE  = 4'b1101,
    DRAIN  = 4'b1001
  } state_t;

  state_t state, state_next;
  logic   released, closing;

  assign {bias_en, released, ready, closing} = state;
  assign reset = !released;

  // sleep request
  // supply_ok comes from the channel's supply monitor, so a channel whose vdda or vddi is not yet up
  // stays in power-down, and one that loses either supply goes back to it.
  logic sleep;

  assign sleep = pd || !supply_ok;

  // clock gate
  // The enable is the level !sleep || bias_en, latched while clk is low so the gated clock has no
  // glitch. A sleep pulse at any point of the sequence is therefore seen through the synchroniser.
  // sleep is asynchronous here: the first gated pulse after it falls can be short, which only the
  // synchroniser's first stage sees with a changing input.
  logic clock_enable, enable_latched, gated_clk;

  assign clock_enable = !sleep || bias_en;

  always_latch begin
    if (!clk) enable_latched = clock_enable;
  end

  assign gated_clk = clk & enable_latched;

  // sleep synchroniser, carrying !sleep so that it resets into power-down at 0
  logic wake_meta, wake_sync;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= !sleep;
      wake_sync <= wake_meta;
    end
  end

  // cycles since bias_en rose, up to ready
  logic [COUNT_WIDTH-1:0] count;
  logic                   counting;

  assign counting = bias_en && !ready && !closing;

  always_comb begin
    state_next = state;
    case (state)
      OFF:    if (wake_sync) state_next = BIAS;
      BIAS:   if (!wake_sync) state_next = OFF;
              else if (count == COUNT_WIDTH'(T_BIAS - 1)) state_next = SETTLE;
      SETTLE: if (!wake_sync) state_next = DRAIN;
              else if (count == COUNT_WIDTH'(T_BIAS + T_SETTLE - 1)) state_next = READY;
      READY:  if (!wake_sync) state_next = CLOSE;
      CLOSE:  state_next = DRAIN;
      DRAIN:  state_next = OFF;
      default: state_next = OFF;
    endcase
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= counting ? count + 1'b1 : '0;
    end
  end

endmodule
