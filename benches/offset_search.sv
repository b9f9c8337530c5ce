// ============================================================================
// offset_search.sv  Binary search of the comparator trip point
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list to the vector's MSB.
// The level is a signed step of the reference in units of 0.05 mV.
module offset_search (
    input  logic [2:0]  inputs,
    output logic [11:0] outputs
);

  localparam int COMPARES = 9;

  logic              clk, search, dout;
  logic signed [9:0] level;
  logic        [8:0] size;
  logic        [3:0] count;
  logic              done;
  logic              unknown;

  assign {clk, search, dout} = inputs;
  assign outputs = {done, unknown, level};

  // ---------------------------------------------------------------- search
  // The compare of each clock is read on the next rising edge. Nine
  // compares halve +-25.6 mV down to 0.1 mV, and the last decision moves
  // the reference to the middle of the interval that is left.
  always_ff @(posedge clk) begin
    if (search !== 1'b1) begin
      level   <= '0;
      size    <= 9'd256;
      count   <= '0;
      done    <= 1'b0;
      unknown <= search !== 1'b0;
    end else if (!done) begin
      if (dout !== 1'b0 && dout !== 1'b1) unknown <= 1'b1;
      level <= dout ? level + $signed({1'b0, size}) : level - $signed({1'b0, size});
      size  <= size >> 1;
      count <= count + 4'd1;
      done  <= count == COMPARES - 1;
    end
  end

  initial begin
    level   = '0;
    size    = 9'd256;
    count   = '0;
    done    = 1'b0;
    unknown = 1'b0;
  end

endmodule
