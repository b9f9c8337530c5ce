// ============================================================================
// embranger_run.sv  Model conversions of DC inputs or a sine
// ============================================================================

`timescale 1ns / 1ps

module embranger_run;

  localparam int MAX_INPUTS = 65536;

  logic       clk;
  logic       rst_n;
  logic       en;
  real        vin;
  logic [9:0] d;
  logic       valid;

  real        fclk;
  real        half_period;
  real        inputs[MAX_INPUTS];
  integer     count;
  integer     started;
  integer     converted;
  integer     words;
  string      path;

  real        sine_offset;
  real        sine_amplitude;
  real        sine_cycles;
  bit         sine;

  embranger_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .vin  (vin),
      .d    (d),
      .valid(valid)
  );

  // ---------------------------------------------------------------- inputs
  task automatic read_inputs(input string name);
    integer file;
    integer fields;
    integer line_number;
    string  line;
    string  extra;
    real    value;

    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "run: cannot open input file '%s'", name);
    count       = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      extra  = "";
      fields = $sscanf(line, "%f %s", value, extra);
      if (fields <= 0 && extra == "") begin
        if ($sscanf(line, "%s", extra) <= 0) continue;
        $fatal(1, "run: %s line %0d is not a voltage: %s", name, line_number, line);
      end
      if (fields != 1) $fatal(1, "run: %s line %0d is not a voltage: %s", name, line_number, line);
      if (count == MAX_INPUTS) $fatal(1, "run: more than %0d inputs", MAX_INPUTS);
      inputs[count] = value;
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "run: %s holds no input", name);
  endtask

  // v(k) = offset + amplitude sin(2 pi cycles k / samples)
  function automatic real sine_input(input integer k);
    return sine_offset + sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * k / count);
  endfunction

  initial begin
    if (!$value$plusargs("fclk=%f", fclk) || fclk <= 0.0) $fatal(1, "run: no +fclk=HZ");
    half_period = 0.5e9 / fclk;

    sine = $value$plusargs("sine_offset=%f", sine_offset);
    if (sine) begin
      if (!$value$plusargs("sine_amplitude=%f", sine_amplitude) ||
          !$value$plusargs("sine_cycles=%f", sine_cycles) ||
          !$value$plusargs("samples=%d", count) || count <= 0)
        $fatal(1, "run: a sine needs +sine_amplitude, +sine_cycles and +samples");
    end else begin
      if (!$value$plusargs("inputs=%s", path)) $fatal(1, "run: no +inputs=FILE or +sine_offset=V");
      read_inputs(path);
    end

    if (!$value$plusargs("words=%s", path)) $fatal(1, "run: no +words=FILE");
    words = $fopen(path, "w");
    if (words == 0) $fatal(1, "run: cannot write '%s'", path);
  end

  // ---------------------------------------------------------------- clock, reset, enable
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    en    = 1'b1;
    vin   = 0.0;
    wait (half_period > 0.0);
    #(4 * half_period) rst_n = 1'b1;
  end

  initial begin
    wait (half_period > 0.0);
    forever #(half_period) clk = ~clk;
  end

  // Two conversions beyond the inputs end the run whatever the words say.
  initial begin
    wait (count > 0);
    #((count + 3) * 32 * half_period);
    $fatal(1, "run: %0d of %0d words after %0d conversions", converted, count, count + 3);
  end

  // ---------------------------------------------------------------- conversions
  // Conversion k holds its input from the start of its own track phase.
  initial started = 0;

  always @(posedge dut.track) begin
    if (started < count) vin = sine ? sine_input(started) : inputs[started];
    started++;
  end

  initial converted = 0;

  always @(negedge clk) begin
    if (valid) begin
      $fdisplay(words, "%.9e %0d %0d", dut.v_sampled, d[9:8], d[7:0]);
      converted++;
      if (converted == count) begin
        $fclose(words);
        $finish;
      end
    end
  end

endmodule
