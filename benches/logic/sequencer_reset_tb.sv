// Reset test of the wake-up sequencer from unknown flops

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int HOLD = 20;
  localparam int MINIMUM_CHECKS = 69;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] hold = HOLD;
  logic       rst;
  logic       ready;
  bit         running = 1'b1;

  sequencer dut (
      .clk  (clk),
      .pd   (pd),
      .hold (hold),
      .rst  (rst),
      .ready(ready)
  );

  // clock, holding its level while running is low
  always #(PERIOD / 2) if (running) clk = ~clk;

  // checker
  string label = "start";
  int checks = 0;
  int unknowns = 0;

  task automatic check(input string where);
    checks++;
    if ($isunknown(rst) || $isunknown(ready)) begin
      unknowns++;
      $display("unknown output at %0.1f ns, %s, %s: rst %b ready %b", $realtime, label, where, rst, ready);
    end
  endtask

  task automatic around_edges(input int count);
    repeat (count) begin
      @(posedge clk);
      #1 check("1 ns after an edge");
      #(PERIOD - 2.0) check("1 ns before an edge");
    end
  endtask

  // The test takes about 40 clock periods.
  initial begin
    #(1000 * PERIOD);
    $display("the test did not end within 1000 clock periods");
    $fatal(1);
  end

  int failures = 0;

  initial begin
    // flops unknown, clock running, pd low
    #(3 * PERIOD + 10.0);
    if (!$isunknown(ready) || !$isunknown(rst)) begin
      $display("rst %b ready %b before pd is asserted, so the flops did not start unknown", rst, ready);
      failures++;
    end

    // A synchronous clear would leave the outputs unknown here, with no edge to load it.
    label = "pd asserted, clock stopped low";
    running = 1'b0;
    #20 pd = 1'b1;
    #1 check("1 ns after pd");
    #100 check("101 ns after pd");
    #1000 check("1101 ns after pd");

    label = "pd high, clock running";
    running = 1'b1;
    around_edges(5);

    label = "pd high, clock stopped high";
    @(posedge clk);
    #10 running = 1'b0;
    #1 check("1 ns after the stop");
    #200 check("201 ns after the stop");
    #1000 check("1201 ns after the stop");

    label = "after the release";
    running = 1'b1;
    @(posedge clk);
    #30 pd = 1'b0;
    #1 check("1 ns after the release");
    around_edges(HOLD + 6);

    $display("%0d checks made", checks);
    if (ready !== 1'b1) begin
      $display("ready is %b %0d edges after the release, so the test did not run through ready", ready, HOLD + 6);
      failures++;
    end
    if (checks < MINIMUM_CHECKS) begin
      $display("too few checks, at least %0d needed", MINIMUM_CHECKS);
      failures++;
    end

    // A test that could not show its start or its end has shown nothing, so it counts as unknown.
    $display("unknowns = %0d", unknowns + failures);
    $finish(0);
  end

endmodule
