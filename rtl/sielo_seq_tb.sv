`timescale 1ns / 1fs

// Self-checking bench of sielo_seq against a count of the clock edges after each release
module sielo_seq_tb;

  localparam real PERIOD = 31.25;
  localparam real READY_EARLIEST = 140.625;
  localparam real READY_LATEST = 171.875;
  localparam int FIRST_FC_EDGE = 3;
  localparam int LAST_FC_EDGE = 4;

  // READY rises on the falling edge that follows this rising edge
  localparam int READY_EDGE = 5;
  localparam int SHOWN_FAILURES = 20;

  // Every check waits this long after the event that calls it, so that all the zero-delay updates
  // of one time step are done. The stimulus lies on a 1 ps grid, so no event falls inside the wait.
  localparam real SETTLE = 0.0005;

  logic CLK;
  logic RST_N;
  logic PDS;
  wire  FC;
  wire  READY;

  sielo_seq dut (
      .CLK  (CLK),
      .RST_N(RST_N),
      .PDS  (PDS),
      .FC   (FC),
      .READY(READY)
  );

  // Clock
  // The clock toggles on a fixed grid of half periods while it runs, so a stop holds its level.
  logic clock_running;

  initial begin
    CLK = 1'b0;
    clock_running = 1'b1;
  end

  always #(PERIOD / 2) if (clock_running) CLK = ~CLK;

  // Failure count
  int checks;
  int failures;
  string case_name;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("FAIL at %t, %s: %s", $realtime, case_name, what);
  endtask

  // Expected sequence
  // edges counts the rising CLK edges after the release. A release in the same time step as an
  // edge may or may not be taken by that edge, so the shift stays open until the outputs show it
  // at edge 2.
  logic    released;
  realtime release_time;
  realtime last_rise;
  realtime last_fall;
  logic    fell_since_rise;
  realtime last_pds_change;
  int      edges;
  int      shift;
  logic    ready_time_valid;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    released = 1'b0;
    last_rise = -1.0;
    last_fall = -1.0;
    fell_since_rise = 1'b0;
    last_pds_change = -1.0;
    checks = 0;
    failures = 0;
    case_name = "power-up";
  end

  always @(negedge CLK) begin
    last_fall = $realtime;
    fell_since_rise = 1'b1;
  end

  always @(posedge CLK) begin
    last_rise = $realtime;
    fell_since_rise = 1'b0;
    if (released) begin
      if (release_time == $realtime) shift = -1;
      else edges++;
    end
  end

  always @(PDS) last_pds_change = $realtime;

  always @(RST_N or PDS) begin
    if (RST_N === 1'b1 && PDS === 1'b0) begin
      if (!released) begin
        released = 1'b1;
        release_time = $realtime;
        edges = 0;
        shift = (last_rise == $realtime && CLK === 1'b1) ? -1 : 0;
        ready_time_valid = clock_running;
      end
    end else begin
      released = 1'b0;
    end
  end

  always @(negedge clock_running) ready_time_valid = 1'b0;

  function automatic int step();
    if (shift < 0 && edges >= 2) shift = (FC === 1'b1) ? 1 : 0;
    return edges + (shift > 0 ? 1 : 0);
  endfunction

  function automatic logic expected_fc();
    return released && step() >= FIRST_FC_EDGE && step() <= LAST_FC_EDGE;
  endfunction

  function automatic logic expected_ready();
    return released && (step() > READY_EDGE || (step() == READY_EDGE && fell_since_rise));
  endfunction

  // Level checks
  task automatic compare();
    logic fc_expected;
    logic ready_expected;
    fc_expected = expected_fc();
    ready_expected = expected_ready();
    checks++;
    if (FC !== fc_expected || READY !== ready_expected)
      fail($sformatf("FC %b and READY %b, expected %b and %b, %0d edges after the release",
                     FC, READY, fc_expected, ready_expected, step()));
    if (FC === 1'b1 && READY === 1'b1) fail("READY high while FC is high");
  endtask

  event settle;

  always @(CLK or RST_N or PDS or FC or READY) ->settle;

  always @(settle) begin
    #(SETTLE);
    compare();
  end

  // Output edges
  // Each edge of FC and READY must come at its own clock edge, or, falling, from a clear. An edge
  // that is undone in its own time step has no width and is left to the level checks. It comes
  // when PDS or RST_N falls in the same time step as the clock edge that sets FC or READY.
  task automatic expect_edge(input string what, input realtime at, input int edge_number,
                             input logic falling = 1'b0);
    checks++;
    if (!released) fail($sformatf("%s while the sequencer is cleared", what));
    else if (at != (falling ? last_fall : last_rise) || step() != edge_number)
      fail($sformatf("%s %0d edges after the release, expected at %s %0d", what, step(),
                     falling ? "the falling edge after edge" : "edge", edge_number));
  endtask

  realtime fc_rise_at;
  realtime fc_fall_at;
  realtime ready_rise_at;
  realtime clock_rise_at;
  realtime ready_delay;
  realtime ready_earliest_seen = 1e9;
  realtime ready_latest_seen = 0.0;
  int      timed_releases = 0;

  always @(posedge FC) begin
    fc_rise_at = $realtime;
    #(SETTLE);
    if (FC === 1'b1) expect_edge("FC rise", fc_rise_at, FIRST_FC_EDGE);
  end

  always @(negedge FC) begin
    fc_fall_at = $realtime;
    #(SETTLE);
    if (FC === 1'b0 && released) expect_edge("FC fall", fc_fall_at, LAST_FC_EDGE + 1);
  end

  always @(posedge READY) begin
    ready_rise_at = $realtime;
    #(SETTLE);
    if (READY === 1'b1) expect_edge("READY rise", ready_rise_at, READY_EDGE, 1'b1);
    if (READY === 1'b1 && released && ready_time_valid) begin
      ready_delay = ready_rise_at - release_time;
      timed_releases++;
      if (ready_delay < ready_earliest_seen) ready_earliest_seen = ready_delay;
      if (ready_delay > ready_latest_seen) ready_latest_seen = ready_delay;
      checks++;
      if (ready_delay < READY_EARLIEST || ready_delay > READY_LATEST)
        fail($sformatf("READY %.3f ns after the release, outside %.2f to %.2f ns",
                       ready_delay, READY_EARLIEST, READY_LATEST));
    end
  end

  always @(negedge READY) begin
    #(SETTLE);
    checks++;
    if (READY === 1'b0 && released) fail("READY fell while the sequencer is released");
  end

  // Gated clock
  // The internal clock may rise only with CLK, and not while PDS has been high since before that
  // edge.
  always @(posedge dut.clock) begin
    clock_rise_at = $realtime;
    #(SETTLE);
    checks++;
    if (last_rise != clock_rise_at) fail("internal clock rose without a CLK edge");
    else if (PDS === 1'b1 && last_pds_change != last_rise) fail("internal clock rose while PDS is high");
  end

  // Stimulus
  task automatic power_down();
    #(PERIOD / 3) PDS = 1'b1;
    repeat (3) @(posedge CLK);
  endtask

  task automatic release_at(input real phase);
    @(posedge CLK);
    #(phase) PDS = 1'b0;
  endtask

  task automatic run_edges(input int count);
    repeat (count) @(posedge CLK);
    #(PERIOD / 2);
  endtask

  task automatic stop_clock(input logic level);
    wait (CLK === level);
    clock_running = 1'b0;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  // A held clock shows no events, so the outputs are compared by hand during a stop.
  task automatic hold(input real duration);
    #(duration);
    compare();
  endtask

  task automatic pulse(input string name, input int after_edges, input real offset, input real width);
    case_name = $sformatf("%s pulse of %.2f ns, %.2f ns after edge %0d", name, width, offset, after_edges);
    release_at(3.0);
    repeat (after_edges) @(posedge CLK);
    #(offset);
    if (name == "PDS") PDS = 1'b1;
    else RST_N = 1'b0;
    #(width);
    if (name == "PDS") PDS = 1'b0;
    else RST_N = 1'b1;
    run_edges(10);
    power_down();
  endtask

  task automatic stop_and_clear(input logic level, input int after_edges);
    case_name = $sformatf("clock stopped %s at edge %0d, PDS pulse", level ? "high" : "low", after_edges);
    release_at(3.0);
    repeat (after_edges) @(posedge CLK);
    stop_clock(level);
    hold(10 * PERIOD);
    PDS = 1'b1;
    hold(2 * PERIOD);
    PDS = 1'b0;
    hold(10 * PERIOD);
    start_clock();
    run_edges(10);
    power_down();
  endtask

  task automatic stop_and_resume(input logic level, input int after_edges);
    case_name = $sformatf("clock stopped %s at edge %0d", level ? "high" : "low", after_edges);
    release_at(3.0);
    repeat (after_edges) @(posedge CLK);
    stop_clock(level);
    hold(10 * PERIOD);
    start_clock();
    run_edges(10);
    power_down();
  endtask

  real phases[$];
  real offsets[$];
  real widths[$];

  initial begin
    // Power-up in reset
    RST_N = 1'b0;
    PDS = 1'b1;
    #(4 * PERIOD) RST_N = 1'b1;
    #(4 * PERIOD);

    // Release at every phase
    for (int tick = 0; tick <= 125; tick++) phases.push_back(tick * 0.25);
    phases.push_back(0.001);
    phases.push_back(0.002);
    phases.push_back(0.010);
    phases.push_back(PERIOD / 2 - 0.001);
    phases.push_back(PERIOD / 2);
    phases.push_back(PERIOD / 2 + 0.001);
    phases.push_back(PERIOD - 0.010);
    phases.push_back(PERIOD - 0.002);
    phases.push_back(PERIOD - 0.001);
    foreach (phases[index]) begin
      case_name = $sformatf("release %.3f ns after an edge", phases[index]);
      release_at(phases[index]);
      run_edges(10);
      power_down();
    end

    // PD pulse and reset in each step
    // A pulse that starts 0.5 ns after an edge and lasts 30.75 ns ends on the next edge.
    offsets.push_back(0.0);
    offsets.push_back(0.5);
    offsets.push_back(PERIOD / 2);
    offsets.push_back(PERIOD - 0.5);
    widths.push_back(5.0);
    widths.push_back(PERIOD - 0.5);
    widths.push_back(3 * PERIOD);
    for (int after_edges = 1; after_edges <= 9; after_edges++)
      foreach (offsets[offset])
        foreach (widths[width]) begin
          pulse("PDS", after_edges, offsets[offset], widths[width]);
          pulse("RST_N", after_edges, offsets[offset], widths[width]);
        end

    // Release by RST_N with PDS low, and by PDS with RST_N released first
    case_name = "release by RST_N";
    RST_N = 1'b0;
    #(PERIOD) PDS = 1'b0;
    repeat (3) @(posedge CLK);
    #(7.0) RST_N = 1'b1;
    run_edges(10);
    power_down();

    case_name = "release by PDS after RST_N";
    RST_N = 1'b0;
    #(PERIOD) RST_N = 1'b1;
    release_at(7.0);
    run_edges(10);
    power_down();

    // Stopped clock, held low and held high
    // The stops come at edge 1 in the synchroniser, at edge 4 in FC and at edge 8 in READY.
    for (int level = 0; level < 2; level++) begin
      stop_and_clear(level, 4);
      stop_and_clear(level, 8);
      stop_and_resume(level, 1);
      stop_and_resume(level, 4);
    end

    // Summary
    $display("seq bench: READY %.3f to %.3f ns after the release, over %0d releases",
             ready_earliest_seen, ready_latest_seen, timed_releases);
    $display("seq bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #(1e6);
    $fatal(1, "seq bench: time-out in %s", case_name);
  end

endmodule
