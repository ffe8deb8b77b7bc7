// ============================================================================
// encoder.sv: folded thermometer to binary encoder
// ============================================================================
`timescale 1ns / 1ps

module encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] fine,
  input  logic [2:0]  coarse,
  output logic [5:0]  d
);

  logic [17:0] ring;
  logic [15:0] voted;
  logic [15:0] voted_q;
  logic [15:0] level;
  logic [2:0]  coarse_q;
  logic [4:0]  position;
  logic [1:0]  fold;
  logic [1:0]  fold_sync;
  logic        mismatch;
  logic        upper;
  logic        underflow;
  logic        overflow;
  logic [5:0]  code;

  // --------------------------------------------------------------------------
  // Bubble filter
  // --------------------------------------------------------------------------
  // The 16 phases form a ring that closes with a sign flip, so the neighbours
  // across the fine[15]/fine[0] seam enter the vote inverted. Without the vote
  // a late fine[0] flips the half and moves the code by three.
  assign ring = {~fine[0], fine, ~fine[15]};

  for (genvar p = 0; p < 16; p++) begin : g_vote
    assign voted[p] = (ring[p] & ring[p+1]) | (ring[p+1] & ring[p+2]) | (ring[p] & ring[p+2]);
  end

  // --------------------------------------------------------------------------
  // Input register
  // --------------------------------------------------------------------------
  // The comparators' SR latches change on the rising edge, so the registers
  // sample on the falling edge in the middle of the stable window. The vote
  // runs in the first half of that window, ahead of the register, because
  // behind it the path to d left no setup slack at the cold slow corner.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      voted_q  <= '0;
      coarse_q <= '0;
    end else begin
      voted_q  <= voted;
      coarse_q <= coarse;
    end
  end

  // --------------------------------------------------------------------------
  // Position within the period
  // --------------------------------------------------------------------------
  // The voted ring fills from voted[0] upward in the lower half and empties
  // from voted[0] upward in the upper half, so level is a thermometer that
  // starts at level[0] in both. Its top is found by a binary search over
  // the levels, because a 16-input adder missed 200 MHz at the slow corner.
  assign level = voted_q[0] ? voted_q : ~voted_q;

  assign position[4] = ~voted_q[0];
  assign position[3] = level[8];
  assign position[2] = level[{position[3], 3'b100}];
  assign position[1] = level[{position[3:2], 2'b10}];
  assign position[0] = level[{position[3:1], 1'b1}];

  // --------------------------------------------------------------------------
  // Fold and bit synchronisation
  // --------------------------------------------------------------------------
  assign fold = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);

  // The fold parity comes from the position. A coarse decision of the wrong
  // parity moves by one toward the half of the fold that the position names.
  assign mismatch  = fold[0] ^ position[4];
  assign upper     = position[3];
  assign underflow = mismatch &  upper & (fold == 2'd0);
  assign overflow  = mismatch & ~upper & (fold == 2'd3);
  assign fold_sync = !mismatch ? fold : (upper ? fold - 2'd1 : fold + 2'd1);

  // Out of range the fold leaves 0..3 and the code clamps
  assign code = underflow ? 6'd0 : (overflow ? 6'd63 : {fold_sync, position[3:0]});

  // --------------------------------------------------------------------------
  // Output register
  // --------------------------------------------------------------------------
  always_ff @(negedge clk) begin
    if (!rst_n)
      d <= '0;
    else
      d <= code;
  end

endmodule
