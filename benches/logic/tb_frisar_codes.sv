// Prints the dither code of each conversion of frisar_logic.
`timescale 1ns / 1ps

module tb_frisar_codes;

  parameter logic [22:0] SEED        = 23'd1;
  parameter int          CONVERSIONS = 64;

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dither_en = 1'b0;
  logic [35:0] out_bus;
  logic        sample;
  logic [3:0]  code;
  int          conversion = 0;
  int          lcg_state = 777;

  frisar_logic #(.SEED(SEED)) dut (
    .in_bus  ({clk, 1'b0, rst_n, dither_en}),
    .out_bus (out_bus)
  );

  assign sample = out_bus[24];
  assign code   = out_bus[5:2];

  always #(PERIOD / 2) clk = ~clk;

  // The pin changes at random so the sequence is seen to run in both modes.
  // Reset takes sample from x to 0, which is no conversion.
  always @(negedge sample) if (rst_n) begin
    $display("code %0d %0d", conversion, code);
    conversion++;
    lcg_state = (lcg_state * 1103515245 + 12345) & 32'h7fffffff;
    dither_en = lcg_state[16];
    if (conversion == CONVERSIONS) begin
      $display("done %0d", conversion);
      $finish;
    end
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD * 16 * (CONVERSIONS + 4));
    $display("timeout");
    $finish;
  end

endmodule
