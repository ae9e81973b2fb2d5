`timescale 1ns / 1ps

// Wake-up sequencer of the Sielo LNA. A release of PDS and RST_N is taken in
// through a two-flop synchroniser, after which FC is held high for two clock
// cycles and READY rises on the falling clock edge half a cycle after FC falls.
// PDS or RST_N clears every flop at once, and the clock is gated off by the kit's
// gating cell while PDS is high.
module sielo_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic PDS,
    output logic FC,
    output logic READY
);

  localparam logic [2:0] CHARGE_CYCLES = 3'd2;

  logic clear_n;
  logic clock;
  logic release_meta;
  logic release_sync;
  logic [2:0] step;
  logic [2:0] step_next;

  assign clear_n = RST_N & ~PDS;

  // Clock gate
  // The gating cell is the only load on CLK, so nothing else may use CLK.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (CLK),
      .GATE(~PDS),
      .GCLK(clock)
  );

  // Release synchroniser
  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n) begin
      release_meta <= 1'b0;
      release_sync <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      release_sync <= release_meta;
    end
  end

  // Charge step counter
  // The count holds at zero until the synchroniser has set, so release_meta is
  // the only flop whose first edge after a release can load a new value.
  always_comb begin
    if (!release_sync) step_next = '0;
    else if (step <= CHARGE_CYCLES) step_next = step + 3'd1;
    else step_next = step;
  end

  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n) step <= '0;
    else step <= step_next;
  end

  // Registered outputs
  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n) FC <= 1'b0;
    else FC <= (step_next != '0) && (step_next <= CHARGE_CYCLES);
  end

  // READY takes the falling edge after FC falls. The core settles within a few
  // nanoseconds of the FC release, and the half cycle saved is the margin that
  // the cells need at 1.08 V and 0 C, where they are slowest.
  always_ff @(negedge clock or negedge clear_n) begin
    if (!clear_n) READY <= 1'b0;
    else READY <= (step > CHARGE_CYCLES);
  end

endmodule
