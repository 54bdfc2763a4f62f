// SAR sequencer for one 16-cycle conversion.
`timescale 1ns / 1ps

module frisar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dither_en,  // synchronised
  input  logic       comp,
  output logic       advance,    // LFSR step at the next edge
  output logic       sample,
  output logic [8:0] up,
  output logic [8:0] dn,
  output logic       apply,
  output logic       cmp_en,
  output logic [9:0] dout,
  output logic       valid
);

  logic [3:0] cycle;       // cycle now running
  logic [3:0] next_cycle;
  logic [9:1] decision;
  logic       dither_mode;
  logic       code_done;

  assign next_cycle = cycle + 4'd1;
  assign advance    = (next_cycle == 4'd0);

  // CYCLE COUNTER
  // Reset parks the counter in cycle 15 with sample low, so the first
  // conversion after reset samples for four cycles, from edge 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycle <= 4'd15;
    else
      cycle <= next_cycle;
  end

  // MODE
  // Taken with the LFSR step at edge 0 and held for the whole conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dither_mode <= 1'b0;
    else if (next_cycle == 4'd0)
      dither_mode <= dither_en;
  end

  // PHASE OUTPUTS
  // sample is low in reset because the sampling switches charge their
  // boost capacitors only while it is low. After a power-up they would
  // otherwise be empty at the first sampling instant.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= 1'b0;
      cmp_en <= 1'b0;
      apply  <= 1'b0;
    end else begin
      sample <= (next_cycle == 4'd15) || (next_cycle <= 4'd3);
      cmp_en <= (next_cycle >= 4'd5) && (next_cycle <= 4'd14);
      apply  <= dither_mode && (next_cycle >= 4'd5) && (next_cycle <= 4'd14);
    end
  end

  // DECISIONS AND ARRAY
  // The decision taken at edge k (6..14) is code bit 15-k and sets the
  // direction of array bit 14-k. Edge 15 takes bit 0 straight into dout.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= 9'd0;
      up       <= 9'd0;
      dn       <= 9'd0;
    end else if (next_cycle == 4'd15) begin
      up <= 9'd0;
      dn <= 9'd0;
    end else if (next_cycle >= 4'd6) begin
      decision[4'd15 - next_cycle] <= comp;
      up[4'd14 - next_cycle]       <= ~comp;
      dn[4'd14 - next_cycle]       <= comp;
    end
  end

  // OUTPUT CODE
  // valid is high for the cycle after dout changes (cycle 0), and never
  // for the cycle 15 that reset leaves.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout      <= 10'd0;
      code_done <= 1'b0;
      valid     <= 1'b0;
    end else begin
      if (next_cycle == 4'd15)
        dout <= {decision[9:1], comp};
      code_done <= (next_cycle == 4'd15);
      valid     <= code_done;
    end
  end

endmodule
