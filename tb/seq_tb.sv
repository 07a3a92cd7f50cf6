// Self-checking testbench of the wake-up sequencer and the settling it waits for.
`timescale 1ns/1ps

module seq_tb;

  // TIMING
  localparam real HalfPeriod     = 62.5;     // CLK at 8 MHz
  localparam int  PdaEdge        = 2;        // gated edges from the first one
  localparam int  ClampEdge      = 32;
  localparam int  ReadyEdge      = 96;
  localparam real ReadyLimitNs   = 20000.0;
  localparam real SettledPct     = 2.0;
  localparam real CauseWindowNs  = 1.0;      // an output may only move this soon after its cause
  localparam int  WatchdogTicks  = 2000;     // of 1 us simulated, well past the longest run
  localparam int  Sequences      = 20;

  logic CLK = 1'b0;
  logic PD;
  logic clock_running = 1'b0;
  wire  PDA, CLAMP, READY;
  real  error_pct;

  int      failures = 0;
  int      sequences_done = 0;
  int      gated_edges = 0;
  int      ready_checks = 0;
  int      ready_rises_expected = 0;
  int      output_changes [3] = '{0, 0, 0};
  int      expected_changes [3] = '{0, 0, 0};
  int      event_edge [3];
  int      early_edge = 0;             // 1 once the early edge of a falling PD is seen to count
  bit      early_pending = 1'b0;
  int      abort_edges [12] = '{0, 1, 2, 3, 20, 31, 32, 33, 64, 95, 96, 150};
  realtime cause_time = 0.0;
  realtime pd_fall_time = 0.0;
  bit      clock_paused = 1'b0;

  seq dut (.CLK, .PD, .PDA, .CLAMP, .READY);

  filter_settling #(.F0Hz(250.0e3), .Q(1.0)) filter (.PDA, .CLAMP, .error_pct);

  // CLOCK
  // CLK only toggles on a fixed 62.5 ns grid, so a paused clock resumes in phase.
  always #(HalfPeriod) if (clock_running) CLK = ~CLK;

  // REFERENCE COUNT
  // A PD that falls while CLK is high passes an early edge through the gate at
  // the moment the flops leave reset. The synchroniser may or may not take it,
  // so both outcomes are accepted, and which one happened is read from PDA
  // after the next CLK edge. Every later event must then keep exact time.
  always @(posedge CLK) begin
    if (PD === 1'b0) begin
      gated_edges++;
      cause_time = $realtime;
    end
  end

  always @(negedge PD) begin
    pd_fall_time = $realtime;
    cause_time = $realtime;
    early_edge = 0;
    early_pending = (CLK === 1'b1);
  end

  always @(posedge PD) begin
    gated_edges = 0;
    cause_time = $realtime;
  end

  wire [31:0] edges = gated_edges + early_edge;
  wire [2:0]  expected = (PD !== 1'b0) ? 3'b110
                       : {edges < PdaEdge, edges < ClampEdge, edges >= ReadyEdge};
  wire [2:0] actual = {PDA, CLAMP, READY};

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.1f ns, gated edge %0d: %s (PDA CLAMP READY = %b, expected %b)",
             $realtime, edges, what, actual, expected);
  endtask

  task automatic check_outputs(input string where);
    if (actual !== expected) fail({"outputs ", where});
  endtask

  always @(negedge CLK) begin
    if (early_pending && PD === 1'b0 && gated_edges == 1) begin
      early_edge = (PDA === 1'b0);
      early_pending = 1'b0;
      #0;  // lets the expected wire follow early_edge before the check below
    end
    check_outputs("at the falling CLK edge");
  end

  // GLITCHES
  // Every move of an output must follow a gated edge or a PD edge at once, and
  // each output must move exactly as often as its expected value.
  always @(PDA)   note_change(2);
  always @(CLAMP) note_change(1);
  always @(READY) note_change(0);

  task automatic note_change(input int bit_index);
    output_changes[bit_index]++;
    event_edge[bit_index] = gated_edges;
    if ($realtime > 0.0 && $realtime - cause_time > CauseWindowNs)
      fail($sformatf("output %0d moved with no clock or PD edge", bit_index));
  endtask

  always @(expected[2]) expected_changes[2]++;
  always @(expected[1]) expected_changes[1]++;
  always @(expected[0]) begin
    expected_changes[0]++;
    if (expected[0] === 1'b1) ready_rises_expected++;
  end

  // SETTLING
  always @(posedge READY) begin
    ready_checks++;
    if (error_pct > SettledPct)
      fail($sformatf("READY rose with the BP amplitude %.2f %% from settled", error_pct));
    if (!clock_paused && $realtime - pd_fall_time > ReadyLimitNs)
      fail($sformatf("READY rose %.0f ns after PD fell", $realtime - pd_fall_time));
  end

  // STIMULUS HELPERS
  task automatic wait_edges(input int count);
    int target;
    target = gated_edges + count;
    while (gated_edges < target) @(posedge CLK or negedge PD);
  endtask

  task automatic set_pd(input logic value);
    if (value) clock_paused = 1'b0;
    else       clock_paused = !clock_running;
    PD = value;
    #(CauseWindowNs);
    check_outputs(value ? "just after PD rose" : "just after PD fell");
  endtask

  // PD changes 20 ns into the chosen CLK phase, away from either edge.
  task automatic drive_pd(input logic value, input logic clock_level);
    if (clock_running) begin
      if (clock_level) @(posedge CLK);
      else             @(negedge CLK);
      #20;
    end
    set_pd(value);
  endtask

  // PD rises after exactly edge_count gated edges, in the chosen CLK phase.
  task automatic raise_pd_after(input int edge_count, input logic clock_level);
    wait_edges(edge_count);
    if (edge_count == 0) #10;
    else if (clock_level) #30;
    else begin
      @(negedge CLK);
      #20;
    end
    set_pd(1'b1);
  endtask

  task automatic stop_clock(input logic level);
    if (CLK !== level) @(CLK);
    clock_running = 1'b0;
    if (PD === 1'b0) clock_paused = 1'b1;
  endtask

  // The clock starts 1 ns off its grid, so it never races the toggle.
  task automatic start_clock();
    #1 clock_running = 1'b1;
  endtask

  // Outputs must hold while the clock stands still.
  task automatic hold_still(input real duration_ns);
    int changes_before;
    changes_before = total_changes();
    repeat (int'(duration_ns / 500.0)) begin
      #500;
      check_outputs("while CLK is stopped");
    end
    if (total_changes() != changes_before) fail("an output moved while CLK was stopped");
  endtask

  function automatic int total_changes();
    return output_changes[0] + output_changes[1] + output_changes[2];
  endfunction

  task automatic check_event(input int bit_index, input int edge_number, input string name);
    if (event_edge[bit_index] + early_edge != edge_number)
      fail($sformatf("%s moved at gated edge %0d, not %0d", name, event_edge[bit_index] + early_edge,
                     edge_number));
  endtask

  // A full wake from the first gated edge, with the edge of each output checked.
  task automatic full_wake(input logic clock_level);
    drive_pd(1'b0, clock_level);
    wait_edges(ReadyEdge + 8);
    check_event(2, PdaEdge, "PDA");
    check_event(1, ClampEdge, "CLAMP");
    check_event(0, ReadyEdge, "READY");
  endtask

  task automatic power_down(input logic clock_level);
    drive_pd(1'b1, clock_level);
    if (actual !== 3'b110) fail("PD did not return the outputs to power-down at once");
    repeat (4) @(negedge CLK);
  endtask

  task automatic sequence_done(input string name);
    sequences_done++;
    $display("done: %s", name);
  endtask

  // SEQUENCES
  initial begin : sequences
    int changes_before;

    // PD high from time zero
    PD = 1'b1;
    start_clock();
    repeat (50) @(negedge CLK);
    if (actual !== 3'b110) fail("outputs after PD high from time zero");
    sequence_done("PD high from time zero");

    // single release in either CLK phase
    full_wake(1'b0);
    power_down(1'b0);
    sequence_done("release with CLK low");
    full_wake(1'b1);
    power_down(1'b1);
    sequence_done("release with CLK high");

    // PD raised again in every state, then a full restart
    foreach (abort_edges[index]) begin
      drive_pd(1'b0, 1'b0);
      raise_pd_after(abort_edges[index], index % 2 == 1);
      if (actual !== 3'b110) fail($sformatf("PD raised at gated edge %0d", abort_edges[index]));
      repeat (3) @(negedge CLK);
      full_wake(index % 2 == 0);
      power_down(1'b0);
      sequence_done($sformatf("PD raised at gated edge %0d", abort_edges[index]));
    end

    // PD pulse shorter than a CLK period
    drive_pd(1'b0, 1'b0);
    wait_edges(40);
    @(negedge CLK);
    #10 PD = 1'b1;
    #20 PD = 1'b0;
    #(CauseWindowNs) check_outputs("after a short PD pulse");
    wait_edges(ReadyEdge + 4);
    check_event(0, ReadyEdge, "READY after a short PD pulse");
    power_down(1'b0);
    sequence_done("short PD pulse");

    // CLK stopped in power-down, PD released with no clock
    stop_clock(1'b0);
    drive_pd(1'b0, 1'b0);
    hold_still(10000.0);
    if (gated_edges != 0) fail("gated edges counted with CLK stopped");
    start_clock();
    wait_edges(ReadyEdge + 4);
    check_event(2, PdaEdge, "PDA after a stopped clock");
    check_event(1, ClampEdge, "CLAMP after a stopped clock");
    check_event(0, ReadyEdge, "READY after a stopped clock");
    power_down(1'b0);
    sequence_done("PD released with CLK stopped");

    // CLK stopped in each phase of a wake
    drive_pd(1'b0, 1'b0);
    wait_edges(1);
    stop_clock(1'b1);
    hold_still(10000.0);
    start_clock();
    wait_edges(20);
    stop_clock(1'b1);
    hold_still(10000.0);
    start_clock();
    wait_edges(40);
    stop_clock(1'b0);
    hold_still(10000.0);
    start_clock();
    wait_edges(ReadyEdge - gated_edges + 4);
    check_event(2, PdaEdge, "PDA with CLK paused");
    check_event(1, ClampEdge, "CLAMP with CLK paused");
    check_event(0, ReadyEdge, "READY with CLK paused");
    stop_clock(1'b0);
    hold_still(10000.0);
    start_clock();
    sequence_done("CLK stopped during a wake and after READY");

    // PD raised with the clock stopped
    stop_clock(1'b1);
    drive_pd(1'b1, 1'b1);
    if (actual !== 3'b110) fail("PD raised with CLK stopped high");
    drive_pd(1'b0, 1'b1);
    hold_still(5000.0);
    start_clock();
    wait_edges(ReadyEdge + 4);
    check_event(0, ReadyEdge, "READY after PD with CLK stopped");
    power_down(1'b0);
    sequence_done("PD raised and released with CLK stopped");

    // long power-down with the clock running
    changes_before = total_changes();
    repeat (400) @(negedge CLK);
    if (total_changes() != changes_before) fail("outputs moved in power-down");
    sequence_done("long power-down");

    finish_run();
  end

  // WATCHDOG
  initial begin
    repeat (WatchdogTicks) #1000;
    fail("watchdog: the sequences did not finish");
    finish_run();
  end

  // SUMMARY
  // Checks that never ran count as failures, so a run cut short cannot pass.
  task automatic finish_run();
    for (int index = 0; index < 3; index++) begin
      if (output_changes[index] != expected_changes[index])
        fail($sformatf("output %0d moved %0d times, expected %0d",
                       index, output_changes[index], expected_changes[index]));
    end
    if (ready_checks != ready_rises_expected || ready_checks == 0)
      fail($sformatf("%0d READY settling checks for %0d expected rises", ready_checks, ready_rises_expected));
    if (sequences_done != Sequences)
      fail($sformatf("%0d of %0d sequences ran", sequences_done, Sequences));
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
