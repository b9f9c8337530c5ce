// ============================================================================
// sar_ctrl_cosim.sv  Conversion control on one port vector each way
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list to the vector's MSB.
module sar_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [28:0] outputs
);

  logic       track, az, eq, strobe_en, ladder_on, valid;
  logic [3:0] sel;
  logic [8:0] bit_on;
  logic [9:0] d;

  sar_ctrl control (
      .clk      (inputs[3]),
      .rst_n    (inputs[2]),
      .en       (inputs[1]),
      .dout     (inputs[0]),
      .track    (track),
      .az       (az),
      .eq       (eq),
      .strobe_en(strobe_en),
      .ladder_on(ladder_on),
      .sel      (sel),
      .bit_on   (bit_on),
      .d        (d),
      .valid    (valid)
  );

  assign outputs = {track, az, eq, strobe_en, ladder_on, sel, bit_on, d, valid};

endmodule
