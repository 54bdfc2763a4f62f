// Reset test of frisar_logic, counts output bits that are unknown after reset.
`timescale 1ns / 1ps

module tb_frisar_reset;

  parameter logic [22:0] SEED = 23'h211080;

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'bx;
  logic        dither_en = 1'bx;
  logic [35:0] out_bus;
  logic [35:0] unknown_bits = '0;  // every bit ever seen x or z
  logic [35:0] reset_value;
  int          passed = 0, failed = 0;
  bit          clock_on = 1'b0;

  frisar_logic #(.SEED(SEED)) dut (
    .in_bus  ({clk, comp, rst_n, dither_en}),
    .out_bus (out_bus)
  );

  // valid, dout, sample, up, dn, code, apply, cmp_en
  assign reset_value = {1'b0, 10'd0, 1'b0, 9'd0, 9'd0, SEED[3:0], 1'b0, 1'b0};

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  task automatic check(string when, bit in_reset);
    logic [35:0] unknown;
    bit          ok;
    for (int index = 0; index < 36; index++)
      unknown[index] = (out_bus[index] === 1'bx) || (out_bus[index] === 1'bz);
    unknown_bits |= unknown;
    ok = (unknown == '0) && (!in_reset || out_bus === reset_value);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("reset error %s: out_bus %b", when, out_bus);
    end
  endtask

  initial begin
    // COLD START
    // Assert reset with no clock and unknown pins.
    #10 rst_n = 1'b0;
    #1 check("at assertion without clock", 1'b1);

    // RESET WITH CLOCK
    clock_on = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1 check("while in reset", 1'b1);
    end

    // RELEASE
    @(negedge clk);
    comp      = 1'b1;
    dither_en = 1'b1;
    rst_n     = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1 check("after release", 1'b0);
    end

    // ASSERTION MID-CONVERSION
    #7 rst_n = 1'b0;
    #1 check("at assertion mid-conversion", 1'b1);
    repeat (4) begin
      @(posedge clk);
      #1 check("while in reset", 1'b1);
    end

    $display("reset checks: %0d passed, %0d failed", passed, failed);
    $display("reset_unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
