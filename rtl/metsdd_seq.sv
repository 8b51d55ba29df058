// Wake-up sequencer of the metsdd channel.
// When pd falls, the sequencer enables the bias, holds the input reset for T_BIAS cycles while the bias
// settles, releases it, waits T_SETTLE cycles for the baseline and then raises ready. A rise of pd drops
// ready first, then closes the reset and removes the bias. Nothing is clocked in power-down: every
// flip-flop, the pd synchroniser's included, runs on a gated clock that stops while pd is high and the
// power-down sequence has finished.

module metsdd_seq #(
  parameter int T_BIAS   = 11,  // cycles from bias_en to the reset release (5.5 us at 2 MHz)
  parameter int T_SETTLE = 66   // cycles from the reset release to ready (33 us at 2 MHz)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic bias_en,
  output logic reset,
  output logic ready
);

  localparam int COUNT_MAX   = (T_BIAS > T_SETTLE) ? T_BIAS : T_SETTLE;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    BIAS   = 3'd1,
    SETTLE = 3'd2,
    READY  = 3'd3,
    CLOSE  = 3'd4,
    DRAIN  = 3'd5
  } state_t;

  // clock gate
  // The enable is the level !pd || !off, latched while clk is low so the gated clock has no glitch.
  // off is set only once the power-down sequence has finished, so a pd pulse at any point of the
  // sequence is seen through the synchroniser. pd is asynchronous here: the first gated pulse after
  // pd falls can be short, which only the synchroniser's first stage sees with a changing input.
  state_t state, state_next;
  logic   off;
  logic   clock_enable, enable_latched, gated_clk;

  assign clock_enable = !pd || !off;

  always_latch begin
    if (!clk) enable_latched = clock_enable;
  end

  assign gated_clk = clk & enable_latched;

  // pd synchroniser, reset into power-down
  logic pd_meta, pd_sync;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // state and counter
  logic [COUNT_WIDTH-1:0] count, count_next;

  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      OFF: begin
        if (!pd_sync) begin
          state_next = BIAS;
          count_next = COUNT_WIDTH'(T_BIAS - 1);
        end
      end
      BIAS: begin
        if (pd_sync) begin
          state_next = OFF;
        end else if (count == '0) begin
          state_next = SETTLE;
          count_next = COUNT_WIDTH'(T_SETTLE - 1);
        end else begin
          count_next = count - 1'b1;
        end
      end
      SETTLE: begin
        if (pd_sync) begin
          state_next = DRAIN;
        end else if (count == '0) begin
          state_next = READY;
        end else begin
          count_next = count - 1'b1;
        end
      end
      READY: begin
        if (pd_sync) state_next = CLOSE;
      end
      CLOSE: state_next = DRAIN;
      DRAIN: state_next = OFF;
      default: state_next = OFF;
    endcase
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      off   <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      off   <= (state_next == OFF);
    end
  end

  // registered outputs
  // Each output comes straight from a flip-flop so the level shifters never see a decode glitch.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      reset   <= 1'b1;
      ready   <= 1'b0;
    end else begin
      bias_en <= (state_next != OFF);
      reset   <= (state_next == OFF) || (state_next == BIAS) || (state_next == DRAIN);
      ready   <= (state_next == READY);
    end
  end

endmodule
