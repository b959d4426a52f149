// Prints the controller's calibration and conversion results in the formats of rufsar_log.svh
`timescale 1ns / 1ps
`include "rufsar_log.svh"

module rufsar_monitor (
    input logic               clk,
    input logic               cal_done,
    input logic               valid,
    input logic [9:0]         code,
    input logic [10:0]        code_raw,
    input logic [2:0]         bit_index,
    input logic signed [17:0] error_9,
    input logic signed [17:0] error_8,
    input logic signed [17:0] error_7,
    input logic signed [17:0] error_6,
    input logic signed [17:0] error_5,
    input logic signed [17:0] error_4,
    input logic signed [17:0] offset,
    input logic               conversion_end,
    input logic signed [17:0] corrected
);

  logic signed [17:0] errors [4:9];
  assign errors[9] = error_9;
  assign errors[8] = error_8;
  assign errors[7] = error_7;
  assign errors[6] = error_6;
  assign errors[5] = error_5;
  assign errors[4] = error_4;

  always @(posedge cal_done)
    $display(`RUFSAR_CAL_LINE, $realtime, error_9, error_8, error_7, error_6, error_5, error_4, offset);

  // Each error code, one clock after it is stored. A reset brings bit_index back to 0,
  // which stores no code.
  logic [2:0] reported = '0;
  always @(posedge clk)
    if (bit_index != reported) begin
      reported <= bit_index;
      if (bit_index != 0) $display(`RUFSAR_ERROR_LINE, 10 - bit_index, $realtime, errors[10-bit_index]);
    end

  // Corrected value at 1/32 LSB, before rounding and clamping. It is read in the active
  // region of the edge that ends the conversion, before the controller's registers move,
  // so it is the value that code was made from.
  logic signed [17:0] corrected_32;
  always @(posedge clk) if (conversion_end) corrected_32 = corrected;

  always @(posedge valid) $display(`RUFSAR_CODE_LINE, $realtime, code, code_raw, corrected_32);

endmodule
