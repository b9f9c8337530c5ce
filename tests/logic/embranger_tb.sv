// ============================================================================
// embranger_tb.sv  Words of the model against the transfer function
// ============================================================================

`timescale 1ns / 1ps

module embranger_tb;

  localparam real PERIOD_NS = 62.5;
  localparam int  MAX_WORDS = 8192;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  real        vin = 0.0;
  logic [9:0] d;
  logic       valid;

  real inputs   [MAX_WORDS];
  int  rising   [MAX_WORDS];
  int  count = 0;
  int  started = 0;
  int  checked = 0;
  int  failures = 0;
  real previous_mv = -1.0;

  embranger_model dut (.*);

  always #(PERIOD_NS / 2.0) clk = !clk;

  // ---------------------------------------------------------------- transfer function
  // The thresholds and the code scale follow the taps of the parameter file,
  // so that a shifted tap moves the expected word with it.
  function automatic real top_mv(input int range_of);
    case (range_of)
      0: return 64.0;
      1: return 128.0;
      2: return 256.0;
      default: return 1024.0;
    endcase
  endfunction

  function automatic int expected_range(input real volts);
    if (volts > 0.875 * dut.tap[2]) return 3;
    if (volts > 0.875 * dut.tap[1]) return 2;
    if (volts > 0.875 * dut.tap[0]) return 1;
    return 0;
  endfunction

  function automatic int expected_code(input real volts, input int range_of);
    real scaled;
    int  code;
    scaled = volts * 256.0 / dut.tap[range_of];
    code = $rtoi($floor(scaled));
    if (real'(code) == scaled) code--;
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    if (range_of == 3 && code < 56) code = 56;
    if ((range_of == 1 || range_of == 2) && code < 112) code = 112;
    if (range_of != 3 && code > 223) code = 223;
    return code;
  endfunction

  function automatic real reconstruct_mv(input logic [9:0] word);
    return (real'(word[7:0]) + 0.5) * top_mv(word[9:8]) / 256.0;
  endfunction

  // ---------------------------------------------------------------- input list
  task automatic add(input real millivolts, input int is_rising = 0);
    if (count == MAX_WORDS) $fatal(1, "bench: more than %0d inputs", MAX_WORDS);
    inputs[count] = millivolts * 1.0e-3;
    rising[count] = is_rising;
    count++;
  endtask

  // Steps of 0.1 mV from an offset of 0.03 mV keep every input clear of a
  // code edge in all four ranges, so rounding in the model cannot flip a bit.
  task automatic add_ramp(input real from_mv, input real to_mv);
    int  steps;
    real step_mv;
    steps = $rtoi((to_mv > from_mv ? to_mv - from_mv : from_mv - to_mv) / 0.1 + 0.5);
    step_mv = to_mv > from_mv ? 0.1 : -0.1;
    for (int index = 0; index <= steps; index++)
      add(from_mv + index * step_mv, to_mv > from_mv && index > 0);
  endtask

  initial begin
    // Ramps across each threshold, rising and falling
    add_ramp(52.03, 60.03);
    add_ramp(60.03, 52.03);
    add_ramp(106.03, 118.03);
    add_ramp(118.03, 106.03);
    add_ramp(216.03, 232.03);
    add_ramp(232.03, 216.03);

    // Full scale, then small inputs, and back
    add(1023.03);
    add(0.13);
    add(1010.07);
    add(30.13);
    add(1010.07);
    add(57.27);
    add(1010.07);
    add(150.53);
    add(0.13);
    add(1023.03);
    add(20.93);
    add(700.03);
    add(55.93);
    add(224.13);
    add(111.97);
    add(56.07);
    add(223.93);
    add(112.03);
    add(0.03);
    add(1023.97);

    // Codes 0 to 255 of each range once
    for (int index = 0; index < 256; index++) add((index + 0.37) * 0.25);
    for (int index = 0; index < 256; index++) add((index + 0.37) * 0.5);
    for (int index = 0; index < 256; index++) add((index + 0.37) * 1.0);
    for (int index = 0; index < 256; index++) add((index + 0.37) * 4.0);
  end

  // ---------------------------------------------------------------- conversions
  // Each conversion holds its input from the start of its own track phase.
  always @(posedge dut.track) begin
    if (started < count) vin = inputs[started];
    started++;
  end

  always @(negedge clk) begin
    int range_of;
    int code;
    if (valid && checked < count) begin
      range_of = expected_range(inputs[checked]);
      code = expected_code(inputs[checked], range_of);
      if (d[9:8] !== range_of[1:0] || d[7:0] !== code[7:0]) begin
        $display("FAIL %0.3f mV gave range %0d code %0d, expected range %0d code %0d",
                 inputs[checked] * 1.0e3, d[9:8], d[7:0], range_of, code);
        failures++;
      end
      if (rising[checked] && reconstruct_mv(d) < previous_mv) begin
        $display("FAIL %0.3f mV reconstructs to %0.3f mV, below %0.3f mV",
                 inputs[checked] * 1.0e3, reconstruct_mv(d), previous_mv);
        failures++;
      end
      previous_mv = reconstruct_mv(d);
      checked++;
    end
  end

  // ---------------------------------------------------------------- sequence
  initial begin
    #100 rst_n = 1'b1;
    #100 en = 1'b1;
    wait (count > 0 && checked == count);
    $display("words = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL watchdog after %0d of %0d words", checked, count);
    $display("failures = %0d", failures + count - checked);
    $finish;
  end

endmodule
