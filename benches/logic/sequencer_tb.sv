// Self-checking testbench of the wake-up sequencer against an edge-count model

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam int MINIMUM_CHECKS = 1700;
  localparam int MINIMUM_READY_CHECKS = 117;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] hold = 5'd20;
  logic       rst;
  logic       ready;

  sequencer dut (
      .clk  (clk),
      .pd   (pd),
      .hold (hold),
      .rst  (rst),
      .ready(ready)
  );

  // clock, rising edges at 50 ns + k * 100 ns
  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // Rising edges of clk since pd last fell, none counted while pd is high. ready is
  // expected from the (hold + 2)-th edge on, and rst is its complement.
  int edges = 0;

  always @(posedge pd) edges = 0;
  always @(posedge clk) if (!pd) edges++;

  function automatic logic expected_ready();
    return !pd && edges >= hold + 2;
  endfunction

  // checker
  string label = "start";
  int checks = 0;
  int ready_checks = 0;
  int edge_checks = 0;
  int pd_checks = 0;
  int mismatches = 0;

  task automatic check(input string where);
    logic want;
    string state;
    want = expected_ready();
    if (pd) state = "pd high";
    else state = $sformatf("%0d edges after the release", edges);
    checks++;
    if (want) ready_checks++;
    if (ready !== want || rst !== ~want) begin
      mismatches++;
      $display("mismatch at %0.1f ns, %s, %s, %s: expected ready %b rst %b, got ready %b rst %b",
               $realtime, label, where, state, want, ~want, ready, rst);
    end
  endtask

  // one check 1 ns before every rising edge
  initial begin
    #(PERIOD / 2 - 1.0);
    forever begin
      check("before an edge");
      edge_checks++;
      #PERIOD;
    end
  end

  // independent counts of what the checks must cover
  int rises = 0;
  int pd_changes = 0;

  always @(posedge clk) rises++;
  always @(pd) pd_changes++;

  // stimulus
  task automatic set_pd(input logic level);
    pd = level;
    #1 check(level ? "pd asserted" : "pd released");
    pd_checks++;
  endtask

  // pd changes at a percentage of the period after a rising edge, never on an edge
  task automatic pd_at(input logic level, input int percent);
    @(posedge clk);
    #(percent * PERIOD / 100.0);
    set_pd(level);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // release, a full count and a few edges more, then pd asserted while ready is high
  task automatic full_count(input int release_percent, input int assert_percent);
    pd_at(1'b0, release_percent);
    cycles(hold + 4);
    pd_at(1'b1, assert_percent);
    cycles(2);
  endtask

  // The stimulus takes about 1600 clock periods.
  initial begin
    #(4000 * PERIOD);
    $display("the stimulus did not end within 4000 clock periods");
    $fatal(1);
  end

  int holds[3] = '{20, 25, 31};
  int phases[5] = '{10, 30, 50, 70, 90};
  int stop_edges[5];

  initial begin
    #5 set_pd(1'b1);
    cycles(2);

    foreach (holds[h]) begin
      hold = holds[h];

      // every release phase
      foreach (phases[p]) begin
        label = $sformatf("hold %0d, release at %0d%%", hold, phases[p]);
        full_count(phases[p], phases[(p + 2) % 5]);
      end

      // pd asserted again during the count, then a new release and a full count
      stop_edges = '{1, 2, 10, hold, hold + 1};
      foreach (phases[p]) begin
        label = $sformatf("hold %0d, pd asserted after edge %0d", hold, stop_edges[p]);
        pd_at(1'b0, phases[p]);
        cycles(stop_edges[p] - 1);
        pd_at(1'b1, 50);
        cycles(3);
        full_count(phases[(p + 1) % 5], 40);
      end

      // pd pulse of about 20 ns between two edges
      label = $sformatf("hold %0d, short pd pulse", hold);
      pd_at(1'b0, 30);
      cycles(5);
      pd_at(1'b1, 40);
      #20 set_pd(1'b0);
      cycles(hold + 4);
      pd_at(1'b1, 60);
      cycles(2);

      // pd held for several cycles between two full counts
      label = $sformatf("hold %0d, second release", hold);
      full_count(70, 20);
      cycles(6);
      full_count(10, 80);
    end

    cycles(1);
    #(PERIOD / 2);
    report();
  end

  task automatic report();
    int failures;
    failures = mismatches;
    $display("%0d checks made (%0d before edges, %0d after pd changes), %0d with ready expected high",
             checks, edge_checks, pd_checks, ready_checks);

    // A bench whose checks did not all run has not shown anything, so it fails.
    if (edge_checks < rises || pd_checks < pd_changes || checks < MINIMUM_CHECKS ||
        ready_checks < MINIMUM_READY_CHECKS) begin
      $display("too few checks: %0d edges and %0d pd changes seen, at least %0d checks and %0d with ready high needed",
               rises, pd_changes, MINIMUM_CHECKS, MINIMUM_READY_CHECKS);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish(0);
  endtask

endmodule
