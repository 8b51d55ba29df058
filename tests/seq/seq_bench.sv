// Self-checking testbench of metsdd_seq against a cycle model of the wake-up sequence
`timescale 1ns / 1ps

module seq_bench;

  localparam int T_BIAS        = 11;
  localparam int T_SETTLE      = 78;
  localparam real PERIOD       = 500.0;  // 2 MHz
  localparam int STABLE_CYCLES = 6;      // pd settled: the longest reaction is 2 + 3 cycles

  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic supply_ok = 1'b1;
  logic bias_en, reset, ready;

  int failures = 0;
  int checks   = 0;

  metsdd_seq #(.T_BIAS(T_BIAS), .T_SETTLE(T_SETTLE)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd       (pd),
    .supply_ok(supply_ok),
    .bias_en  (bias_en),
    .reset    (reset),
    .ready    (ready)
  );

  // A supply that is not yet up asks for power-down exactly as pd does.
  wire sleep = pd || !supply_ok;

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // The channel is asleep, awake (age counts cycles since the bias came on) or closing. Clock edges
  // reach the sequencer only while sleep is low or the power-down has not finished.
  typedef enum {ASLEEP, AWAKE, CLOSING} mode_t;

  mode_t       mode;
  int          age;
  int          close_step;
  logic        first_stage, second_stage;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= ASLEEP;
      age          <= 0;
      close_step   <= 0;
      first_stage  <= 1'b1;
      second_stage <= 1'b1;
    end else if (!sleep || mode != ASLEEP) begin
      first_stage  <= sleep;
      second_stage <= first_stage;
      case (mode)
        ASLEEP:
          if (!second_stage) begin
            mode <= AWAKE;
            age  <= 0;
          end
        AWAKE:
          if (second_stage) begin
            // while the reset is still held the bias goes at once, otherwise ready and the
            // reset go first, one cycle each
            if (age < T_BIAS) begin
              mode <= ASLEEP;
            end else if (age < T_BIAS + T_SETTLE) begin
              mode       <= CLOSING;
              close_step <= 2;
            end else begin
              mode       <= CLOSING;
              close_step <= 1;
            end
          end else if (age < T_BIAS + T_SETTLE) begin
            age <= age + 1;
          end
        CLOSING:
          if (close_step == 2) mode <= ASLEEP;
          else close_step <= 2;
      endcase
    end
  end

  wire expect_bias  = (mode != ASLEEP);
  wire expect_reset = (mode == ASLEEP) || (mode == AWAKE && age < T_BIAS)
                      || (mode == CLOSING && close_step == 2);
  wire expect_ready = (mode == AWAKE && age >= T_BIAS + T_SETTLE);

  // compare every cycle
  // Outputs are compared mid-cycle, on the falling clock edge, so that no stimulus edge is near.
  realtime last_change = 0.0;
  int      stable_cycles;
  int      gated_edges = 0;

  always @(pd or supply_ok or rst_n) last_change = $realtime;
  always @(posedge dut.gated_clk) gated_edges++;

  always @(negedge clk) begin
    if (rst_n === 1'b0 || rst_n === 1'b1) begin
      checks++;
      if ({bias_en, reset, ready} !== {expect_bias, expect_reset, expect_ready}) begin
        failures++;
        $display("FAIL at %0.3f us: bias_en reset ready = %b%b%b, model %b%b%b", $realtime / 1000.0,
                 bias_en, reset, ready, expect_bias, expect_reset, expect_ready);
      end

      stable_cycles = int'(($realtime - last_change) / PERIOD - 0.5);

      // no stranded channel once pd has settled
      if (stable_cycles >= STABLE_CYCLES && rst_n) begin
        checks++;
        if (bias_en !== !sleep) begin
          failures++;
          $display("FAIL at %0.3f us: stranded, pd = %b, supply_ok = %b and bias_en = %b for %0d cycles",
                   $realtime / 1000.0, pd, supply_ok, bias_en, stable_cycles);
        end
      end

      // no clock in power-down
      if (stable_cycles == STABLE_CYCLES && sleep) gated_edges = 0;
      if (stable_cycles == 4 * STABLE_CYCLES && sleep) begin
        checks++;
        if (gated_edges != 0) begin
          failures++;
          $display("FAIL at %0.3f us: %0d gated clock edges in power-down", $realtime / 1000.0, gated_edges);
        end
      end
    end
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // set pd at a given time after the next rising clock edge
  task automatic set_pd(input logic level, input real phase);
    @(posedge clk);
    #(phase) pd = level;
  endtask

  task automatic pulse_pd(input real width, input real phase);
    @(posedge clk);
    #(phase) pd = !pd;
    #(width) pd = !pd;
  endtask

  task automatic set_supply(input logic level, input real phase);
    @(posedge clk);
    #(phase) supply_ok = level;
  endtask

  task automatic pulse_supply(input real width, input real phase);
    @(posedge clk);
    #(phase) supply_ok = !supply_ok;
    #(width) supply_ok = !supply_ok;
  endtask

  task automatic wait_ready;
    int count = 0;
    cycles(STABLE_CYCLES);
    while (ready !== 1'b1) begin
      @(posedge clk);
      count++;
      if (count > 2 * (T_BIAS + T_SETTLE)) begin
        failures++;
        $display("FAIL at %0.3f us: no ready %0d cycles after the wake-up", $realtime / 1000.0, count);
        break;
      end
    end
    cycles(3);
  endtask

  task automatic wait_asleep;
    cycles(4 * STABLE_CYCLES + 2);
  endtask

  task automatic wake_up(input real phase);
    set_pd(1'b0, phase);
    wait_ready();
  endtask

  task automatic power_down(input real phase);
    set_pd(1'b1, phase);
    wait_asleep();
  endtask

  // sequences
  real phases[6] = '{20.0, 130.0, 240.0, 260.0, 370.0, 480.0};
  real widths[3] = '{200.0, 1200.0, 3000.0};

  initial begin
    pd = 1'b1;
    #1 rst_n = 1'b0;
    cycles(3);
    #(PERIOD / 5) rst_n = 1'b1;
    wait_asleep();

    // clean wake-up and power-down at every phase
    foreach (phases[i]) begin
      wake_up(phases[i]);
      power_down(phases[i]);
    end

    // pd raised again in the bias phase and in the settle phase
    foreach (phases[i]) begin
      set_pd(1'b0, phases[i]);
      cycles(3 + 1 + i);
      set_pd(1'b1, phases[i]);
      wait_asleep();
      set_pd(1'b0, phases[i]);
      cycles(3 + T_BIAS + 10 * (i + 1));
      set_pd(1'b1, phases[i]);
      wait_asleep();
    end

    // short power-down while ready
    wake_up(130.0);
    set_pd(1'b1, 130.0);
    cycles(4);
    set_pd(1'b0, 370.0);
    wait_ready();

    // pd pulses while ready, asleep, and in the bias and settle phases
    foreach (widths[w]) begin
      foreach (phases[i]) begin
        pulse_pd(widths[w], phases[i]);
        wait_ready();
      end
      power_down(260.0);
      foreach (phases[i]) begin
        pulse_pd(widths[w], phases[i]);
        wait_asleep();
      end
      wake_up(20.0);
      foreach (phases[i]) begin
        power_down(480.0);
        set_pd(1'b0, 130.0);
        cycles(3 + 2 + i);
        pulse_pd(widths[w], phases[i]);
        wait_ready();
        power_down(240.0);
        set_pd(1'b0, 370.0);
        cycles(3 + T_BIAS + 5 + 9 * i);
        pulse_pd(widths[w], phases[i]);
        wait_ready();
      end
    end

    // rst_n asserted while awake, in the settle phase and while ready
    foreach (phases[i]) begin
      set_pd(1'b1, 20.0);
      wait_asleep();
      set_pd(1'b0, 20.0);
      cycles(3 + T_BIAS + 20);
      @(posedge clk);
      #(phases[i]) rst_n = 1'b0;
      cycles(2);
      #(phases[i]) rst_n = 1'b1;
      wait_ready();
      @(posedge clk);
      #(phases[i]) rst_n = 1'b0;
      cycles(1);
      #(phases[i]) rst_n = 1'b1;
      wait_ready();
    end

    // a supply late at power-up: pd low throughout, supply_ok rising at every phase
    power_down(130.0);
    foreach (phases[i]) begin
      set_supply(1'b0, phases[i]);
      wait_asleep();
      set_pd(1'b0, phases[(i + 3) % 6]);
      wait_asleep();
      set_supply(1'b1, phases[i]);
      wait_ready();
      power_down(phases[(i + 1) % 6]);
    end

    // a supply lost while ready, in the bias phase and in the settle phase, and brief drops
    foreach (phases[i]) begin
      wake_up(phases[i]);
      set_supply(1'b0, phases[i]);
      wait_asleep();
      set_supply(1'b1, phases[(i + 2) % 6]);
      wait_ready();
      set_supply(1'b0, phases[i]);
      wait_asleep();
      set_supply(1'b1, phases[i]);
      cycles(3 + 1 + i);
      set_supply(1'b0, phases[i]);
      wait_asleep();
      set_supply(1'b1, phases[i]);
      cycles(3 + T_BIAS + 10 * (i + 1));
      set_supply(1'b0, phases[i]);
      wait_asleep();
      set_supply(1'b1, phases[i]);
      wait_ready();
      foreach (widths[w]) begin
        pulse_supply(widths[w], phases[i]);
        wait_ready();
      end
    end

    // supply_ok and pd both low, then pd raised while the supply is still down
    set_supply(1'b0, 20.0);
    wait_asleep();
    set_pd(1'b1, 240.0);
    wait_asleep();
    set_supply(1'b1, 370.0);
    wait_asleep();
    set_pd(1'b0, 480.0);
    wait_ready();

    power_down(130.0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // Watchdog: a hung sequence must end the run with a non-zero exit, not a quiet timeout.
  initial begin
    #(PERIOD * 200000);
    $fatal(1, "seq_bench did not finish");
  end

endmodule
