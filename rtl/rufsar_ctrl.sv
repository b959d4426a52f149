// rufsar controller: SAR sequencer, error-code phase, code registers and correcting adder.
//
// After reset we run the error-code phase once: K = 4^cal_avg offset conversions with the
// top plates precharged to Vcm, then for each MSB (9 down to 4) K sub-measurements of the
// p array and K of the n array, each a precharge, a switch and five decisions on the LSB side.
// The error codes come out top-down at 1/32 LSB, the offset conversions' mean corrected value
// becomes the offset, and then we convert without end, raising valid for one cycle a result.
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

  // Fixed-point values are in 1/32 LSB
  localparam int FRAC = 5;
  localparam int WIDTH = 18;

  typedef enum logic [2:0] {
    OFFSET,
    MEASURE,
    SETTLE_OS,
    CONVERT
  } phase_t;

  phase_t phase;
  logic [3:0] step;
  logic [6:0] repeat_count;
  logic [2:0] bit_index;      // MSB under measurement: 9 - bit_index
  logic       side_n;         // sub-measurement of the n array
  logic [10:0] bits;          // b9..b0, b(-1) of the conversion under way

  // Running sums of the error-code phase
  logic signed [11:0] sum_p, sum_n;                 // m in 1/4 LSB, summed over the repeats
  logic signed [WIDTH-1:0] error_code [4:9];
  logic signed [WIDTH-1:0] error_sum;               // E of the bits above the one under measurement
  logic signed [WIDTH+6:0] offset_sum;              // corrected offset conversions, summed
  logic [6:0] ones [4:9];                           // offset conversions with b_i = 1
  logic signed [WIDTH-1:0] offset;

  logic [6:0] repeats;
  assign repeats = 7'd1 << (2 * cal_avg);

  localparam logic signed [WIDTH-1:0] MIDSCALE = 512 <<< FRAC;
  localparam logic signed [WIDTH-1:0] CODE_TOP = 1024 <<< FRAC;

  logic [2:0] shift;
  assign shift = {cal_avg, 1'b0};

  logic strobe_enable;
  // The strobe is high in the low half of a decision cycle. strobe_enable changes just after
  // the rising edge, while clk is high, so the gate cannot glitch.
  assign strobe = strobe_enable & ~clk;

  // Raw value of a conversion, (code_raw - 1023.5)/2 LSB
  function automatic logic signed [WIDTH-1:0] raw_value(input logic [10:0] raw);
    raw_value = $signed({{(WIDTH - 15) {1'b0}}, raw, 4'b0}) - $signed(WIDTH'(16376));
  endfunction

  // Correction sum of (2 b_i - 1) E_i
  function automatic logic signed [WIDTH-1:0] correction(input logic [10:0] raw);
    logic signed [WIDTH-1:0] total;
    total = '0;
    for (int i = 4; i <= 9; i++) total += raw[i+1] ? error_code[i] : -error_code[i];
    return total;
  endfunction

  // Estimation decision weights in 1/4 LSB: C3, C2, C1, C0 to Vcm, last decision
  function automatic logic signed [5:0] estimate(input logic [4:0] decisions);
    logic signed [5:0] total;
    total = '0;
    for (int k = 0; k < 5; k++) total += decisions[4-k] ? 6'sd16 >>> k : -(6'sd16 >>> k);
    return total;
  endfunction

  logic [4:1] estimate_bits;
  logic signed [WIDTH-1:0] conversion_value;
  logic signed [WIDTH-1:0] corrected, shifted;
  logic [10:0] final_bits;
  assign final_bits = {bits[10:1], dec};
  assign conversion_value = raw_value(final_bits) + correction(final_bits);
  assign corrected = conversion_value - offset;
  assign shifted = corrected + MIDSCALE;

  // Error code of the bit under measurement, from the summed residues
  logic signed [WIDTH-1:0] residue_mean, error_now;
  logic signed [11:0] sum_n_final;
  assign sum_n_final = sum_n + estimate({estimate_bits[4:1], dec});
  assign residue_mean = (WIDTH'(sum_p - sum_n_final) * 2 + $signed({1'b0, repeats >> 1})) >>> shift;
  assign error_now = residue_mean - ((error_sum + 1) >>> 1);

  // Driver levels: hi = Vref, lo = ground, neither = Vcm
  task automatic set_vcm();
    hi_p <= '0;
    lo_p <= '0;
    hi_n <= '0;
    lo_n <= '0;
  endtask

  logic [3:0] msb;
  assign msb = 4'd9 - {1'b0, bit_index};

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

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase <= OFFSET;
      step <= '0;
      repeat_count <= '0;
      bit_index <= '0;
      side_n <= 1'b0;
      bits <= '0;
      estimate_bits <= '0;
      sum_p <= '0;
      sum_n <= '0;
      error_sum <= '0;
      offset_sum <= '0;
      offset <= '0;
      for (int i = 4; i <= 9; i++) begin
        error_code[i] <= '0;
        ones[i] <= '0;
      end
      sample <= 1'b0;
      top_vcm <= 1'b1;
      strobe_enable <= 1'b0;
      set_vcm();
      code <= '0;
      code_raw <= '0;
      valid <= 1'b0;
      cal_done <= 1'b0;
      cal_overrange <= 1'b0;
    end else begin
      valid <= 1'b0;
      step <= step + 4'd1;

      case (phase)
        // Conversion: track in 0-3, b9 in 4, C9..C1 switched after b9..b1, C0 after b0,
        // b(-1) read at the end of 14. The offset conversions precharge with top_vcm instead.
        OFFSET, CONVERT:
          if (step == 4'd3) begin
            sample <= 1'b0;
            top_vcm <= 1'b0;
            strobe_enable <= 1'b1;
          end else if (step >= 4'd4 && step <= 4'd12) begin
            bits[14-step] <= dec;
            if (dec) begin
              lo_p[13-step] <= 1'b1;
              hi_n[13-step] <= 1'b1;
            end else begin
              hi_p[13-step] <= 1'b1;
              lo_n[13-step] <= 1'b1;
            end
          end else if (step == 4'd13) begin
            bits[1] <= dec;
            if (dec) lo_p[0] <= 1'b1;
            else hi_p[0] <= 1'b1;
          end else if (step == 4'd14) begin
            strobe_enable <= 1'b0;
            set_vcm();
            bits <= '0;
            if (phase == CONVERT) begin
              code_raw <= final_bits;
              valid <= 1'b1;
              if (!corr_en) code <= final_bits[10:1];
              else if (shifted < 0) code <= '0;
              else if (shifted >= CODE_TOP) code <= 10'd1023;
              else code <= 10'(shifted >>> FRAC);
            end else begin
              offset_sum <= offset_sum + raw_value(final_bits);
              for (int i = 4; i <= 9; i++) ones[i] <= ones[i] + 7'(final_bits[i+1]);
              step <= '0;
              if (repeat_count + 7'd1 == repeats) begin
                repeat_count <= '0;
                phase <= MEASURE;
                precharge(4'd9, 1'b0);
              end else begin
                repeat_count <= repeat_count + 7'd1;
                top_vcm <= 1'b1;
              end
            end
          end else if (step == 4'd15) begin
            sample <= 1'b1;
          end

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
            estimate_bits[9-step] <= dec;
            if (dec) begin
              hi_n[8-step] <= 1'b1;
              lo_n[8-step] <= 1'b0;
            end else begin
              hi_p[8-step] <= 1'b1;
              lo_p[8-step] <= 1'b0;
            end
          end else if (step == 4'd8) begin
            estimate_bits[1] <= dec;
            if (dec) lo_n[0] <= 1'b0;
            else lo_p[0] <= 1'b0;
          end else if (step == 4'd9) begin
            strobe_enable <= 1'b0;
            step <= '0;

            // Five alike decisions put the residue at the end of the +-7.75 LSB range, where it may
            // have been clipped. We flag it until the next reset.
            if (&{estimate_bits[4:1], dec} || ~|{estimate_bits[4:1], dec}) cal_overrange <= 1'b1;

            if (side_n) sum_n <= sum_n_final;
            else sum_p <= sum_p + estimate({estimate_bits[4:1], dec});
            if (repeat_count + 7'd1 != repeats) begin
              repeat_count <= repeat_count + 7'd1;
              precharge(msb, side_n);
            end else if (!side_n) begin
              repeat_count <= '0;
              side_n <= 1'b1;
              precharge(msb, 1'b1);
            end else begin
              repeat_count <= '0;
              side_n <= 1'b0;
              error_code[msb] <= error_now;
              error_sum <= error_sum + error_now;
              sum_p <= '0;
              sum_n <= '0;
              bit_index <= bit_index + 3'd1;
              if (msb == 4'd4) begin
                phase <= SETTLE_OS;
                top_vcm <= 1'b0;
                set_vcm();
              end else begin
                precharge(msb - 4'd1, 1'b0);
              end
            end
          end

        // Offset: the offset conversions' mean corrected value, E_i added one bit a cycle
        SETTLE_OS:
          if (step <= 4'd5) begin
            offset_sum <= offset_sum + error_code[9-step] * $signed({1'b0, ones[9-step], 1'b0} - {2'b0, repeats});
          end else if (step == 4'd6) begin
            offset <= WIDTH'((offset_sum + $signed({1'b0, repeats >> 1})) >>> shift);
            cal_done <= 1'b1;
          end else if (step == 4'd15) begin
            phase <= CONVERT;
            sample <= 1'b1;
          end

        default: phase <= OFFSET;
      endcase
    end
  end

endmodule
