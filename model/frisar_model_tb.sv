// Runs one or two model channels on one input sequence and writes their codes.
`timescale 1ns / 1ps

module frisar_model_tb;

  import frisar_text::*;

  localparam real PERIOD = 62.5;

  // Same value as frisar_logic's SECOND_CHANNEL_SEED, which is local to it
  localparam logic [22:0] SECOND_SEED = 23'h211080;

  // OPTIONS
  string       params_path, inputs_path, codes_path;
  int          channels = 1;
  int          dither = 1;
  int          noise = 1;
  longint      seed = 1;
  int          codes_file;
  logic [63:0] seed_a, seed_b;

  // INPUTS
  real inputs[$];

  task automatic read_inputs(string path);
    int     file;
    int     line_number = 0;
    string  line;
    words_t words;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open the input file", path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split(line);
      if (words.size() != 1 || !is_number(words[0]))
        $fatal(1, "%s:%0d: expected one number a line", path, line_number);
      inputs.push_back(words[0].atoreal());
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "%s: no inputs", path);
  endtask

  // CHANNELS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dither_en = 1'b0;
  real        vin = 0.0;
  logic       noise_enable;
  logic       clk_b;
  logic [9:0] dout_a, dout_b;
  logic       valid_a, valid_b;
  logic       sample_a, sample_b;

  // A channel that is not asked for gets no clock, so it costs no time
  assign clk_b = (channels == 2) ? clk : 1'b0;

  frisar_model channel_a (
    .clk (clk), .rst_n (rst_n), .dither_en (dither_en), .vin (vin),
    .noise_seed (seed_a), .noise_enable (noise_enable),
    .dout (dout_a), .valid (valid_a), .sample (sample_a)
  );

  frisar_model #(.SEED(SECOND_SEED)) channel_b (
    .clk (clk_b), .rst_n (rst_n), .dither_en (dither_en), .vin (vin),
    .noise_seed (seed_b), .noise_enable (noise_enable),
    .dout (dout_b), .valid (valid_b), .sample (sample_b)
  );

  // SETUP
  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "+params=FILE is required");
    if (!$value$plusargs("inputs=%s", inputs_path))
      $fatal(1, "+inputs=FILE is required");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "+codes=FILE is required");
    void'($value$plusargs("channels=%d", channels));
    void'($value$plusargs("dither=%d", dither));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("seed=%d", seed));
    if (channels != 1 && channels != 2)
      $fatal(1, "+channels must be 1 or 2, not %0d", channels);
    if (dither != 0 && dither != 1)
      $fatal(1, "+dither must be 0 or 1, not %0d", dither);
    if (noise != 0 && noise != 1)
      $fatal(1, "+noise must be 0 or 1, not %0d", noise);

    seed_a = seed;
    seed_b = seed ^ 64'h5851f42d4c957f2d;
    noise_enable = noise == 1;
    dither_en = dither == 1;

    channel_a.load_parameters(params_path);
    if (channels == 2) begin
      channel_b.load_parameters(params_path);
    end
    read_inputs(inputs_path);
    vin = inputs[0];

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "%s: cannot open the codes file", codes_path);
  end

  // CLOCK AND RESET
  // As on the transistor benches: first rising edge near 10.5 ns, reset
  // released between rising edges 3 and 4
  initial begin
    #10.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #200 rst_n = 1'b1;

  // INPUT SEQUENCE
  // Line k is applied when sample rises ahead of conversion k and is held
  int sampled = 0;

  // Where the simulator starts sample at x, reset takes it to 0, which is
  // no sampling instant
  always @(negedge sample_a)
    if (rst_n)
      sampled++;

  always @(posedge sample_a)
    if (sampled > 0 && sampled < inputs.size())
      vin = inputs[sampled];

  // CODES
  int     written = 0;
  longint cycles = 0;

  always @(negedge clk) begin
    cycles++;
    if (valid_a) begin
      if (channels == 2)
        $fwrite(codes_file, "%0d %0d %0d\n", written, dout_a, dout_b);
      else
        $fwrite(codes_file, "%0d %0d\n", written, dout_a);
      written++;
      if (written == inputs.size()) begin
        $fclose(codes_file);
        $finish;
      end
    end

    // Reset and the first conversion take under 32 cycles
    if (cycles > 16 * longint'(inputs.size()) + 64)
      $fatal(1, "%0d codes after %0d cycles for %0d inputs", written, cycles, inputs.size());
  end

endmodule
