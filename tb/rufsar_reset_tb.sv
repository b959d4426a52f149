// Reset test of the controller alone: every input unknown until reset, then a seeded comparator
`timescale 1ns / 1ps

module rufsar_reset_tb;

  localparam real PERIOD = 62.5;
  localparam int OUTPUT_BITS = 3 + 40 + 10 + 11 + 3;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic dec = 1'bx;
  logic corr_en = 1'bx;
  logic [1:0] cal_avg = 2'bxx;

  logic sample, top_vcm, strobe, valid, cal_done, cal_overrange;
  logic [9:0] hi_p, lo_p, hi_n, lo_n, code;
  logic [10:0] code_raw;

  rufsar_ctrl ctrl (.*);

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {sample, top_vcm, strobe, hi_p, lo_p, hi_n, lo_n, code, code_raw, valid, cal_done, cal_overrange};

  // Output bits seen unknown at any check, each counted once
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int checks = 0;

  task automatic look();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    checks++;
  endtask

  // Checks in both halves of a cycle, since strobe follows the clock
  task automatic look_cycle();
    #(PERIOD / 4) look();
    #(PERIOD / 2) look();
  endtask

  integer seed = 20261;
  int unknown_count, reset_cycles, run_cycles;

  initial begin
    // Everything unknown for a while, then the clock starts with rst_n low
    #(3 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD / 2) clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("reset_cycles=%d", reset_cycles) || !$value$plusargs("run_cycles=%d", run_cycles))
      $fatal(1, "give +reset_cycles=N and +run_cycles=N");
    wait (clk === 1'b0);
    repeat (reset_cycles) begin
      @(posedge clk);
      look_cycle();
    end

    // Known inputs from here on, and a random comparator
    @(negedge clk);
    corr_en = 1'b1;
    cal_avg = 2'd0;
    dec = 1'b0;
    rst_n = 1'b1;
    repeat (run_cycles) begin
      @(posedge clk);
      look_cycle();
      dec = $random(seed) & 1;
    end

    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_count += unknown[i];
    if (unknown_count != 0) $display("unknown output bits %b", unknown);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
