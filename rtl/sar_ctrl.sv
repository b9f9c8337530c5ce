// ============================================================================
// sar_ctrl.sv  Range search and successive approximation control
// ============================================================================

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dout,
    output logic       track,
    output logic       az,
    output logic       eq,
    output logic       strobe_en,
    output logic       ladder_on,
    output logic [3:0] sel,
    output logic [8:0] bit_on,
    output logic [9:0] d,
    output logic       valid
);

  // ---------------------------------------------------------------- schedule
  localparam logic [3:0] LAST_ZERO    = 4'd0;
  localparam logic [3:0] FIRST_TRACK  = 4'd1;
  localparam logic [3:0] LAST_TRACK   = 4'd3;
  localparam logic [3:0] RANGE_HIGH   = 4'd4;
  localparam logic [3:0] RANGE_LOW    = 4'd5;
  localparam logic [3:0] FIRST_FINE   = 4'd6;
  localparam logic [3:0] LAST_FINE    = 4'd13;
  localparam logic [3:0] LOAD_WORD    = 4'd14;
  localparam logic [3:0] LAST_CLOCK   = 4'd15;

  // Code 224 on the tap below a threshold
  localparam logic [7:0] THRESHOLD_CODE = 8'b1110_0000;

  // Fine code limits at the range edges
  localparam logic [7:0] FLOOR_MID    = 8'd112;
  localparam logic [7:0] FLOOR_TOP    = 8'd56;
  localparam logic [7:0] CEILING      = 8'd223;

  logic [3:0] count;
  logic       running;
  logic [3:0] next_count;
  logic       next_running;
  logic       above_mid;
  logic [1:0] range_sel;
  logic [7:0] code;
  logic [7:0] trial;
  logic       phase_track;
  logic       phase_zero;
  logic       phase_equalize;
  logic       sampled;
  logic       zeroed;
  logic       storing;

  // ---------------------------------------------------------------- clock count
  // A start from idle enters at clock 14, so that every conversion follows
  // its own auto-zero phase.
  always_comb begin
    if (!running) begin
      next_count   = LOAD_WORD;
      next_running = en;
    end else if (count == LAST_CLOCK) begin
      next_count   = 4'd0;
      next_running = en;
    end else begin
      next_count   = count + 4'd1;
      next_running = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= LOAD_WORD;
      running <= 1'b0;
    end else begin
      count   <= next_count;
      running <= next_running;
    end
  end

  // ---------------------------------------------------------------- auto-zero, equalize and track
  // Auto-zero runs from clock 14 to the falling edge of clock 0 with every
  // bottom plate on VSS. EQ holds both stages equal for the first half of
  // clock 14, while the top plates recover from the last code, and again
  // from the end of auto-zero to the first compare, so the offsets are
  // stored in the window between. Track ends on the falling edge of clock 3,
  // which is the sampling instant. Each of these outputs is a rising-edge
  // phase cut short by a falling-edge flop, and the two never change on the
  // same edge, so none of them glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_track    <= 1'b0;
      phase_zero     <= 1'b1;
      phase_equalize <= 1'b1;
    end else begin
      phase_track    <= next_running && next_count >= FIRST_TRACK && next_count <= LAST_TRACK;
      phase_zero     <= !next_running || next_count >= LOAD_WORD || next_count == LAST_ZERO;
      phase_equalize <= !next_running || next_count >= LOAD_WORD || next_count <= LAST_TRACK;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled <= 1'b0;
      zeroed  <= 1'b0;
      storing <= 1'b0;
    end else begin
      sampled <= running && count == LAST_TRACK;
      zeroed  <= running && count == LAST_ZERO;
      storing <= running && count >= LOAD_WORD;
    end
  end

  assign track = phase_track && !sampled;
  assign az    = phase_zero && !zeroed;
  assign eq    = phase_equalize && !storing;

  // ---------------------------------------------------------------- reference ladder
  // The ladder draws its current from the rising edge of clock 3 to the
  // end of clock 13. Its switch-on lands on VREF, which is also VCM and the
  // bias reference, half a clock before the sampling instant, and every tap
  // has settled a whole clock before SEL first connects one at clock 4.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ladder_on <= 1'b0;
    else        ladder_on <= next_running && next_count >= LAST_TRACK && next_count <= LAST_FINE;
  end

  // ---------------------------------------------------------------- range search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      above_mid <= 1'b0;
      range_sel <= 2'd0;
    end else if (running && count == RANGE_HIGH) begin
      above_mid <= dout;
    end else if (running && count == RANGE_LOW) begin
      range_sel <= {above_mid, dout};
    end
  end

  // ---------------------------------------------------------------- fine bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 8'd0;
      trial <= 8'd0;
    end else if (running && count == RANGE_LOW) begin
      code  <= 8'd0;
      trial <= 8'b1000_0000;
    end else if (running && count >= FIRST_FINE && count <= LAST_FINE) begin
      if (dout) code <= code | trial;
      trial <= trial >> 1;
    end
  end

  // ---------------------------------------------------------------- word
  // The fine code is held inside the overlap of the neighbouring ranges, so
  // a rising input never reconstructs lower across a threshold, whatever
  // the tap and DAC errors at the code edges.
  function automatic logic [7:0] limited(input logic [1:0] range_of, input logic [7:0] fine);
    logic [7:0] result;
    result = fine;
    if (range_of == 2'd3 && result < FLOOR_TOP) result = FLOOR_TOP;
    if ((range_of == 2'd1 || range_of == 2'd2) && result < FLOOR_MID) result = FLOOR_MID;
    if (range_of != 2'd3 && result > CEILING) result = CEILING;
    return result;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= 10'd0;
      valid <= 1'b0;
    end else if (running && count == LAST_FINE) begin
      d     <= {range_sel, limited(range_sel, dout ? (code | trial) : code)};
      valid <= 1'b1;
    end else begin
      valid <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- DAC, taps and strobe
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_on    <= 9'h000;
      sel       <= 4'b0000;
      strobe_en <= 1'b0;
    end else if (!next_running || next_count >= LOAD_WORD || next_count == LAST_ZERO) begin
      bit_on    <= 9'h000;
      sel       <= 4'b0000;
      strobe_en <= 1'b0;
    end else if (next_count <= LAST_TRACK) begin
      bit_on    <= 9'h1ff;
      sel       <= 4'b0000;
      strobe_en <= 1'b0;
    end else if (count == LAST_TRACK) begin
      bit_on    <= {THRESHOLD_CODE, 1'b0};
      sel       <= 4'b0010;
      strobe_en <= 1'b1;
    end else if (count == RANGE_HIGH) begin
      bit_on    <= {THRESHOLD_CODE, 1'b0};
      sel       <= dout ? 4'b0100 : 4'b0001;
      strobe_en <= 1'b1;
    end else if (count == RANGE_LOW) begin
      bit_on    <= {8'b1000_0000, 1'b0};
      sel       <= 4'b0001 << {above_mid, dout};
      strobe_en <= 1'b1;
    end else begin
      bit_on    <= {(dout ? (code | trial) : code) | (trial >> 1), 1'b0};
      strobe_en <= 1'b1;
    end
  end

endmodule
