// ============================================================================
// encoder_tb.sv: self-checking testbench of the encoder
// ============================================================================
`timescale 1ns / 1ps

module encoder_tb;

  localparam real PERIOD  = 5.0;
  localparam int  GROUPS  = 8;

  localparam int  RESET   = 0;
  localparam int  CODES   = 1;
  localparam int  FROZEN  = 2;
  localparam int  COARSE  = 3;
  localparam int  BUBBLE  = 4;
  localparam int  SHIFT   = 5;
  localparam int  LATENCY = 6;
  localparam int  REVERSE = 7;

  logic        clk   = 1'b1;
  logic        rst_n = 1'b0;
  logic [15:0] fine;
  logic [2:0]  coarse;
  logic [5:0]  d;

  encoder dut (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .d(d));

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // Phase p crosses on taps p + 16 j (j = 0..3, and j = 4 for phase 0). One
  // crossing (shift_phase, shift_index) can be moved by shift LSB. An input
  // of code c lies above tap x when c >= x.
  function automatic logic [15:0] fine_at(input int c, input int shift_phase,
                                          input int shift_index, input int shift);
    logic [15:0] bits;
    int          passed;
    int          tap;
    for (int p = 0; p < 16; p++) begin
      passed = 0;
      for (int j = 0; j <= 4; j++) begin
        if (j == 4 && p != 0)
          continue;
        tap = p + 16 * j;
        if (p == shift_phase && j == shift_index)
          tap = tap + shift;
        if (c >= tap)
          passed++;
      end
      bits[p] = passed[0];
    end
    return bits;
  endfunction

  function automatic logic [2:0] coarse_at(input int c, input int error0,
                                           input int error1, input int error2);
    return {c >= 48 + error2, c >= 32 + error1, c >= 16 + error0};
  endfunction

  // Phases frozen at position m, as far out of range
  function automatic logic [15:0] fine_frozen(input int m);
    logic [15:0] bits;
    for (int p = 0; p < 16; p++)
      bits[p] = ((m - p + 32) % 32) < 16;
    return bits;
  endfunction

  // A bubble with two unchanged phases on each side is voted out exactly.
  // Nearer the transition the vote can move the code by one.
  function automatic int bubble_tolerance(input logic [15:0] bits, input int p);
    logic [31:0] ring;
    ring = {~bits, bits};
    for (int k = -2; k <= 2; k++)
      if (ring[(p + k + 32) % 32] != ring[p])
        return 1;
    return 0;
  endfunction

  function automatic int clamp(input int c);
    return c < 0 ? 0 : (c > 63 ? 63 : c);
  endfunction

  // --------------------------------------------------------------------------
  // Expected pipeline
  // --------------------------------------------------------------------------
  // Each stage holds the expected code, its tolerance, the group and whether
  // it belongs to a rising ramp that must not reverse.
  int  now_code,   stage1_code,   stage2_code;
  int  now_tol,    stage1_tol,    stage2_tol;
  int  now_group,  stage1_group,  stage2_group;
  bit  now_valid,  stage1_valid,  stage2_valid;
  bit  now_ramp,   stage1_ramp,   stage2_ramp;
  bit  now_first,  stage1_first,  stage2_first;
  bit  reset_seen = 1'b0;

  always @(negedge clk) begin
    if (!rst_n) begin
      reset_seen   = 1'b1;
      stage1_valid = 1'b1;  stage1_code = 0;  stage1_tol = 0;  stage1_group = RESET;
      stage1_ramp  = 1'b0;  stage1_first = 1'b0;
      stage2_valid = 1'b1;  stage2_code = 0;  stage2_tol = 0;  stage2_group = RESET;
      stage2_ramp  = 1'b0;  stage2_first = 1'b0;
    end else begin
      stage2_valid = stage1_valid;  stage2_code  = stage1_code;   stage2_tol  = stage1_tol;
      stage2_group = stage1_group;  stage2_ramp  = stage1_ramp;   stage2_first = stage1_first;
      stage1_valid = now_valid;     stage1_code  = now_code;      stage1_tol  = now_tol;
      stage1_group = now_group;     stage1_ramp  = now_ramp;      stage1_first = now_first;
    end
  end

  // --------------------------------------------------------------------------
  // Checker
  // --------------------------------------------------------------------------
  int cases    [GROUPS];
  int failed   [GROUPS];
  int unknown_outputs = 0;
  int previous_d      = 0;
  int reported        = 0;

  task automatic report(input int group, input string what);
    failed[group]++;
    if (reported < 20)
      $display("FAIL at %t: group %0d, %s, d %0d, expected %0d +- %0d",
               $time, group, what, d, stage2_code, stage2_tol);
    reported++;
  endtask

  task automatic check;
    int difference;
    if (!reset_seen)
      return;
    if ($isunknown(d)) begin
      unknown_outputs++;
      if (reported < 20)
        $display("FAIL at %t: unknown output %b", $time, d);
      reported++;
      return;
    end
    if (stage2_valid) begin
      cases[stage2_group]++;
      difference = int'(d) - stage2_code;
      if (difference > stage2_tol || difference < -stage2_tol)
        report(stage2_group, "code");
      if (stage2_ramp && !stage2_first) begin
        cases[REVERSE]++;
        if (int'(d) < previous_d)
          report(REVERSE, "reversal");
      end
    end
    previous_d = d;
  endtask

  // Check what left the pipeline, then drive the next input
  task automatic apply(input logic [15:0] fine_bits, input logic [2:0] coarse_bits,
                       input int code, input int tol, input int group,
                       input bit ramp, input bit first);
    @(posedge clk);
    check();
    fine      = fine_bits;
    coarse    = coarse_bits;
    now_valid = 1'b1;
    now_code  = clamp(code);
    now_tol   = tol;
    now_group = group;
    now_ramp  = ramp;
    now_first = first;
  endtask

  task automatic apply_code(input int c, input int group);
    apply(fine_at(c, -1, 0, 0), coarse_at(c, 0, 0, 0), c, 0, group, 1'b0, 1'b0);
  endtask

  task automatic flush;
    repeat (2) apply_code(0, CODES);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  int latency_edges;
  int total;

  initial begin
    $timeformat(-9, 1, " ns", 12);
    fine      = 'x;
    coarse    = 'x;
    now_valid = 1'b0;

    // Reset with unknown inputs
    repeat (3) begin
      @(posedge clk);
      check();
    end
    fine      = fine_at(0, -1, 0, 0);
    coarse    = coarse_at(0, 0, 0, 0);
    now_valid = 1'b1;
    now_code  = 0;
    now_tol   = 0;
    now_group = RESET;
    rst_n     = 1'b1;

    // Every code and beyond both ends
    for (int c = -8; c <= 71; c++)
      apply_code(c, CODES);

    // Phases frozen far out of range
    for (int m = 29; m <= 31; m++)
      apply(fine_frozen(m), 3'b000, -1, 0, FROZEN, 1'b0, 1'b0);
    for (int m = 0; m <= 2; m++)
      apply(fine_frozen(m), 3'b111, 64, 0, FROZEN, 1'b0, 1'b0);

    // Coarse thresholds off by up to 8 LSB, one at a time and all together
    for (int error = -8; error <= 8; error++)
      for (int which = 0; which <= 3; which++)
        for (int c = -4; c <= 67; c++)
          apply(fine_at(c, -1, 0, 0),
                coarse_at(c, (which == 0 || which == 3) ? error : 0,
                             (which == 1 || which == 3) ? error : 0,
                             (which == 2 || which == 3) ? error : 0),
                c, 0, COARSE, 1'b0, 1'b0);

    // One bubble at every phase and every code
    for (int c = -4; c <= 67; c++)
      for (int p = 0; p < 16; p++)
        apply(fine_at(c, -1, 0, 0) ^ (16'd1 << p), coarse_at(c, 0, 0, 0),
              c, bubble_tolerance(fine_at(c, -1, 0, 0), p), BUBBLE, 1'b0, 1'b0);

    // A bubble leaves 7 LSB of the coarse margin
    for (int error = -7; error <= 7; error += 14)
      for (int c = -4; c <= 67; c++)
        for (int p = 0; p < 16; p++)
          apply(fine_at(c, -1, 0, 0) ^ (16'd1 << p), coarse_at(c, error, error, error),
                c, bubble_tolerance(fine_at(c, -1, 0, 0), p), BUBBLE, 1'b0, 1'b0);

    // Rising ramps with one crossing moved by up to 2 LSB
    for (int p = 0; p < 16; p++)
      for (int j = 0; j <= (p == 0 ? 4 : 3); j++)
        for (int shift = -2; shift <= 2; shift++) begin
          if (shift == 0)
            continue;
          for (int c = -4; c <= 67; c++)
            apply(fine_at(c, p, j, shift), coarse_at(c, 0, 0, 0),
                  c, 1, SHIFT, 1'b1, c == -4);
        end

    // Latency of exactly two falling edges
    repeat (3) apply_code(5, CODES);
    @(posedge clk);
    check();
    fine      = fine_at(40, -1, 0, 0);
    coarse    = coarse_at(40, 0, 0, 0);
    now_valid = 1'b0;
    latency_edges = 0;

    // Read d just after each falling edge, once the registers have updated
    do begin
      @(negedge clk);
      #0.1;
      latency_edges++;
      fine   = fine_at(5, -1, 0, 0);
      coarse = coarse_at(5, 0, 0, 0);
    end while (d !== 6'd40 && latency_edges < 6);
    cases[LATENCY]++;
    if (latency_edges != 2) begin
      failed[LATENCY]++;
      $display("FAIL: latency %0d falling edges, expected 2", latency_edges);
    end
    flush();

    // Reset in the middle of a stream
    for (int c = 20; c <= 30; c++)
      apply_code(c, CODES);
    @(posedge clk);
    check();
    rst_n = 1'b0;
    @(posedge clk);
    check();
    rst_n = 1'b1;
    apply_code(45, CODES);
    apply_code(46, CODES);
    flush();
    flush();

    $display("group     cases  failed");
    $display("reset    %6d  %6d", cases[RESET],   failed[RESET]);
    $display("codes    %6d  %6d", cases[CODES],   failed[CODES]);
    $display("frozen   %6d  %6d", cases[FROZEN],  failed[FROZEN]);
    $display("coarse   %6d  %6d", cases[COARSE],  failed[COARSE]);
    $display("bubble   %6d  %6d", cases[BUBBLE],  failed[BUBBLE]);
    $display("shift    %6d  %6d", cases[SHIFT],   failed[SHIFT]);
    $display("latency  %6d  %6d", cases[LATENCY], failed[LATENCY]);
    $display("reversal %6d  %6d", cases[REVERSE], failed[REVERSE]);
    total = 0;
    for (int group = 0; group < GROUPS; group++)
      total += failed[group];
    $display("failures = %0d", total);
    $display("bubble_failures = %0d", failed[BUBBLE]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Watchdog
  initial begin
    #(PERIOD * 100000);
    $fatal(1, "encoder_tb: watchdog expired");
  end

endmodule
