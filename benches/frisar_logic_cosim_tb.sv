// Bench-only d_cosim top, frisar_logic plus a log of its output codes.
`timescale 1ns / 1ps

// The output is split in two because the Icarus shim of d_cosim keeps one
// 32-bit word a port and hangs on a wider one. Icarus keeps the declared
// port order, so the nodes still follow frisar_logic's out_bus from bit 35
// down (valid, dout9..dout0, then sample to cmp_en).
//
// Each new code is appended to codes.txt in the working folder
// (+codes=FILE names another) as "index sampling_time_ns code", the code
// in binary and the time taken when sample fell for that conversion.
// With +count_codes the image prints "codes = N" at the end of the run,
// N being the lines the file then holds.
//
// Every change of in_bus is appended to logic_inputs.txt (+inputs=FILE
// names another) as "time_ns bits", so that the routed netlist can replay
// the same conversions.

module frisar_logic_cosim_tb #(
  parameter logic [22:0] SEED = 23'd1
) (
  input  logic [3:0]  in_bus,    // clk, comp, rst_n, dither_en
  output logic [10:0] code_bus,  // out_bus[35:25]
  output logic [24:0] out_bus    // out_bus[24:0]
);

  logic [35:0] logic_bus;

  frisar_logic #(.SEED(SEED)) u_logic (
    .in_bus  (in_bus),
    .out_bus (logic_bus)
  );

  assign {code_bus, out_bus} = logic_bus;

  // CODE LOG
  integer log_file;
  integer conversion = 0;
  real    sample_time_ns = 0.0;
  string  log_name;

  initial begin
    if (!$value$plusargs("codes=%s", log_name))
      log_name = "codes.txt";
    log_file = $fopen(log_name, "w");
    if (log_file == 0)
      $fatal(1, "cannot open %s", log_name);
  end

  // INPUT LOG
  integer input_file;
  string  input_name;

  initial begin
    if (!$value$plusargs("inputs=%s", input_name))
      input_name = "logic_inputs.txt";
    input_file = $fopen(input_name, "w");
    if (input_file == 0)
      $fatal(1, "cannot open %s", input_name);
  end

  always @(in_bus) begin
    $fwrite(input_file, "%.3f %b\n", $realtime, in_bus);
    $fflush(input_file);
  end

  always @(negedge logic_bus[24])
    sample_time_ns = $realtime;

  // A code appears at edge 15, after the next conversion's sample has
  // risen but before it falls, so the last fall of sample is its own.
  always @(posedge logic_bus[35]) begin
    $fwrite(log_file, "%0d %.3f %b\n", conversion, sample_time_ns, logic_bus[34:25]);
    $fflush(log_file);
    conversion = conversion + 1;
  end

  // LINE COUNT
  final begin
    integer     read_file;
    integer     lines;
    string      line;
    if ($test$plusargs("count_codes")) begin
      $fclose(log_file);
      lines = 0;
      read_file = $fopen(log_name, "r");
      if (read_file != 0) begin
        while ($fgets(line, read_file) > 0)
          lines = lines + 1;
        $fclose(read_file);
        $display("codes = %0d", lines);
      end else begin
        $display("cannot read %s", log_name);
      end
    end
  end

endmodule
