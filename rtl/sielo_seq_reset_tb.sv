`timescale 1ns / 1fs

// Reset test of sielo_seq: FC and READY must be known whenever RST_N is asserted
module sielo_seq_reset_tb;

  localparam real PERIOD = 31.25;
  localparam real SETTLE = 0.0005;
  localparam int CASES = 6;

  // Clock of each case: held low, held high or running, with PDS low in the first three cases and
  // high in the last three
  localparam logic [CASES-1:0] HELD = 6'b011_011;
  localparam logic [CASES-1:0] HELD_LEVEL = 6'b010_010;
  localparam logic [CASES-1:0] PDS_LEVEL = 6'b111_000;

  logic [CASES-1:0] clk;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] pds;
  logic [CASES-1:0] clock_running;
  wire  [CASES-1:0] fc;
  wire  [CASES-1:0] ready;

  for (genvar index = 0; index < CASES; index++) begin : sequencer
    sielo_seq dut (
        .CLK  (clk[index]),
        .RST_N(rst_n[index]),
        .PDS  (pds[index]),
        .FC   (fc[index]),
        .READY(ready[index])
    );
  end

  always #(PERIOD / 2) clk = clk ^ clock_running;

  // Output checks
  int checks = 0;
  int unknown = 0;
  int failures = 0;

  task automatic check(input string what, input logic fc_expected, input logic ready_expected);
    for (int index = 0; index < CASES; index++) begin
      checks += 2;
      if (fc[index] !== 1'b0 && fc[index] !== 1'b1) unknown++;
      else if (fc[index] !== fc_expected) failures++;
      if (ready[index] !== 1'b0 && ready[index] !== 1'b1) unknown++;
      else if (ready[index] !== ready_expected) failures++;
      if (fc[index] !== fc_expected || ready[index] !== ready_expected)
        $display("FAIL at %t, %s, case %0d: FC %b and READY %b, expected %b and %b",
                 $realtime, what, index, fc[index], ready[index], fc_expected, ready_expected);
    end
  endtask

  task automatic stop_held_clocks();
    for (int index = 0; index < CASES; index++)
      if (HELD[index]) begin
        wait (clk[index] === HELD_LEVEL[index]);
        clock_running[index] = 1'b0;
      end
  endtask

  // The inputs get their levels from this process at time zero, not in their declarations. A
  // declaration sets them before any process runs, so the flops would never see clear_n fall.
  initial begin
    $timeformat(-9, 3, " ns", 0);
    clk = HELD_LEVEL;
    clock_running = ~HELD;
    rst_n = '0;
    pds = PDS_LEVEL;

    // From power-up
    #(1.0);
    check("power-up, before any clock edge", 1'b0, 1'b0);
    #(8 * PERIOD);
    check("power-up, after eight periods", 1'b0, 1'b0);

    // Awake, then RST_N asserted
    // The first stop comes at edge 4 of the sequence, in FC, and the second one in READY.
    for (int round = 0; round < 2; round++) begin
      clock_running = '1;
      rst_n = '1;
      pds = '0;
      repeat (round == 0 ? 4 : 12) @(posedge clk[2]);
      #(PERIOD / 4);
      check(round == 0 ? "awake in FC" : "awake in READY", round == 0, round != 0);
      stop_held_clocks();
      rst_n = '0;
      pds = PDS_LEVEL;
      #(SETTLE);
      check("RST_N asserted while awake, at once", 1'b0, 1'b0);
      #(8 * PERIOD);
      check("RST_N asserted while awake, after eight periods", 1'b0, 1'b0);
    end

    $display("seq reset test: %0d checks, %0d unknown outputs, %0d failures", checks, unknown, failures);
    $finish;
  end

  initial begin
    #(1e5);
    $fatal(1, "seq reset test: time-out");
  end

endmodule
