// ============================================================================
// encoder_cosim.sv: encoder with one input and one output vector
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps the first bridge of each list to the vector's top bit, so
// the input list reads rst_n clk coarse2 coarse1 coarse0 fine15 .. fine0
// and the output list d5 .. d0.
module encoder_cosim (
  input  wire [20:0] din,
  output wire [5:0]  dout
);

  encoder core (
    .clk    (din[19]),
    .rst_n  (din[20]),
    .fine   (din[15:0]),
    .coarse (din[18:16]),
    .d      (dout)
  );

endmodule
