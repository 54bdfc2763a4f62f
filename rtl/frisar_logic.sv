// Control logic of the frisar converter, SAR sequencer and dither LFSR.
`timescale 1ns / 1ps

// The ports are one input and one output vector because d_cosim and
// Verilator's vlnggen take ports by position. d_cosim lists a vector's
// bits from the top bit down. The Icarus shim of d_cosim handles at most
// 32 bits a port, so benches use benches/frisar_logic_cosim_tb.sv as the
// d_cosim top, which splits out_bus in two.
//
//   in_bus   signal       out_bus   signal
//   3        clk          35        valid
//   2        comp         34:25     dout[9:0]
//   1        rst_n        24        sample
//   0        dither_en    23:15     up[8:0]
//                         14:6      dn[8:0]
//                         5:2       code[3:0]
//                         1         apply
//                         0         cmp_en

module frisar_logic #(
  parameter logic [22:0] SEED = 23'd1  // LFSR start state, nonzero
) (
  input  logic [3:0]  in_bus,
  output logic [35:0] out_bus
);

  // Start state of a second channel, 2^22 shifts (2^20 conversions) after
  // state 1. Half a period of conversions would be only two shifts away
  // and share two of the four code bits. Made by
  // scripts/lfsr_second_seed.py.
  localparam logic [22:0] SECOND_CHANNEL_SEED = 23'h211080;

  logic       clk, comp, rst_n, dither_en;
  logic [1:0] reset_pipe;
  logic       reset_sync_n;
  logic [1:0] dither_pipe;
  logic       advance;
  logic       sample, apply, cmp_en, valid;
  logic [8:0] up, dn;
  logic [3:0] code;
  logic [9:0] dout;

  assign {clk, comp, rst_n, dither_en} = in_bus;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_sync_n = reset_pipe[1];

  // DITHER ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n)
      dither_pipe <= 2'b00;
    else
      dither_pipe <= {dither_pipe[0], dither_en};
  end

  // SEQUENCER
  frisar_sar u_sar (
    .clk       (clk),
    .rst_n     (reset_sync_n),
    .dither_en (dither_pipe[1]),
    .comp      (comp),
    .advance   (advance),
    .sample    (sample),
    .up        (up),
    .dn        (dn),
    .apply     (apply),
    .cmp_en    (cmp_en),
    .dout      (dout),
    .valid     (valid)
  );

  // DITHER CODE
  frisar_lfsr #(.SEED(SEED)) u_lfsr (
    .clk     (clk),
    .rst_n   (reset_sync_n),
    .advance (advance),
    .code    (code)
  );

  assign out_bus = {valid, dout, sample, up, dn, code, apply, cmp_en};

endmodule
