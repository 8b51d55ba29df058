// Reset test of metsdd_seq: every flip-flop starts unknown, and no output may stay unknown
`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic supply_ok;
  logic bias_en, reset, ready;

  int unknown_outputs = 0;
  int samples         = 0;

  metsdd_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd       (pd),
    .supply_ok(supply_ok),
    .bias_en  (bias_en),
    .reset    (reset),
    .ready    (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // The reduction XOR is X when any bit is X or Z. $isunknown on a concatenation misreads in this
  // Icarus, so it is not used.
  task automatic sample(input string phase);
    samples++;
    if ((^{bias_en, reset, ready}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s at %0.3f us: bias_en reset ready = %b%b%b", phase,
               $realtime / 1000.0, bias_en, reset, ready);
    end
  endtask

  initial begin
    // Nothing is driven before 1 ns, so the flip-flops and the clock-gate latch hold X. A reset
    // given in the declaration makes no negedge in Icarus, so it is driven here.
    pd = 1'bx;
    supply_ok = 1'bx;
    #1 rst_n = 1'b0;
    #1 sample("in reset");

    // reset with pd unknown, then with each level, sampled at both clock edges
    repeat (2) begin
      @(negedge clk) sample("in reset");
      @(posedge clk) #1 sample("in reset");
    end
    pd = 1'b1;
    repeat (2) @(negedge clk) sample("in reset");
    pd = 1'b0;
    repeat (2) @(negedge clk) sample("in reset");
    supply_ok = 1'b0;
    repeat (2) @(negedge clk) sample("in reset");
    supply_ok = 1'b1;
    repeat (2) @(negedge clk) sample("in reset");

    // release into power-down, then wake up to ready
    pd = 1'b1;
    @(posedge clk) #100 rst_n = 1'b1;
    repeat (8) @(negedge clk) sample("after release, pd high");
    pd = 1'b0;
    repeat (100) @(negedge clk) sample("after release, waking");

    // release straight into a wake-up
    @(posedge clk) #100 rst_n = 1'b0;
    @(negedge clk) sample("in reset");
    @(posedge clk) #100 rst_n = 1'b1;
    repeat (100) @(negedge clk) sample("after release, pd low");

    if (ready !== 1'b1) $fatal(1, "ready did not rise after the release, so the test did not run");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
