// rufsar controller: SAR sequencer, error-code phase, code registers and serial correction.
//
// After reset we measure the six MSB errors (bits 9 down to 4, K = 4^cal_avg sub-measurements of
// the p array and then K of the n array, each a precharge, a switch and five decisions on the LSB
// side), hold the top plates at vcm for one conversion time, then make K offset conversions whose
// mean corrected value is the offset, and then convert without end. Every conversion adds or subtracts one error code a cycle as the MSB decisions come
// in, so cycle 15 only adds the raw value, the accumulator and the offset. The calibration
// registers run on a clock that is gated off from the edge that raises cal_done until the next reset.
`timescale 1ns / 1ps

module rufsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       corr_en,
    input  logic [1:0] cal_avg,
    output logic       sample,
    output logic       top_vcm,
    output logic       strobe,
    output logic [9:0] hi_p,
    output logic [9:0] lo_p,
    output logic [9:0] hi_n,
    output logic [9:0] lo_n,
    output logic [9:0] code,
    output logic [10:0] code_raw,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_overrange
);

  // Values at 1/32 LSB; residue sums at 1/4 LSB
  localparam int CODE_WIDTH = 10;
  localparam int ACC_WIDTH = 12;
  localparam int VALUE_WIDTH = 17;
  localparam int OFFSET_WIDTH = 16;
  localparam int OFFSET_SUM_WIDTH = OFFSET_WIDTH + 6;
  localparam int RESIDUE_WIDTH = 13;

  typedef enum logic [1:0] {
    MEASURE,
    SETTLE,
    OFFSET,
    CONVERT
  } phase_t;

  // Conversion group, clocked in every cycle
  phase_t phase;
  logic [3:0] step;
  logic [10:0] bits;                  // b9..b0, b(-1); bits[4:1] hold the estimation decisions
  logic strobe_enable;
  logic signed [ACC_WIDTH-1:0] correction;

  // Calibration group, on the gated clock
  logic [1:0] averaging;              // cal_avg as it was at the last edge with rst_n low
  logic [5:0] repeat_count;
  logic [2:0] bit_index;              // MSB under measurement: 9 - bit_index
  logic side_n;
  logic code_due;                     // last n sub-measurement of a bit done, its code not yet stored
  logic signed [RESIDUE_WIDTH-1:0] residue_sum;   // sum of m_p - m_n over the repeats
  logic signed [CODE_WIDTH-1:0] error_code [4:9];
  logic signed [CODE_WIDTH-1:0] error_sum;        // E of the bits stored so far
  logic signed [OFFSET_SUM_WIDTH-1:0] offset_sum;
  logic signed [OFFSET_WIDTH-1:0] offset;

  // Clock gates. The calibration group's gate is open until cal_done and whenever rst_n is low.
  // Within the conversion group the accumulator's gate is open in cycles 4 to 9 and the result
  // registers' in cycle 15, both also in reset. The strobe's gate runs on ~clk, so its latch is
  // closed while clk is low and the strobe may be high.
  logic cal_clk, correction_clk, result_clk;
  rufsar_clock_gate cal_gate (
      .clock (clk),
      .enable(~cal_done | ~rst_n),
      .gated (cal_clk)
  );
  rufsar_clock_gate correction_gate (
      .clock (clk),
      .enable(((phase == OFFSET || phase == CONVERT) && step >= 4'd4 && step <= 4'd9) | ~rst_n),
      .gated (correction_clk)
  );
  rufsar_clock_gate result_gate (
      .clock (clk),
      .enable((phase == CONVERT && step == 4'd15) | ~rst_n),
      .gated (result_clk)
  );
  rufsar_clock_gate strobe_gate (
      .clock (~clk),
      .enable(strobe_enable),
      .gated (strobe)
  );

  // Repeats
  logic [2:0] shift;
  logic [5:0] last_repeat;
  logic last_of_repeats;
  assign shift = {averaging, 1'b0};
  assign last_repeat = 6'((7'd1 << shift) - 7'd1);
  assign last_of_repeats = repeat_count == last_repeat;

  logic [3:0] msb;
  assign msb = 4'd9 - {1'b0, bit_index};

  // Estimation step: decisions at the ends of cycles 5 to 9 weigh 4, 2, 1, 0.5 and 0.25 LSB
  logic signed [RESIDUE_WIDTH-1:0] estimate_weight;
  always_comb
    case (step)
      4'd5: estimate_weight = 16;
      4'd6: estimate_weight = 8;
      4'd7: estimate_weight = 4;
      4'd8: estimate_weight = 2;
      default: estimate_weight = 1;
    endcase

  // The p sub-measurement adds its estimate and the n one subtracts it. Outside the error
  // measurements the addend is held at zero, so the adder stops switching with dec.
  logic signed [RESIDUE_WIDTH-1:0] estimate_step, residue_next;
  assign estimate_step = phase != MEASURE ? RESIDUE_WIDTH'(0) : (dec ^ side_n) ? estimate_weight : -estimate_weight;
  assign residue_next = residue_sum + estimate_step;

  // Top-down recursion, E_i = (m_p - m_n)/4 - (E_9 + ... + E_i+1)/2, both halves rounded up
  logic signed [RESIDUE_WIDTH+1:0] residue_mean;
  logic signed [CODE_WIDTH-1:0] error_new;
  assign residue_mean = ((RESIDUE_WIDTH + 2)'(residue_sum) * 2 + ((RESIDUE_WIDTH + 2)'(1) <<< shift >>> 1)) >>> shift;
  assign error_new = CODE_WIDTH'(residue_mean - ((error_sum + 1) >>> 1));

  // Error code of the MSB decided in this cycle
  logic signed [CODE_WIDTH-1:0] error_now;
  always_comb
    case (step)
      4'd4: error_now = error_code[9];
      4'd5: error_now = error_code[8];
      4'd6: error_now = error_code[7];
      4'd7: error_now = error_code[6];
      4'd8: error_now = error_code[5];
      default: error_now = error_code[4];
    endcase

  logic signed [ACC_WIDTH-1:0] correction_base, correction_next;
  assign correction_base = step == 4'd4 ? ACC_WIDTH'(0) : correction;
  assign correction_next = correction_base + (dec ? ACC_WIDTH'(error_now) : -ACC_WIDTH'(error_now));

  // Value of a conversion in cycle 15: (code_raw - 1023.5)/2 plus the correction, less the offset.
  // Its operands are held at zero in the other cycles, so the adders switch once a conversion.
  logic adding;
  logic [10:0] raw_operand;
  logic signed [ACC_WIDTH-1:0] correction_operand;
  logic signed [VALUE_WIDTH-1:0] corrected, shifted;
  assign adding = step == 4'd15;
  assign raw_operand = adding ? bits : '0;
  assign correction_operand = adding ? correction : ACC_WIDTH'(0);
  assign corrected = $signed({2'b0, raw_operand, 4'b0}) - VALUE_WIDTH'(16376) + correction_operand - offset;
  assign shifted = corrected + VALUE_WIDTH'(512 * 32);

  // Held at the sum after the offset conversions, so it stops switching with every conversion
  logic signed [OFFSET_SUM_WIDTH-1:0] offset_total;
  assign offset_total = offset_sum + (phase == OFFSET ? corrected : VALUE_WIDTH'(0));

  // Driver levels: hi = Vref, lo = ground, neither = Vcm
  task automatic set_vcm();
    hi_p <= '0;
    lo_p <= '0;
    hi_n <= '0;
    lo_n <= '0;
  endtask

  // Precharge of a sub-measurement: C_i of the side at ground, C_(i-1) to C0 at Vref, the rest at ground
  task automatic precharge(input logic [3:0] bit_number, input logic n_side);
    logic [9:0] lower;
    lower = (10'd1 << bit_number) - 10'd1;
    top_vcm <= 1'b1;
    hi_p <= n_side ? '0 : lower;
    lo_p <= n_side ? '1 : ~lower;
    hi_n <= n_side ? lower : '0;
    lo_n <= n_side ? ~lower : '1;
  endtask

  // Conversion group
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase <= MEASURE;
      step <= '0;
      bits <= '0;
      sample <= 1'b0;
      strobe_enable <= 1'b0;
      precharge(4'd9, 1'b0);
      valid <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      valid <= 1'b0;
      step <= step + 4'd1;

      case (phase)
        // Sub-measurement: precharge 0-3, release at the end of 3, switch at the end of 4,
        // C3, C2, C1 and C0 of the lower side after decisions 1 to 4, decision 5 read at the end of 9
        MEASURE:
          if (step == 4'd3) begin
            top_vcm <= 1'b0;
          end else if (step == 4'd4) begin
            strobe_enable <= 1'b1;
            if (side_n) begin
              hi_n <= 10'd1 << msb;
              lo_n <= ~(10'd1 << msb);
            end else begin
              hi_p <= 10'd1 << msb;
              lo_p <= ~(10'd1 << msb);
            end
          end else if (step >= 4'd5 && step <= 4'd7) begin
            bits[9-step] <= dec;
            if (dec) begin
              hi_n[8-step] <= 1'b1;
              lo_n[8-step] <= 1'b0;
            end else begin
              hi_p[8-step] <= 1'b1;
              lo_p[8-step] <= 1'b0;
            end
          end else if (step == 4'd8) begin
            bits[1] <= dec;
            if (dec) lo_n[0] <= 1'b0;
            else lo_p[0] <= 1'b0;
          end else if (step == 4'd9) begin
            strobe_enable <= 1'b0;
            step <= '0;
            if (!last_of_repeats) precharge(msb, side_n);
            else if (!side_n) precharge(msb, 1'b1);
            else if (msb != 4'd4) precharge(msb - 4'd1, 1'b0);
            else begin
              phase <= SETTLE;
              top_vcm <= 1'b1;
              set_vcm();
            end
          end

        // Every bottom plate returns to vcm at once here and kicks both top plates by about
        // 0.5 V, in the same direction, so the plates are held at vcm for one more conversion
        // time before the offset conversions.
        SETTLE:
          if (step == 4'd15) phase <= OFFSET;

        // Conversion: track (or precharge for an offset conversion) in 0-3, b9 in 4, C9..C1
        // switched after b9..b1, C0 after b0, b(-1) read at the end of 14, the value formed in 15
        OFFSET, CONVERT:
          if (step == 4'd3) begin
            sample <= 1'b0;
            top_vcm <= 1'b0;
            strobe_enable <= 1'b1;
          end else if (step >= 4'd4 && step <= 4'd14) begin
            bits[14-step] <= dec;
            if (step <= 4'd12) begin
              if (dec) begin
                lo_p[13-step] <= 1'b1;
                hi_n[13-step] <= 1'b1;
              end else begin
                hi_p[13-step] <= 1'b1;
                lo_n[13-step] <= 1'b1;
              end
            end else if (step == 4'd13) begin
              if (dec) lo_p[0] <= 1'b1;
              else hi_p[0] <= 1'b1;
            end else begin
              strobe_enable <= 1'b0;
              set_vcm();
            end
          end else if (step == 4'd15) begin
            if (phase == CONVERT) begin
              valid <= 1'b1;
              sample <= 1'b1;
            end else if (last_of_repeats) begin
              phase <= CONVERT;
              cal_done <= 1'b1;
              sample <= 1'b1;
            end else begin
              top_vcm <= 1'b1;
            end
          end
      endcase
    end
  end

  // Correction accumulator, one MSB a cycle
  always_ff @(posedge correction_clk)
    if (!rst_n) correction <= '0;
    else correction <= correction_next;

  // Result registers, loaded at the end of a conversion's cycle 15
  always_ff @(posedge result_clk) begin
    if (!rst_n) begin
      code <= '0;
      code_raw <= '0;
    end else begin
      code_raw <= bits;
      if (!corr_en) code <= bits[10:1];
      else if (shifted < 0) code <= '0;
      else if (shifted >= VALUE_WIDTH'(1024 * 32)) code <= 10'd1023;
      else code <= 10'(shifted >>> 5);
    end
  end

  // Calibration group
  always_ff @(posedge cal_clk) begin
    if (!rst_n) begin
      averaging <= cal_avg;
      repeat_count <= '0;
      bit_index <= '0;
      side_n <= 1'b0;
      code_due <= 1'b0;
      residue_sum <= '0;
      error_sum <= '0;
      for (int i = 4; i <= 9; i++) error_code[i] <= '0;
      offset_sum <= '0;
      offset <= '0;
      cal_overrange <= 1'b0;
    end else begin
      // A bit's code is stored at the edge after its last decision. The codes shift up as each
      // comes in, so E_9 reaches error_code[9] when E_4 is stored.
      if (code_due && step == 4'd0) begin
        code_due <= 1'b0;
        error_code[4] <= error_new;
        for (int i = 5; i <= 9; i++) error_code[i] <= error_code[i-1];
        error_sum <= error_sum + error_new;
        residue_sum <= '0;
        if (bit_index != 3'd5) bit_index <= bit_index + 3'd1;
      end

      if (phase == MEASURE && step >= 4'd5) begin
        residue_sum <= residue_next;
        if (step == 4'd9) begin
          // Five alike decisions put the residue at the end of the +-7.75 LSB range, where it may
          // have been clipped. We flag it until the next reset.
          if (&{bits[4:1], dec} || ~|{bits[4:1], dec}) cal_overrange <= 1'b1;

          repeat_count <= last_of_repeats ? '0 : repeat_count + 6'd1;
          if (last_of_repeats) begin
            side_n <= ~side_n;
            code_due <= side_n;
          end
        end
      end

      if (phase == OFFSET && step == 4'd15) begin
        offset_sum <= offset_total;
        repeat_count <= last_of_repeats ? '0 : repeat_count + 6'd1;
        if (last_of_repeats)
          offset <= OFFSET_WIDTH'((offset_total + ((OFFSET_SUM_WIDTH'(1) <<< shift) >>> 1)) >>> shift);
      end
    end
  end

endmodule


// Latch-based clock gate: the enable is taken while the clock is low. Synthesis takes the kit's
// gate cell, whose enable is timed against its clock as a gating check.
module rufsar_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clock),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;
  always_latch if (!clock) enable_latched = enable;
  assign gated = clock & enable_latched;
`endif

endmodule
