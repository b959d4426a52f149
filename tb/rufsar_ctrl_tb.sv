// Self-checking testbench of rufsar_ctrl around the model, one case a run (+plan, +model_config)
`timescale 1ns / 1ps

module rufsar_ctrl_tb;

  localparam real PERIOD = 62.5;
  localparam int BITS = 10;
  localparam int MAX_REPEATS = 64;
  localparam int REPORTED_FAILURES = 30;

  // Controller and model
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic corr_en = 1'b1;
  logic [1:0] cal_avg = 2'd0;
  logic dec, sample, top_vcm, strobe, valid, cal_done, cal_overrange;
  logic [9:0] hi_p, lo_p, hi_n, lo_n, code;
  logic [10:0] code_raw;
  real vip, vin;

  rufsar_ctrl ctrl (.*);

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

  always #(PERIOD / 2) clk = ~clk;

  // Check counts
  string case_name = "unnamed";
  int checks = 0;
  int failures = 0;

  function automatic bit check(input bit ok);
    checks++;
    if (!ok) failures++;
    return ok;
  endfunction

  task automatic report(input string what);
    if (failures <= REPORTED_FAILURES) $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
  endtask

  // Model configuration, read as the model reads it
  real vref, vcm, offset_volts, noise_volts;
  real capacitor [0:1][0:BITS-1];     // side p (0) or n (1), bit, to its own top plate
  real ground [0:1];

  task automatic read_config();
    string path, word, side_name;
    int file, count, side, bit_number, points;
    real first, second;
    bit done;

    if (!$value$plusargs("model_config=%s", path)) $fatal(1, "no +model_config=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    done = 0;
    // Icarus mishandles a case statement on a string here, so the items go through if and else
    while (!done && $fscanf(file, "%s", word) == 1) begin
      count = 1;
      if (word == "vref") count = $fscanf(file, "%f", vref);
      else if (word == "vcm") count = $fscanf(file, "%f", vcm);
      else if (word == "cap") begin
        count = $fscanf(file, "%s %d %f %f", side_name, bit_number, first, second);
        side = (side_name == "n");
        if (count != 4 || bit_number < 0 || bit_number >= BITS) $fatal(1, "%s: bad cap line", path);

        // Our expectations take each side's array on its own top plate
        if ((side ? first : second) != 0.0) $fatal(1, "%s: cross coupling is not supported here", path);
        capacitor[side][bit_number] = side ? second : first;
      end else if (word == "ground") count = $fscanf(file, "%f %f", ground[0], ground[1]);
      else if (word == "sampler") begin
        count = $fscanf(file, "%f %f", first, second);
        if (first != 0.0 || second != 0.0) $fatal(1, "%s: the expected codes assume a linear sampler", path);
      end else if (word == "comparator") count = $fscanf(file, "%f %f", offset_volts, noise_volts);
      else if (word == "seed") count = $fscanf(file, "%d", bit_number);
      else if (word == "ktc") begin
        count = $fscanf(file, "%d %f", bit_number, first);
        if (bit_number != 0) $fatal(1, "%s: the expected codes assume no kT/C noise", path);
      end else if (word == "charge") begin
        count = $fscanf(file, "%d", points);
        if (points != 0) $fatal(1, "%s: the expected codes assume no top-plate charge table", path);
      end else if (word == "end") done = 1;
      else $fatal(1, "%s: unknown item %s", path, word);
      if (count < 1) $fatal(1, "%s: item %s has no value", path, word);
    end
    $fclose(file);
    if (!done) $fatal(1, "%s has no end line", path);
  endtask

  // Weights and expectations from the capacitances
  real array_total [0:1];
  real lsb_volts, offset_lsb, noise_lsb;
  real weight [0:1][0:BITS-1];        // 512 C / C_total of each side
  real true_error [4:9];              // error of the differential step of bit i in LSB
  real sub_input [0:1][4:9];          // comparator input of each sub-measurement in LSB
  bit overrange_known, overrange_expected;

  task automatic expectations();
    real nominal, lower, margin;
    overrange_known = 1;
    overrange_expected = 0;
    lsb_volts = 0.0;
    for (int side = 0; side < 2; side++) begin
      array_total[side] = 0.0;
      for (int k = 0; k < BITS; k++) array_total[side] += capacitor[side][k];
      for (int k = 0; k < BITS; k++) weight[side][k] = 512.0 * capacitor[side][k] / array_total[side];
      lsb_volts += 0.5 * vref * array_total[side] / 512.0 / (array_total[side] + ground[side]);
    end
    offset_lsb = offset_volts / lsb_volts;
    noise_lsb = noise_volts / lsb_volts;

    // Residues r = W_i - (W_i-1 + ... + W_0); the n sub-measurement sees -r_n
    margin = 0.05 + 5.0 * noise_lsb;
    for (int i = 4; i <= 9; i++) begin
      nominal = 2.0 ** (i - 1);
      true_error[i] = (weight[0][i] + weight[1][i]) / 2.0 - nominal;
      for (int side = 0; side < 2; side++) begin
        lower = 0.0;
        for (int k = 0; k < i; k++) lower += weight[side][k];
        sub_input[side][i] = (side ? -1.0 : 1.0) * (weight[side][i] - lower) + offset_lsb;
        if (sub_input[side][i] > 7.5 + margin || sub_input[side][i] < -7.5 - margin) overrange_expected = 1;
        else if (sub_input[side][i] > 7.5 - margin || sub_input[side][i] < -7.5 + margin) overrange_known = 0;
      end
    end
    $display("config %s lsb_mV %0.4f offset_lsb %0.3f noise_lsb %0.3f overrange %0d", case_name, lsb_volts * 1e3,
             offset_lsb, noise_lsb, overrange_expected);
    for (int i = 9; i >= 4; i--)
      $display("config %s bit %0d error_lsb %0.4f inputs_lsb %0.3f %0.3f", case_name, i, true_error[i],
               sub_input[0][i], sub_input[1][i]);
  endtask

  // Decisions of a noiseless conversion on these capacitances, as the model's charge balance gives them
  function automatic logic [10:0] predicted_raw(input real differential);
    real shift_p, shift_n, total_p, total_n;
    logic [10:0] raw;
    logic high;
    total_p = array_total[0] + ground[0];
    total_n = array_total[1] + ground[1];
    shift_p = 0.0;
    shift_n = 0.0;
    for (int k = 9; k >= 0; k--) begin
      high = differential + shift_p - shift_n + offset_volts > 0.0;
      raw[k+1] = high;
      if (k > 0) begin
        shift_p += capacitor[0][k] * ((high ? 0.0 : vref) - vcm) / total_p;
        shift_n += capacitor[1][k] * ((high ? vref : 0.0) - vcm) / total_n;
      end else shift_p += capacitor[0][0] * ((high ? 0.0 : vref) - vcm) / total_p;
    end
    raw[0] = differential + shift_p - shift_n + offset_volts > 0.0;
    return raw;
  endfunction

  // Results of our own arithmetic, in 1/32 LSB
  int offset_bits [0:MAX_REPEATS-1];
  int sum_side [0:1];
  int error_ref [4:9];
  int offset_ref;
  bit calibrated;

  // Expected levels of the cycle under way
  logic e_sample, e_top_vcm, e_strobe, e_valid, e_cal_done, e_overrange;
  logic [9:0] e_hi_p, e_lo_p, e_hi_n, e_lo_n;
  logic decision;                     // read by the controller at the end of the cycle
  int cycles_since_release;
  int interrupt_at;                   // cycle after release at which reset comes, 0 for none
  int change_at;                      // cycle after release at which cal_avg changes, 0 for none
  int change_to;
  int pending_change_at = 0;          // set by the plan for the next calibration
  int pending_change_to = 0;
  bit aborted;

  // Checks that fall due after the controller stores a result: the p residue sum in the next
  // cycle, an error code two cycles on, and the offset and a conversion's code in the cycle
  // that follows the conversion
  bit sum_due;
  int sum_expected;
  int error_due, error_wait;
  int error_expected;
  bit offset_due;
  bit result_due;
  logic [10:0] result_raw;
  logic [9:0] result_code;
  bit result_correct;

  function automatic logic signed [17:0] stored_error(input int i);
    case (i)
      9: return ctrl.error_code[9];
      8: return ctrl.error_code[8];
      7: return ctrl.error_code[7];
      6: return ctrl.error_code[6];
      5: return ctrl.error_code[5];
      default: return ctrl.error_code[4];
    endcase
  endfunction

  task automatic set_drivers(input logic [9:0] high_p, low_p, high_n, low_n);
    e_hi_p = high_p;
    e_lo_p = low_p;
    e_hi_n = high_n;
    e_lo_n = low_n;
  endtask

  // One clock cycle: levels in the high half, the strobe in the low half, the decision at its end
  task automatic cycle();
    logic [46:0] seen, wanted;
    logic signed [17:0] stored;
    if (aborted) return;
    @(posedge clk);
    cycles_since_release++;
    #(PERIOD / 4);

    if (interrupt_at != 0 && cycles_since_release == interrupt_at) begin
      rst_n = 1'b0;
      aborted = 1;
      $display("info %s reset at %0.1f ns, cycle %0d after release", case_name, $realtime, cycles_since_release);
      return;
    end
    if (change_at != 0 && cycles_since_release == change_at) begin
      cal_avg = 2'(change_to);
      $display("info %s cal_avg changed to %0d at %0.1f ns, cycle %0d after release", case_name, change_to,
               $realtime, cycles_since_release);
    end
    // The last bit flags a plate driven to Vref and ground at once
    seen = {sample, top_vcm, strobe, valid, cal_done, cal_overrange, hi_p, lo_p, hi_n, lo_n,
            (hi_p & lo_p) != 0 || (hi_n & lo_n) != 0};
    wanted = {e_sample, e_top_vcm, 1'b0, e_valid, e_cal_done, e_overrange, e_hi_p, e_lo_p, e_hi_n, e_lo_n, 1'b0};
    if (!check(seen === wanted))
      report($sformatf("sample top_vcm strobe valid cal_done cal_overrange %b, want %b; hi_p lo_p hi_n lo_n %b %b %b %b, want %b %b %b %b",
                       seen[46:41], wanted[46:41], hi_p, lo_p, hi_n, lo_n, e_hi_p, e_lo_p, e_hi_n, e_lo_n));

    if (sum_due) begin
      sum_due = 0;
      if (!check(!$isunknown(ctrl.residue_sum) && ctrl.residue_sum == sum_expected))
        report($sformatf("sum of the p sub-measurements %0d, want %0d", ctrl.residue_sum, sum_expected));
    end
    // The newest code sits in the lowest register until the next one pushes it up
    if (error_due != 0) error_wait--;
    if (error_due != 0 && error_wait == 0) begin
      stored = stored_error(4);
      if (!check(!$isunknown(stored) && stored == error_expected))
        report($sformatf("E_%0d stored as %0d/32, want %0d/32", error_due, stored, error_expected));
      error_due = 0;
    end
    if (offset_due) begin
      offset_due = 0;
      if (!check(!$isunknown(ctrl.offset) && ctrl.offset == offset_ref))
        report($sformatf("offset %0d/32, want %0d/32", ctrl.offset, offset_ref));
      for (int i = 4; i <= 9; i++) begin
        stored = stored_error(i);
        if (!check(!$isunknown(stored) && stored == error_ref[i]))
          report($sformatf("E_%0d held as %0d/32 after cal_done, want %0d/32", i, stored, error_ref[i]));
      end
    end
    if (result_due) begin
      result_due = 0;
      if (!check(code_raw === result_raw && code === result_code))
        report($sformatf("code %0d code_raw %0d, want %0d and %0d (corr_en %0d)", code, code_raw, result_code,
                         result_raw, result_correct));
    end

    #(PERIOD / 2);
    if (!check(strobe === e_strobe)) report($sformatf("strobe %b in the low half, want %b", strobe, e_strobe));
    #(PERIOD * 0.15);
    decision = dec;
  endtask

  // Reference arithmetic, in 1/32 LSB

  function automatic int raw_value_32(input logic [10:0] raw);
    return 16 * int'(raw) - 16376;
  endfunction

  function automatic int correction_32(input logic [10:0] raw);
    int total = 0;
    for (int i = 4; i <= 9; i++) total += raw[i+1] ? error_ref[i] : -error_ref[i];
    return total;
  endfunction

  function automatic int round_half_up(input real value);
    return $rtoi($floor(value + 0.5));
  endfunction

  // Eleven decisions of a conversion: C9..C1 on both sides, then C0 on the p side
  task automatic decisions(output logic [10:0] raw);
    e_strobe = 1'b1;
    for (int k = 9; k >= 0; k--) begin
      cycle();
      raw[k+1] = decision;
      if (k > 0) begin
        if (decision) begin
          e_lo_p[k] = 1'b1;
          e_hi_n[k] = 1'b1;
        end else begin
          e_hi_p[k] = 1'b1;
          e_lo_n[k] = 1'b1;
        end
      end else if (decision) e_lo_p[0] = 1'b1;
      else e_hi_p[0] = 1'b1;
    end
    cycle();
    raw[0] = decision;
    e_strobe = 1'b0;
    set_drivers('0, '0, '0, '0);
  endtask

  // Offset conversion: top plates on Vcm, every bottom plate on Vcm, then the adder's cycle
  task automatic offset_conversion(input int repeat_number);
    logic [10:0] raw;
    e_top_vcm = 1'b1;
    set_drivers('0, '0, '0, '0);
    repeat (4) cycle();
    e_top_vcm = 1'b0;
    decisions(raw);
    offset_bits[repeat_number] = raw;
    cycle();
    if (!aborted && !check(!$isunknown(ctrl.corrected) && ctrl.corrected == raw_value_32(raw) + correction_32(raw)))
      report($sformatf("offset conversion %0d: corrected value %0d/32, want %0d/32", repeat_number, ctrl.corrected,
                       raw_value_32(raw) + correction_32(raw)));
  endtask

  // Sub-measurement of bit i on one side: precharge, release, switch and five decisions
  task automatic sub_measurement(input int i, input int side, input int precharge_cycles, output int estimate);
    logic [9:0] lower;
    logic [4:0] picked;
    int weight_quarter;

    lower = (10'd1 << i) - 10'd1;
    if (side == 0) set_drivers(lower, ~lower, '0, '1);
    else set_drivers('0, '1, lower, ~lower);
    e_top_vcm = 1'b1;
    repeat (precharge_cycles) cycle();
    e_top_vcm = 1'b0;
    cycle();

    if (side == 0) set_drivers(10'd1 << i, ~(10'd1 << i), '0, '1);
    else set_drivers('0, '1, 10'd1 << i, ~(10'd1 << i));
    e_strobe = 1'b1;
    estimate = 0;
    weight_quarter = 16;
    for (int k = 0; k < 5; k++) begin
      cycle();
      picked[4-k] = decision;
      estimate += decision ? weight_quarter : -weight_quarter;
      weight_quarter /= 2;

      // The side whose top plate is lower takes C3, C2, C1 to Vref and then C0 to Vcm
      if (k < 3) begin
        if (decision) begin
          e_hi_n[3-k] = 1'b1;
          e_lo_n[3-k] = 1'b0;
        end else begin
          e_hi_p[3-k] = 1'b1;
          e_lo_p[3-k] = 1'b0;
        end
      end else if (k == 3) begin
        if (decision) e_lo_n[0] = 1'b0;
        else e_lo_p[0] = 1'b0;
      end
    end
    e_strobe = 1'b0;
    if (picked == 5'b11111 || picked == 5'b00000) e_overrange = 1'b1;
  endtask

  // Whole error-code phase right after the release of reset, with our own arithmetic. The
  // reset's last cycle is the first sub-measurement's cycle 0.
  task automatic calibration(input int repeats);
    int estimate, above, offset_sum;
    logic [10:0] raw;

    calibrated = 0;
    above = 0;
    for (int i = 9; i >= 4; i--) begin
      for (int side = 0; side < 2; side++) begin
        sum_side[side] = 0;
        for (int r = 0; r < repeats; r++) begin
          sub_measurement(i, side, i == 9 && side == 0 && r == 0 ? 3 : 4, estimate);
          sum_side[side] += estimate;
        end
        if (side == 0) begin
          sum_due = 1;
          sum_expected = sum_side[0];
        end
      end
      error_ref[i] = round_half_up(2.0 * (sum_side[0] - sum_side[1]) / repeats) - round_half_up(above / 2.0);
      above += error_ref[i];
      error_due = i;
      error_wait = 2;
      error_expected = error_ref[i];
    end

    // Top plates at vcm with every bottom plate at vcm for one conversion time
    e_top_vcm = 1'b1;
    set_drivers('0, '0, '0, '0);
    repeat (16) cycle();

    offset_sum = 0;
    for (int r = 0; r < repeats; r++) begin
      offset_conversion(r);
      raw = offset_bits[r];
      offset_sum += raw_value_32(raw) + correction_32(raw);
    end
    offset_ref = round_half_up(real'(offset_sum) / repeats);
    if (aborted) return;

    // The edge that ends the last offset conversion writes the offset and raises cal_done
    e_cal_done = 1'b1;
    offset_due = 1;
    calibrated = 1;
  endtask

  // Calibration results against the capacitances
  real error_tolerance, offset_tolerance;
  int code_tolerance;

  task automatic judge_calibration();
    real measured, predicted;
    logic [10:0] raw;
    $display("result %s error_codes_32 %0d %0d %0d %0d %0d %0d offset_32 %0d overrange %0d", case_name,
             error_ref[9], error_ref[8], error_ref[7], error_ref[6], error_ref[5], error_ref[4], offset_ref,
             cal_overrange);
    if (overrange_known && !check(cal_overrange === overrange_expected))
      report($sformatf("cal_overrange %b, the capacitances give %0d", cal_overrange, overrange_expected));
    if (overrange_expected) return;

    for (int i = 9; i >= 4; i--) begin
      measured = error_ref[i] / 32.0;
      if (!check(measured - true_error[i] <= error_tolerance && true_error[i] - measured <= error_tolerance))
        report($sformatf("E_%0d is %0.4f LSB, the capacitances give %0.4f", i, measured, true_error[i]));
    end
    // A shorted input on an MSB that is too large can fall into its dead band, so the offset is
    // compared with a conversion on the capacitances rather than with the comparator's offset
    raw = predicted_raw(0.0);
    predicted = (raw_value_32(raw) + correction_32(raw)) / 32.0;
    measured = offset_ref / 32.0;
    if (!check(measured - predicted <= offset_tolerance && predicted - measured <= offset_tolerance))
      report($sformatf("offset is %0.4f LSB, the capacitances give %0.4f (comparator %0.4f)", measured, predicted,
                       offset_lsb));
  endtask

  // Results kept from an undisturbed calibration
  int kept_error [4:9];
  int kept_offset;
  bit kept;

  // One conversion of a differential input (V), checked against our arithmetic and the model.
  // Its code and valid come out in the first cycle of the next conversion.
  task automatic conversion(input real differential, input bit correct);
    logic [10:0] raw;
    int value_32, shifted, expected_code, analog_code;
    real input_lsb, clipped;

    vip = vcm + differential / 2.0;
    vin = vcm - differential / 2.0;
    corr_en = correct;
    e_sample = 1'b1;
    e_valid = result_due;
    cycle();
    e_valid = 1'b0;
    repeat (3) cycle();
    e_sample = 1'b0;
    decisions(raw);
    cycle();
    if (aborted) return;

    // The corrected value before rounding and clamping, while the adder forms it in cycle 15
    value_32 = raw_value_32(raw) + correction_32(raw) - offset_ref;
    if (!check(!$isunknown(ctrl.corrected) && ctrl.corrected == value_32))
      report($sformatf("corrected value %0d/32, want %0d/32", ctrl.corrected, value_32));

    shifted = value_32 + 512 * 32;
    if (!correct) expected_code = raw[10:1];
    else if (shifted < 0) expected_code = 0;
    else if (shifted >= 1024 * 32) expected_code = 1023;
    else expected_code = shifted / 32;
    result_due = 1;
    result_raw = raw;
    result_code = 10'(expected_code);
    result_correct = correct;

    // Code that the capacitances give. The raw code saturates once input plus offset leaves the range.
    input_lsb = differential / lsb_volts;
    clipped = input_lsb + offset_lsb;
    if (clipped > 512.0) clipped = 512.0;
    if (clipped < -512.0) clipped = -512.0;
    analog_code = $rtoi($floor(clipped - offset_lsb + 512.0));
    if (analog_code < 0) analog_code = 0;
    if (analog_code > 1023) analog_code = 1023;
    $display("code %s input_lsb %0.3f corr_en %0d code_raw %0d code %0d value_32 %0d", case_name, input_lsb, correct,
             raw, expected_code, value_32);
    if (correct && !check(expected_code - analog_code <= code_tolerance && analog_code - expected_code <= code_tolerance))
      report($sformatf("code %0d for %0.3f LSB, the capacitances give %0d", expected_code, input_lsb, analog_code));
    if (noise_volts == 0.0 && !check(raw === predicted_raw(differential)))
      report($sformatf("code_raw %0d for %0.3f LSB, the capacitances give %0d", raw, input_lsb,
                       predicted_raw(differential)));
  endtask

  // The cycle after a conversion or a calibration, for the checks that fall due in it
  task automatic settle();
    if (aborted || !(result_due || offset_due)) return;
    e_sample = 1'b1;
    e_valid = result_due;
    cycle();
    e_valid = 1'b0;
  endtask

  // Reset held for some cycles, then the error-code phase
  task automatic calibrate(input int averaging, input int interrupt, input int reset_cycles);
    settle();
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cal_avg = 2'(averaging);
    vip = vcm;
    vin = vcm;
    aborted = 0;
    interrupt_at = 0;
    e_sample = 1'b0;
    e_top_vcm = 1'b1;
    e_strobe = 1'b0;
    e_valid = 1'b0;
    e_cal_done = 1'b0;
    e_overrange = 1'b0;
    // Reset leaves the drivers in bit 9's p precharge
    set_drivers(10'h1ff, 10'h200, '0, '1);
    sum_due = 0;
    error_due = 0;
    offset_due = 0;
    result_due = 0;
    repeat (reset_cycles) cycle();

    rst_n = 1'b1;
    interrupt_at = interrupt;
    change_at = pending_change_at;
    change_to = pending_change_to;
    pending_change_at = 0;
    cycles_since_release = 0;
    calibration(1 << (2 * averaging));
  endtask

  // Plan
  initial begin
    string path, word;
    int file, count, averaging, interrupt, reset_cycles, correct;
    real differential;

    vip = 0.6;
    vin = 0.6;
    error_tolerance = 0.3125;
    offset_tolerance = 0.03125;
    code_tolerance = 1;
    kept = 0;
    calibrated = 0;
    aborted = 1;

    read_config();
    if (!$value$plusargs("plan=%s", path)) $fatal(1, "no +plan=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);

    while ($fscanf(file, "%s", word) == 1) begin
      count = 1;
      if (word == "case") begin
        count = $fscanf(file, "%s", case_name);
        expectations();
      end else if (word == "error_tolerance") count = $fscanf(file, "%f", error_tolerance);
      else if (word == "offset_tolerance") count = $fscanf(file, "%f", offset_tolerance);
      else if (word == "code_tolerance") count = $fscanf(file, "%d", code_tolerance);
      else if (word == "change_avg") begin
        count = $fscanf(file, "%d %d", pending_change_at, pending_change_to);
        if (count != 2 || pending_change_at < 1 || pending_change_to < 0 || pending_change_to > 3)
          $fatal(1, "%s: bad change_avg line", path);
      end else if (word == "calibrate") begin
        count = $fscanf(file, "%d %d %d", averaging, interrupt, reset_cycles);
        if (count != 3 || averaging < 0 || averaging > 3 || reset_cycles < 1)
          $fatal(1, "%s: bad calibrate line", path);
        calibrate(averaging, interrupt, reset_cycles);
        if (calibrated && !aborted) judge_calibration();
      end else if (word == "convert") begin
        count = $fscanf(file, "%f %d", differential, correct);
        if (count != 2) $fatal(1, "%s: bad convert line", path);
        if (!calibrated || aborted) $display("info %s conversion of %g V not run after a reset", case_name, differential);
        else conversion(differential, correct != 0);
      end else if (word == "keep") begin
        if (!check(calibrated && !aborted)) report("no undisturbed calibration to keep");
        kept = 1;
        kept_offset = offset_ref;
        for (int i = 4; i <= 9; i++) kept_error[i] = error_ref[i];
      end else if (word == "same") begin
        if (!check(kept && calibrated && !aborted)) report("no calibration to compare with the kept one");
        else begin
          if (!check(kept_offset == offset_ref))
            report($sformatf("offset %0d/32 after the reset, %0d/32 undisturbed", offset_ref, kept_offset));
          for (int i = 4; i <= 9; i++)
            if (!check(kept_error[i] == error_ref[i]))
              report($sformatf("E_%0d %0d/32 after the reset, %0d/32 undisturbed", i, error_ref[i], kept_error[i]));
        end
      end else if (word == "end") begin
        settle();
        $display("case %s checks %0d failures %0d", case_name, checks, failures);
        $finish;
      end else $fatal(1, "%s: unknown command %s", path, word);
      if (count < 1) $fatal(1, "%s: %s has no value", path, word);
    end
    $fatal(1, "%s has no end line", path);
  end

endmodule
