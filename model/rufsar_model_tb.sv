// The controller converting through the real-number model of the analog part
`timescale 1ns / 1ps

module rufsar_model_tb;

  // Clock period, its first rising edge and the release of rst_n in ns, from rufsar/schedule.py
  real clock_ns, first_edge_ns, reset_ns;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic corr_en;
  logic [1:0] cal_avg;
  logic sample, top_vcm, strobe, dec, valid, cal_done;
  logic [9:0] hi_p, lo_p, hi_n, lo_n, code;
  logic [10:0] code_raw;
  real vip, vin;

  rufsar_ctrl ctrl (
      .clk,
      .rst_n,
      .dec,
      .corr_en,
      .cal_avg,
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

  rufsar_analog analog (
      .sample,
      .top_vcm,
      .strobe,
      .hi_p,
      .lo_p,
      .hi_n,
      .lo_n,
      .vip,
      .vin,
      .dec
  );

  rufsar_monitor monitor (
      .clk,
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

  // Settings
  real inputs [$];
  int conversions, setting;
  bit preload;
  int preload_codes [0:6];

  task automatic read_inputs();
    string path;
    int file, count;
    real value;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "rufsar_model_tb: no +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rufsar_model_tb: can't open %s", path);
    forever begin
      count = $fscanf(file, "%f", value);
      if (count == 1) inputs.push_back(value);
      else if ($feof(file)) break;
      else $fatal(1, "rufsar_model_tb: %s has a line that is not a number", path);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "rufsar_model_tb: %s holds no input", path);
  endtask

  task automatic read_preload();
    string path;
    int file;
    preload = $value$plusargs("preload=%s", path);
    if (!preload) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rufsar_model_tb: can't open %s", path);
    if ($fscanf(file, "%d %d %d %d %d %d %d", preload_codes[0], preload_codes[1], preload_codes[2],
                preload_codes[3], preload_codes[4], preload_codes[5], preload_codes[6]) != 7)
      $fatal(1, "rufsar_model_tb: %s needs E_9 to E_4 and the offset in 1/32 LSB", path);
    $fclose(file);
  endtask

  initial begin
    read_inputs();
    read_preload();
    if (!$value$plusargs("cal_avg=%d", setting)) setting = 2;
    cal_avg = setting[1:0];
    if (!$value$plusargs("corr_en=%d", setting)) setting = 1;
    corr_en = setting[0];
    if (!$value$plusargs("conversions=%d", conversions)) conversions = inputs.size();
  end

  // Clock and reset as the transistor benches drive them
  initial begin
    if (!$value$plusargs("clock_ns=%f", clock_ns) || !$value$plusargs("first_edge_ns=%f", first_edge_ns)
        || !$value$plusargs("reset_ns=%f", reset_ns))
      $fatal(1, "rufsar_model_tb: +clock_ns, +first_edge_ns and +reset_ns are needed");
    #first_edge_ns;
    forever begin
      clk = 1'b1;
      #(clock_ns / 2);
      clk = 1'b0;
      #(clock_ns / 2);
    end
  end

  // The clock's block reads the times at 0, so we look a moment later
  initial begin
    #0.001;
    #(reset_ns - 0.001);
    rst_n = 1'b1;
  end

  // Inputs: each value goes on two edges after the previous conversion samples. Reset takes
  // sample from X to 0, which is no sampling edge.
  int sampled = 0;
  real next;

  task automatic apply(input real differential);
    vip = analog.vcm + differential / 2.0;
    vin = analog.vcm - differential / 2.0;
  endtask

  initial begin
    #0.001;
    apply(inputs[0]);
  end

  always @(negedge sample) if (cal_done === 1'b1) begin
    sampled++;
    next = inputs[sampled < inputs.size() ? sampled : inputs.size() - 1];
    @(posedge clk);
    @(posedge clk);
    #1;
    apply(next);
  end

  // Error codes and offset of another run, written over the calibration's own
  always @(posedge cal_done)
    if (preload) begin
      #1;
      for (int i = 0; i < 6; i++) ctrl.error_code[9-i] = 10'(preload_codes[i]);
      ctrl.offset = 16'(preload_codes[6]);
      $display("rufsar_model preload error_codes_32 %0d %0d %0d %0d %0d %0d offset_32 %0d", preload_codes[0],
               preload_codes[1], preload_codes[2], preload_codes[3], preload_codes[4], preload_codes[5],
               preload_codes[6]);
    end

  // End after the last conversion, or fail if it never comes
  int converted = 0;
  always @(posedge valid) begin
    converted++;
    if (converted == conversions) begin
      #1;
      $display("rufsar_model done conversions %0d", converted);
      $finish;
    end
  end

  initial begin
    #1;
    // Error-code phase at K = 64 (136 edges a repeat and 16 at vcm), then the conversions and four spare
    #(reset_ns + clock_ns * (136 * 64 + 16 + 16 * (conversions + 4)));
    $fatal(1, "rufsar_model_tb: %0d of %0d conversions after the time allowed", converted, conversions);
  end

endmodule
