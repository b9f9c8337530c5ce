// ============================================================================
// sar_ctrl_tb.sv  Conversion control against an ideal converter
// ============================================================================

`timescale 1ns / 1ps

module sar_ctrl_tb;

  // ---------------------------------------------------------------- parameters
  localparam real PERIOD_NS = 62.5;
  localparam real VREF_MV   = 1024.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       dout = 1'b0;
  logic       track, az, eq, strobe_en, ladder_on, valid;
  logic [3:0] sel;
  logic [8:0] bit_on;
  logic [9:0] d;

  real vin_mv = 0.0;
  real vin_held_mv = 0.0;
  real tap_nominal_mv [4] = '{64.0, 128.0, 256.0, VREF_MV};
  real tap_error_mv [4];
  int  failures = 0;
  int  checks = 0;

  sar_ctrl dut (.*);

  always #(PERIOD_NS / 2.0) clk = !clk;

  // ---------------------------------------------------------------- ideal analog side

  always @(negedge track) vin_held_mv = vin_mv;

  function automatic real dac_mv();
    real level;
    int  taps_on;
    level = 0.0;
    taps_on = 0;
    for (int index = 0; index < 4; index++) begin
      if (sel[index]) begin
        level = tap_nominal_mv[index] + tap_error_mv[index];
        taps_on++;
      end
    end
    if (taps_on != 1) return -1.0e6;
    return level * real'(bit_on[8:1]) / 256.0;
  endfunction

  // Strobe in the low half of each compare clock
  always @(negedge clk) begin
    if (strobe_en) begin
      if (track || az || eq) begin
        $display("FAIL strobe while tracking, auto-zeroing or equalizing at %0t", $time);
        failures++;
      end
      #2 dout = vin_held_mv > dac_mv();
    end
  end

  // Auto-zero apart from track, with every bottom plate on VSS
  always @(negedge clk) begin
    if (rst_n && track && az) begin
      $display("FAIL track and auto-zero together at %0t", $time);
      failures++;
    end
    if (rst_n && az && bit_on != 9'h000) begin
      $display("FAIL bottom plates off VSS during auto-zero at %0t", $time);
      failures++;
    end
    if (rst_n && track && (bit_on != 9'h1ff || sel != 4'b0000)) begin
      $display("FAIL plates or taps off the input during track at %0t", $time);
      failures++;
    end
    if (rst_n && sel != 4'b0000 && !ladder_on) begin
      $display("FAIL tap selected with the ladder off at %0t", $time);
      failures++;
    end
  end

  // ---------------------------------------------------------------- windows of each clock
  // The first edge with EN high starts clock 14, VALID marks clock 14 of
  // every conversion after, and each half clock is checked in its middle
  // against the schedule.
  int clock_number = -1;
  int windows = 0;

  always @(posedge clk) begin
    #1;
    if (valid) clock_number = 14;
    else if (clock_number >= 0) clock_number = (clock_number + 1) % 16;
    else if (rst_n && en) clock_number = 14;
  end

  task automatic expect_level(input string name, input logic level, input logic expected, input bit low_half);
    string half;
    half = "high";
    if (low_half) half = "low";
    if (level !== expected) begin
      $display("FAIL %s is %b in the %s half of clock %0d at %0t", name, level, half, clock_number, $time);
      failures++;
    end
  endtask

  task automatic check_windows(input bit low_half);
    logic az_expected, eq_expected, track_expected, ladder_expected;
    az_expected    = clock_number >= 14 || (clock_number == 0 && !low_half);
    eq_expected    = (clock_number == 14 && !low_half) || (clock_number == 0 && low_half) ||
                     (clock_number >= 1 && clock_number <= 3);
    track_expected = (clock_number >= 1 && clock_number <= 2) || (clock_number == 3 && !low_half);
    ladder_expected = clock_number >= 3 && clock_number <= 13;
    expect_level("az", az, az_expected, low_half);
    expect_level("eq", eq, eq_expected, low_half);
    expect_level("track", track, track_expected, low_half);
    expect_level("ladder_on", ladder_on, ladder_expected, low_half);
    windows++;
  endtask

  always @(posedge clk) #(PERIOD_NS / 4.0) if (rst_n && en && clock_number >= 0) check_windows(1'b0);
  always @(negedge clk) #(PERIOD_NS / 4.0) if (rst_n && en && clock_number >= 0) check_windows(1'b1);

  // ---------------------------------------------------------------- reference
  function automatic real top_mv(input int range_of);
    case (range_of)
      0: return 64.0;
      1: return 128.0;
      2: return 256.0;
      default: return VREF_MV;
    endcase
  endfunction

  function automatic real reconstruct_mv(input logic [9:0] word);
    return (real'(word[7:0]) + 0.5) * top_mv(word[9:8]) / 256.0;
  endfunction

  task automatic convert(input real input_mv, output logic [9:0] word);
    vin_mv = input_mv;
    @(posedge valid);
    @(negedge clk);
    word = d;
  endtask

  task automatic expect_near(input real input_mv);
    logic [9:0] word;
    real        error_lsb;
    int         expected_range;
    convert(input_mv, word);
    convert(input_mv, word);
    expected_range = input_mv < 56.0 ? 0 : input_mv < 112.0 ? 1 : input_mv < 224.0 ? 2 : 3;
    error_lsb = (reconstruct_mv(word) - input_mv) / (top_mv(expected_range) / 256.0);
    checks++;
    if (word[9:8] != expected_range[1:0] || error_lsb > 0.5 || error_lsb < -0.5) begin
      $display("FAIL %0.3f mV gave range %0d code %0d (%0.3f mV)", input_mv, word[9:8], word[7:0], reconstruct_mv(word));
      failures++;
    end
  endtask

  // Rising input across a threshold with one tap shifted
  task automatic expect_rising(input real low_mv, input real high_mv, input real step_mv);
    logic [9:0] word;
    real        previous_mv;
    previous_mv = -1.0;
    for (real level = low_mv; level <= high_mv; level += step_mv) begin
      convert(level, word);
      convert(level, word);
      checks++;
      if (reconstruct_mv(word) < previous_mv) begin
        $display("FAIL %0.3f mV reconstructs to %0.3f mV, below %0.3f mV", level, reconstruct_mv(word), previous_mv);
        failures++;
      end
      previous_mv = reconstruct_mv(word);
    end
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    foreach (tap_error_mv[index]) tap_error_mv[index] = 0.0;
    #100 rst_n = 1'b1;
    #100 en = 1'b1;

    foreach (d[index]) begin
      if (d[index] === 1'bx || d[index] === 1'bz) begin
        $display("FAIL d[%0d] unknown after reset", index);
        failures++;
      end
    end

    expect_near(20.9);
    expect_near(40.0);
    expect_near(55.1);
    expect_near(57.3);
    expect_near(100.2);
    expect_near(150.7);
    expect_near(230.0);
    expect_near(700.0);
    expect_near(1010.0);

    // Range 3 edge for code 56 high by 0.8 mV
    tap_error_mv[3] = 0.8 * 256.0 / 56.0;
    expect_rising(222.0, 227.0, 0.1);

    // 128 mV tap low by 0.3 mV, threshold at 112 mV
    tap_error_mv[3] = 0.0;
    tap_error_mv[1] = -0.3;
    tap_error_mv[2] = 0.6;
    expect_rising(110.0, 114.0, 0.1);
    tap_error_mv[1] = 0.0;
    tap_error_mv[2] = 0.0;

    if (windows < 1000) begin
      $display("FAIL only %0d half clocks checked against the schedule", windows);
      failures++;
    end

    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL watchdog");
    $finish;
  end

endmodule
