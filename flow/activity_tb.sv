// Stimulus for the routed netlist's switching activity at 1 MS/s
`timescale 1ns / 1ps

module activity_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int CONVERSIONS = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dec = 1'b0;
  logic valid, cal_done;
  logic [15:0] lfsr = 16'hace1;
  int results = 0;

  rufsar_ctrl dut (
      .clk,
      .rst_n,
      .dec,
      .corr_en(1'b1),
      .cal_avg(2'd2),
      .valid,
      .cal_done
  );

  always #HALF_PERIOD clk = ~clk;

  // Decisions from a fixed LFSR, as for a busy input. A new one settles 10 ns after the strobe rises.
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #10 dec = lfsr[0];
  end

  always @(posedge clk) if (valid === 1'b1) results <= results + 1;

  initial begin
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;

    // Calibration at K = 16 takes 2,176 cycles (136 us)
    fork
      wait (cal_done === 1'b1);
      begin
        #400_000;
        $display("activity_tb: no cal_done after 400 us");
        $fatal(1);
      end
    join_any
    disable fork;

    // Record whole conversions only, from one sampling start to the next
    wait (valid === 1'b1);
    @(posedge clk);
    repeat (15) @(posedge clk);
    results = 0;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (16 * CONVERSIONS) @(posedge clk);
    $dumpflush;
    $display("activity_tb: %0d results in %0d cycles", results, 16 * CONVERSIONS);
    if (results != CONVERSIONS) $fatal(1);
    $finish;
  end

endmodule
