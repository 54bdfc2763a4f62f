// Real-number model of the frisar front end and array around the unchanged logic.
`timescale 1ns / 1ps

module frisar_model #(
  parameter logic [22:0] SEED = 23'd1  // LFSR start state of frisar_logic
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dither_en,
  input  real         vin,           // differential input in LSB of the ideal input
  input  logic [63:0] noise_seed,
  input  logic        noise_enable,
  output logic [9:0]  dout,
  output logic        valid,
  output logic        sample
);

  import frisar_text::*;

  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  real weight [9];  // by bit number, in LSB of the end-point fit
  real dither [16];
  real curve_input [33];
  real curve_output [33];
  real offset;
  real noise;

  // LOGIC
  logic [35:0] out_bus;
  logic [8:0]  up, dn;
  logic [3:0]  code;
  logic        apply, cmp_en;
  logic        comp = 1'b0;

  frisar_logic #(.SEED(SEED)) u_logic (
    .in_bus  ({clk, comp, rst_n, dither_en}),
    .out_bus (out_bus)
  );

  assign {valid, dout, sample, up, dn, code, apply, cmp_en} = out_bus;

  // SAMPLED CHARGE
  real held = 0.0;

  function automatic real front_end(real x);
    int segment = 0;
    while (segment < 31 && x > curve_input[segment + 1])
      segment++;
    return curve_output[segment] + (x - curve_input[segment])
           * (curve_output[segment + 1] - curve_output[segment])
           / (curve_input[segment + 1] - curve_input[segment]);
  endfunction

  always @(negedge sample)
    held = front_end(vin);

  // NOISE
  // SplitMix64 and Box-Muller, one draw an evaluation
  logic [63:0] generator = 64'd0;

  function automatic logic [63:0] next_random();
    logic [63:0] z;
    generator = generator + 64'h9e3779b97f4a7c15;
    z = generator;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real gaussian();
    real radius_uniform, angle_uniform;
    radius_uniform = (real'(next_random() >> 11) + 1.0) / 9007199254740992.0;  // (0, 1]
    angle_uniform  = real'(next_random() >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(radius_uniform)) * $cos(2.0 * PI * angle_uniform);
  endfunction

  // COMPARATOR
  function automatic real residue();
    real value;
    value = held + (apply ? dither[code] : 0.0) - offset;
    for (int k = 0; k < 9; k++) begin
      if (dn[k])
        value = value - weight[k];
      if (up[k])
        value = value + weight[k];
    end
    if (noise_enable)
      value = value + noise * gaussian();
    return value;
  endfunction

  always @(negedge clk) begin
    if (!rst_n)
      generator = noise_seed;
    else if (cmp_en)
      comp <= residue() > 0.0;
  end

  // PARAMETER FILE
  localparam string KEYS [6] = '{"weights", "dither", "curve_input", "curve_output", "offset", "noise"};

  task automatic stop(string path, int line_number, string message);
    $fatal(1, "%s:%0d: %s", path, line_number, message);
  endtask

  task automatic load_parameters(string path);
    int     file;
    int     line_number = 0;
    string  line;
    words_t words;
    string  key;
    real    numbers[$];
    int     expected;
    bit     seen [string];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open the parameter file", path);

    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0)
        continue;
      key = words.pop_front();

      case (key)
        "weights":      expected = 9;
        "dither":       expected = 16;
        "curve_input":  expected = 33;
        "curve_output": expected = 33;
        "offset":       expected = 1;
        "noise":        expected = 1;
        default:        stop(path, line_number, {"unknown key ", key});
      endcase
      if (seen.exists(key))
        stop(path, line_number, {"repeated key ", key});
      seen[key] = 1'b1;
      if (words.size() != expected)
        stop(path, line_number, $sformatf("%s takes %0d number%s, found %0d", key,
                                          expected, expected == 1 ? "" : "s", words.size()));

      numbers.delete();
      foreach (words[i]) begin
        if (!is_number(words[i]))
          stop(path, line_number, {"not a number: ", words[i]});
        numbers.push_back(words[i].atoreal());
      end

      case (key)
        "weights":      foreach (numbers[i]) weight[8 - i] = numbers[i];
        "dither":       foreach (numbers[i]) dither[i] = numbers[i];
        "curve_input":  foreach (numbers[i]) curve_input[i] = numbers[i];
        "curve_output": foreach (numbers[i]) curve_output[i] = numbers[i];
        "offset":       offset = numbers[0];
        "noise":        noise = numbers[0];
        default:        ;
      endcase
    end
    $fclose(file);

    foreach (KEYS[i])
      if (!seen.exists(KEYS[i]))
        $fatal(1, "%s: missing key %s", path, KEYS[i]);
    for (int i = 0; i < 32; i++)
      if (curve_input[i + 1] <= curve_input[i])
        $fatal(1, "%s: curve_input must rise, point %0d is not above point %0d", path, i + 1, i);
    if (noise < 0.0)
      $fatal(1, "%s: noise must not be negative", path);
  endtask

endmodule
