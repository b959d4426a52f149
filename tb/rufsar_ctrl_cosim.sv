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

  rufsar_monitor monitor (
      .clk(in_bus[5]),
      .cal_done,
      .valid,
      .code,
      .code_raw,
      .code_store(ctrl.rst_n && ctrl.code_due && ctrl.step == 4'd0),
      .code_bit(4'd9 - {1'b0, ctrl.bit_index}),
      .code_new(ctrl.error_new),
      .error_9(ctrl.error_code[9]),
      .error_8(ctrl.error_code[8]),
      .error_7(ctrl.error_code[7]),
      .error_6(ctrl.error_code[6]),
      .error_5(ctrl.error_code[5]),
      .error_4(ctrl.error_code[4]),
      .offset(ctrl.offset),
      .conversion_end(ctrl.phase == ctrl.CONVERT && ctrl.step == 4'd15),
      .corrected(ctrl.corrected)
  );

endmodule
