// Packs cdc_counter into one input and one output vector for ngspice d_cosim.
`timescale 1ps / 1ps

// d_cosim maps the first node of each bracketed list to the most significant
// bit, so a deck lists in[4] (start) first and out[12] (overflow) first.
module cdc_counter_cosim (
    input  wire [4:0]  in,    // start, en, rst_n, clk_sns, clk_ref
    output wire [12:0] out    // overflow, done, code[10:0]
);

  // INPUT LEVELS
  // adc_bridge reports x between its two thresholds, and 0 to x to 1 would be
  // two clock edges. Each bit keeps its last known level instead, which makes
  // the bridge a Schmitt trigger switching at in_high and in_low.
  logic [4:0] level;

  always @(in)
    for (int i = 0; i < 5; i++)
      if (in[i] === 1'b0 || in[i] === 1'b1) level[i] = in[i];

  // The first levels are set one tick after time zero, so that every
  // asynchronous clear already waits for its edge when rst_n starts low.
  initial #1 level = {in[4] === 1'b1, in[3] === 1'b1, in[2] === 1'b1, in[1] === 1'b1, in[0] === 1'b1};

  cdc_counter counter (
      .clk_ref (level[0]),
      .clk_sns (level[1]),
      .rst_n   (level[2]),
      .en      (level[3]),
      .start   (level[4]),
      .code    (out[10:0]),
      .done    (out[11]),
      .overflow(out[12])
  );

endmodule
