`timescale 1ns / 1ps

// Sequencer in the port form that ngspice's d_cosim takes through Icarus
module sielo_seq_cosim (
    input  wire [2:0] inputs,
    output wire [1:0] outputs
);

  // Input bits {RST_N, PDS, CLK} and output bits {READY, FC}, most significant
  // first. d_cosim maps the first node of each vector to the most significant
  // bit, so the deck lists the nodes in this same order.
  logic [2:0] levels;

  // Hold each input at its last known level while the adc_bridge reports x
  // between its two thresholds, which makes every input a Schmitt input.
  // Passed on as it is, a 0 to x step on CLK would count as one more rising
  // edge, and an x on PDS would clock every flop through its clear branch.
  always @(inputs) begin
    for (int position = 0; position < 3; position++) begin
      if (inputs[position] === 1'b0 || inputs[position] === 1'b1) levels[position] = inputs[position];
    end
  end

  sielo_seq sequencer (
      .CLK  (levels[0]),
      .RST_N(levels[2]),
      .PDS  (levels[1]),
      .FC   (outputs[0]),
      .READY(outputs[1])
  );

endmodule
