// Prints the controller's calibration and conversion results in the formats of rufsar_log.svh
`timescale 1ns / 1ps
`include "rufsar_log.svh"

module rufsar_monitor (
    input logic               clk,
    input logic               cal_done,
    input logic               valid,
    input logic [9:0]         code,
    input logic [10:0]        code_raw,
    input logic               code_store,
    input logic [3:0]         code_bit,
    input logic signed [9:0]  code_new,
    input logic signed [9:0]  error_9,
    input logic signed [9:0]  error_8,
    input logic signed [9:0]  error_7,
    input logic signed [9:0]  error_6,
    input logic signed [9:0]  error_5,
    input logic signed [9:0]  error_4,
    input logic signed [15:0] offset,
    input logic               conversion_end,
    input logic signed [16:0] corrected
);

  always @(posedge cal_done)
    $display(`RUFSAR_CAL_LINE, $realtime, error_9, error_8, error_7, error_6, error_5, error_4, offset);

  // Each error code at the edge that stores it. The inputs are read in the active region of the
  // edge, before the controller's registers move, so they describe the store that the edge makes.
  always @(posedge clk)
    if (code_store === 1'b1) $display(`RUFSAR_ERROR_LINE, code_bit, $realtime, code_new);

  // Corrected value at 1/32 LSB, before rounding and clamping, read in the same way at the edge
  // that ends the conversion, so it is the value that code was made from
  logic signed [16:0] corrected_32;
  always @(posedge clk) if (conversion_end) corrected_32 = corrected;

  always @(posedge valid) $display(`RUFSAR_CODE_LINE, $realtime, code, code_raw, corrected_32);

endmodule
