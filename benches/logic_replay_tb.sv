// Gate-level replay of the inputs that a d_cosim run logged for frisar_logic.
`timescale 1ns / 1ps

// +inputs=FILE is the d_cosim log ("time_ns bits" a line) and +codes=FILE
// takes each new code as "index code". With +vcd=FILE +from_ns=T0
// +to_ns=T1 the run dumps the netlist's nets and cell pins from T0 and
// stops at T1.

module frisar_logic_replay_tb;

  logic [3:0]  in_bus = 4'bxxxx;  // clk, comp, rst_n, dither_en
  wire  [35:0] out_bus;

  frisar_logic dut (
    .in_bus  (in_bus),
    .out_bus (out_bus)
  );

  // FILES
  string  input_name, code_name, vcd_name;
  integer input_file, code_file;

  initial begin
    if (!$value$plusargs("inputs=%s", input_name))
      $fatal(1, "+inputs=FILE is required");
    if (!$value$plusargs("codes=%s", code_name))
      $fatal(1, "+codes=FILE is required");
    input_file = $fopen(input_name, "r");
    if (input_file == 0)
      $fatal(1, "cannot open %s", input_name);
    code_file = $fopen(code_name, "w");
    if (code_file == 0)
      $fatal(1, "cannot open %s", code_name);
  end

  // CODE LOG
  integer conversion = 0;

  always @(posedge out_bus[35]) begin
    $fwrite(code_file, "%0d %b\n", conversion, out_bus[34:25]);
    $fflush(code_file);
    conversion = conversion + 1;
  end

  // VCD WINDOW
  // The marker changes at the window's end, so the file's last time stamp
  // is T1 even when no net of the netlist moves then.
  real  from_ns, to_ns;
  logic window_end = 1'b0;

  initial begin
    if ($value$plusargs("vcd=%s", vcd_name)) begin
      if (!$value$plusargs("from_ns=%f", from_ns) || !$value$plusargs("to_ns=%f", to_ns))
        $fatal(1, "+vcd needs +from_ns and +to_ns");
      if (to_ns <= from_ns)
        $fatal(1, "empty VCD window %f to %f ns", from_ns, to_ns);
      #(from_ns);
      $dumpfile(vcd_name);
      $dumpvars(2, dut);
      $dumpvars(1, window_end);
      #(to_ns - from_ns);
      window_end = 1'b1;
      #0 $finish;
    end
  end

  // REPLAY
  real        event_ns;
  logic [3:0] value;
  integer     fields;
  integer     events = 0;

  initial begin
    #0;
    forever begin
      fields = $fscanf(input_file, "%f %b\n", event_ns, value);
      if (fields != 2)
        break;
      if (event_ns < $realtime)
        $fatal(1, "input log goes back in time at %f ns", event_ns);
      #(event_ns - $realtime);
      in_bus = value;
      events = events + 1;
    end
    if (!$feof(input_file))
      $fatal(1, "unreadable line after %0d events in %s", events, input_name);
    if (events == 0)
      $fatal(1, "no events in %s", input_name);
    #100;
    $display("events = %0d", events);
    $display("codes = %0d", conversion);
    $finish;
  end

endmodule
