// d_cosim shell. ngspice's Icarus shim hangs once a bit above 12 of a 45-bit port
// changes, so we keep every port within 16 bits. Node lists map to ports in order, MSB first.
`timescale 1ns / 1ps

module rufsar_ctrl_cosim (
    input  logic [5:0] in_bus,
    output logic [2:0] timing,
    output logic [9:0] hi_p,
    output logic [9:0] lo_p,
    output logic [9:0] hi_n,
    output logic [9:0] lo_n,
    output logic [1:0] status
);

  logic sample, top_vcm, strobe, valid, cal_done;
  logic [9:0] code;
  logic [10:0] code_raw;

  rufsar_ctrl ctrl (
      .clk(in_bus[5]),
      .rst_n(in_bus[4]),
      .dec(in_bus[3]),
      .corr_en(in_bus[2]),
      .cal_avg(in_bus[1:0]),
      .sample,
      .top_vcm,
      .strobe,
      .hi_p,
      .lo_p,
      .hi_n,
      .lo_n,
      .code,
      .code_raw,
      .valid,
      .cal_done
  );

  assign timing = {sample, top_vcm, strobe};
  assign status = {valid, cal_done};

  // Results for the bench script, which reads them from the simulator's log
  always @(posedge cal_done)
    $display("rufsar_cal time_ns %0.3f error_codes_32 %0d %0d %0d %0d %0d %0d offset_32 %0d", $realtime,
             ctrl.error_code[9], ctrl.error_code[8], ctrl.error_code[7], ctrl.error_code[6],
             ctrl.error_code[5], ctrl.error_code[4], ctrl.offset);

  // Each error code, one clock after it is stored. A reset brings bit_index back to 0,
  // which stores no code.
  logic [2:0] reported = '0;
  always @(posedge in_bus[5])
    if (ctrl.bit_index != reported) begin
      reported <= ctrl.bit_index;
      if (ctrl.bit_index != 0)
        $display("rufsar_error bit %0d time_ns %0.3f code_32 %0d", 10 - ctrl.bit_index, $realtime,
                 ctrl.error_code[10-ctrl.bit_index]);
    end

  // Corrected value of each conversion at 1/32 LSB, before rounding and clamping. It is read
  // in the active region of the edge that ends the conversion, before the controller's
  // registers move, so it is the value that code was made from.
  logic signed [17:0] corrected_32;
  always @(posedge in_bus[5])
    if (ctrl.phase == ctrl.CONVERT && ctrl.step == 4'd14) corrected_32 = ctrl.corrected;

  always @(posedge valid)
    $display("rufsar_code time_ns %0.3f code %0d code_raw %0d corrected_32 %0d", $realtime, code, code_raw,
             corrected_32);

endmodule
