// Dither code generator, a Galois LFSR that takes four shifts a clock.
`timescale 1ns / 1ps

module frisar_lfsr #(
  parameter logic [22:0] SEED = 23'd1  // any nonzero state
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       advance,
  output logic [3:0] code
);

  // x^23 + x^18 + 1, stepped as a multiply by x
  localparam logic [22:0] TAPS = 23'h040001;

  logic [22:0] state;

  function automatic logic [22:0] shift_once(input logic [22:0] value);
    return {value[21:0], 1'b0} ^ (value[22] ? TAPS : 23'd0);
  endfunction

  function automatic logic [22:0] shift_four(input logic [22:0] value);
    logic [22:0] result;
    result = value;
    for (int step = 0; step < 4; step++)
      result = shift_once(result);
    return result;
  endfunction

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (advance)
      state <= shift_four(state);
  end

  // Bits 3..0 are the four feedback bits of the last advance, so every
  // code is made of bits that no earlier code used.
  assign code = state[3:0];

endmodule
