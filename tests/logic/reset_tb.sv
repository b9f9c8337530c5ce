// ============================================================================
// reset_tb.sv  Unknown outputs after reset, control and model
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 62.5;
  localparam int  SEED      = 11;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       dout = 1'b0;
  real        vin = 0.0;

  logic       track, az, eq, strobe_en, ladder_on, valid;
  logic [3:0] sel;
  logic [8:0] bit_on;
  logic [9:0] d;
  logic [9:0] model_d;
  logic       model_valid;

  int  seed = SEED;
  bit  checking = 1'b0;
  int  unknown = 0;
  int  samples = 0;
  int  resets = 0;
  int  enable_drops = 0;

  sar_ctrl control (.*);

  embranger_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .vin  (vin),
      .d    (model_d),
      .valid(model_valid)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // ---------------------------------------------------------------- stimulus of the control and the model
  always @(negedge clk) #2 dout = $random(seed);

  always @(posedge clk) vin = ($unsigned($random(seed)) % 1024) * 1.0e-3;

  // ---------------------------------------------------------------- unknown bits
  task automatic count_unknown(input string name, input logic [9:0] bits, input int width);
    for (int index = 0; index < width; index++) begin
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
        if (unknown < 20) $display("UNKNOWN %s[%0d] = %b at %0t", name, index, bits[index], $time);
        unknown++;
      end
    end
  endtask

  task automatic sample();
    samples++;
    count_unknown("d", d, 10);
    count_unknown("valid", valid, 1);
    count_unknown("track", track, 1);
    count_unknown("az", az, 1);
    count_unknown("eq", eq, 1);
    count_unknown("strobe_en", strobe_en, 1);
    count_unknown("ladder_on", ladder_on, 1);
    count_unknown("sel", sel, 4);
    count_unknown("bit_on", bit_on, 9);
    count_unknown("model.d", model_d, 10);
    count_unknown("model.valid", model_valid, 1);
    count_unknown("model.track", model.track, 1);
    count_unknown("model.az", model.az, 1);
    count_unknown("model.eq", model.eq, 1);
    count_unknown("model.strobe_en", model.strobe_en, 1);
    count_unknown("model.ladder_on", model.ladder_on, 1);
    count_unknown("model.sel", model.sel, 4);
    count_unknown("model.bit_on", model.bit_on, 9);
  endtask

  // Early and late in every half clock, and right after each reset edge
  always @(clk) begin
    #1 if (checking) sample();
    #29 if (checking) sample();
  end

  always @(rst_n) #0.5 if (checking) sample();

  // ---------------------------------------------------------------- sequence
  // Wait for a clock number of the conversion, then for the chosen half of it
  task automatic reach(input int number, input bit low_half);
    do begin
      @(posedge clk);
      #1;
    end while (control.count !== number[3:0]);
    if (low_half) @(negedge clk);
    #10;
  endtask

  initial begin
    // Power-up: reset falls from undriven before the first clock edge
    #5 rst_n = 1'b0;
    #1 checking = 1'b1;
    #200 rst_n = 1'b1;
    #100 en = 1'b1;
    repeat (40) @(posedge clk);

    // Reset asserted in each clock of a conversion, in either half
    for (int number = 0; number < 16; number++) begin
      for (int low_half = 0; low_half < 2; low_half++) begin
        reach(number, low_half);
        rst_n = 1'b0;
        resets++;
        repeat (2) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (34) @(posedge clk);
      end
    end

    // EN falling in each clock of a conversion, in either half
    for (int number = 0; number < 16; number++) begin
      for (int low_half = 0; low_half < 2; low_half++) begin
        reach(number, low_half);
        en = 1'b0;
        enable_drops++;
        repeat (20) @(posedge clk);
        #10 en = 1'b1;
        repeat (20) @(posedge clk);
      end
    end

    $display("resets = %0d", resets);
    $display("enable_drops = %0d", enable_drops);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL watchdog");
    $finish;
  end

endmodule
