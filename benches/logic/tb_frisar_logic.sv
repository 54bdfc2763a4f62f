// Self-checking testbench of frisar_logic with an ideal front end.
`timescale 1ns / 1ps

module tb_frisar_logic;

  localparam real PERIOD      = 62.5;
  localparam int  FIXED_COUNT = 16;
  localparam int  CONVERSIONS = 3 * FIXED_COUNT + 200;

  // STIMULUS
  real fixed_inputs [FIXED_COUNT] = '{
    0.3, -0.3, 1.3, -1.7, 255.6, -255.4, 256.2, -256.9,
    511.3, -511.6, 100.7, -37.2, 600.0, -600.0, 0.97, -0.03
  };

  real vin_list   [CONVERSIONS];
  bit  mode_list  [CONVERSIONS];  // dither requested for each conversion
  int  lcg_state = 12345;

  function automatic real random_input();
    lcg_state = (lcg_state * 1103515245 + 12345) & 32'h7fffffff;
    return (lcg_state / 2147483648.0) * 1100.0 - 550.0;
  endfunction

  // DEVICE
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dither_en = 1'b0;
  logic        comp;
  logic [35:0] out_bus;
  logic [63:0] vin_bits = '0;

  logic       valid, sample, apply, cmp_en;
  logic [9:0] dout;
  logic [8:0] up, dn;
  logic [3:0] code;

  frisar_logic dut (
    .in_bus  ({clk, comp, rst_n, dither_en}),
    .out_bus (out_bus)
  );

  assign {valid, dout, sample, up, dn, code, apply, cmp_en} = out_bus;

  ideal_front_end front_end (
    .clk      (clk),
    .vin_bits (vin_bits),
    .sample   (sample),
    .up       (up),
    .dn       (dn),
    .code     (code),
    .apply    (apply),
    .cmp_en   (cmp_en),
    .comp     (comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int   edge_count = -1;     // SAR edge index, 0 at the first active edge
  int   code_passed = 0, code_failed = 0;
  int   timing_passed = 0, timing_failed = 0;
  bit   timing_ok;
  int   expected_code [CONVERSIONS];
  logic [3:0] conversion_code;
  logic [9:0] last_dout = '0;

  function automatic int ideal_code(real value);
    int result;
    result = $rtoi($floor(value)) + 512;
    if (result < 0)
      result = 0;
    if (result > 1023)
      result = 1023;
    return result;
  endfunction

  task automatic timing_error(string what, int conversion, int cycle);
    if (timing_ok)
      $display("timing error: %s in conversion %0d cycle %0d", what, conversion, cycle);
    timing_ok = 1'b0;
  endtask

  task automatic check_edge(int conversion, int cycle);
    bit   mode;
    logic [9:0] target;
    mode   = (conversion < CONVERSIONS) ? mode_list[conversion] : 1'b0;
    target = (conversion < CONVERSIONS) ? expected_code[conversion] : '0;

    if (sample !== ((cycle == 15) || (cycle <= 3)))
      timing_error("sample", conversion, cycle);
    if (cmp_en !== ((cycle >= 5) && (cycle <= 14)))
      timing_error("cmp_en", conversion, cycle);
    if (apply !== (mode && (cycle >= 5) && (cycle <= 14)))
      timing_error("apply", conversion, cycle);
    if (valid !== ((cycle == 0) && (conversion >= 1)))
      timing_error("valid", conversion, cycle);

    if (cycle == 0)
      conversion_code = code;
    else if (code !== conversion_code)
      timing_error("code moved", conversion, cycle);

    if (cycle == 4) begin
      real offset;
      offset = mode ? (code - 7.5) / 16.0 : 0.0;
      expected_code[conversion] = ideal_code(vin_list[conversion] + offset);
    end

    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      bit switched;
      switched = (cycle >= 6) && (cycle <= 14) && (bit_index >= 14 - cycle);
      if (!switched && (up[bit_index] !== 1'b0 || dn[bit_index] !== 1'b0))
        timing_error("array bit not at vcm", conversion, cycle);
      if (switched && (dn[bit_index] !== target[bit_index + 1] ||
                       up[bit_index] !== !target[bit_index + 1]))
        timing_error("array bit direction", conversion, cycle);
    end

    // edge 15 closes the conversion before
    if (cycle == 15 && conversion >= 1) begin
      if (dout === expected_code[conversion - 1]) begin
        code_passed++;
      end else begin
        code_failed++;
        $display("code error: conversion %0d input %f code %0d expected %0d",
                 conversion - 1, vin_list[conversion - 1], dout,
                 expected_code[conversion - 1]);
      end
      last_dout = dout;
    end else if (dout !== last_dout) begin
      timing_error("dout moved", conversion, cycle);
    end

    if (cycle == 14) begin
      if (timing_ok)
        timing_passed++;
      else
        timing_failed++;
      timing_ok = 1'b1;
    end
  endtask

  always @(posedge clk) begin
    if (edge_count >= 0) begin
      int conversion, cycle;
      conversion = (edge_count + 1) / 16;  // cycle 15 leads its conversion
      cycle      = edge_count % 16;
      #1;
      if (conversion < CONVERSIONS || (conversion == CONVERSIONS && cycle == 15))
        check_edge(conversion, cycle);

      // next conversion's input and mode, well clear of edges 14 and 0
      if (cycle == 8 && conversion + 1 < CONVERSIONS) begin
        vin_bits  = $realtobits(vin_list[conversion + 1]);
        dither_en = mode_list[conversion + 1];
      end
    end
  end

  // Mid-conversion toggles of the pin must never reach apply.
  always @(posedge clk) begin
    if (edge_count >= 0 && edge_count % 16 == 10)
      #5 dither_en = ~dither_en;
    if (edge_count >= 0 && edge_count % 16 == 11)
      #5 dither_en = ~dither_en;
  end

  // SEQUENCE
  initial begin
    for (int index = 0; index < FIXED_COUNT; index++) begin
      vin_list[index]                   = fixed_inputs[index];
      mode_list[index]                  = 1'b0;
      vin_list[index + FIXED_COUNT]     = fixed_inputs[index];
      mode_list[index + FIXED_COUNT]    = 1'b1;
      vin_list[index + 2 * FIXED_COUNT] = fixed_inputs[index] + 0.5;
      mode_list[index + 2 * FIXED_COUNT] = 1'b1;
    end
    for (int index = 3 * FIXED_COUNT; index < CONVERSIONS; index++) begin
      vin_list[index]  = random_input();
      mode_list[index] = ((index / 7) % 2) == 1;
    end
    // the first conversion after reset always runs without dither
    mode_list[0] = 1'b0;
    mode_list[FIXED_COUNT] = 1'b1;

    timing_ok = 1'b1;
    vin_bits  = $realtobits(vin_list[0]);
    dither_en = 1'b0;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    // two edges through the reset synchroniser, then edge 0
    repeat (2) @(posedge clk);
    #1 edge_count = -1;
    if (sample !== 1'b0)
      timing_error("sample high before edge 0", 0, 15);
    forever @(posedge clk) edge_count++;
  end

  initial begin
    #(PERIOD * (16 * CONVERSIONS + 8));
    $display("code checks: %0d passed, %0d failed", code_passed, code_failed);
    $display("timing checks: %0d passed, %0d failed", timing_passed, timing_failed);
    $display("failures = %0d", code_failed + timing_failed +
             (CONVERSIONS - code_passed - code_failed));
    $finish;
  end

endmodule
