// Ideal array and comparator around frisar_logic, in LSB units.
`timescale 1ns / 1ps

module ideal_front_end (
  input  logic        clk,
  input  logic [63:0] vin_bits,  // differential input in LSB, $realtobits
  input  logic        sample,
  input  logic [8:0]  up,
  input  logic [8:0]  dn,
  input  logic [3:0]  code,
  input  logic        apply,
  input  logic        cmp_en,
  output logic        comp
);

  real held;

  function automatic real residue();
    real value;
    value = held;
    if (apply)
      value = value + (code - 7.5) / 16.0;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (dn[bit_index])
        value = value - (1 << bit_index);
      if (up[bit_index])
        value = value + (1 << bit_index);
    end
    return value;
  endfunction

  initial begin
    held = 0.0;
    comp = 1'b0;
  end

  always @(negedge sample)
    held = $bitstoreal(vin_bits);

  // The latch holds its last decision while clk is high.
  always @(negedge clk)
    if (cmp_en)
      comp <= (residue() > 0.0);

endmodule
