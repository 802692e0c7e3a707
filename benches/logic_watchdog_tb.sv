// Watchdog case of the logic bench: coinciding clock edges
`timescale 1ns/1fs

module logic_watchdog_tb;

  // Half-divider clock-to-Q of the kit flip-flop, as in the half cell
  localparam realtime HALF_DELAY = 0.30;
  localparam realtime SKEW_STEP = 0.02;
  localparam int SKEW_POINTS = 101;
  localparam int LOCK_CYCLES = 160;
  localparam realtime DETECT_LIMIT = 70.0;

  logic       rst_n = 1'b1;
  logic       ref_clk = 1'b0, fb = 1'b0, tap = 1'b0;
  logic       clk_ref2 = 1'b0, clk_fb2 = 1'b0;
  logic       phase_bad = 1'b0, ref_miss = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       cfg_clk, locked, cp_pre, buf_en, ry_en, pump_en, park, restart;
  logic [3:0] band;
  logic [2:0] icp, rx;
  logic [1:0] cp;

  realtime    skew;
  realtime    stopped_at;
  realtime    lost_at;
  logic       running;
  int         false_flags = 0;
  int         slow_flags = 0;
  int         missed = 0;
  int         points = 0;
  realtime    worst_detect = 0.0;

  lakcap_ctrl dut (.*);

  // Halve both clocks through a flip-flop delay
  always @(posedge ref_clk) clk_ref2 <= #(HALF_DELAY) ~clk_ref2;
  always @(posedge fb) clk_fb2 <= #(HALF_DELAY) ~clk_fb2;

  // Count any ref_lost while the reference runs
  always @(posedge dut.ref_lost)
    if (running) false_flags++;
    else lost_at = $realtime;

  // Run one skew and one half-divider phase: in lock, then with the reference stopped
  task automatic run_point(input realtime offset, input bit opposite);
    skew = offset;
    rst_n = 1'b0;
    running = 1'b1;
    lost_at = 0.0;
    #50;
    clk_fb2 = opposite ? ~clk_ref2 : clk_ref2;
    #13 rst_n = 1'b1;

    for (int cycle = 0; cycle < 2 * LOCK_CYCLES; cycle++) begin
      ref_clk <= #(3.2) 1'b1;
      ref_clk <= #(6.4) 1'b0;
      fb <= #(3.2 + skew) 1'b1;
      fb <= #(6.4 + skew) 1'b0;
      tap <= #(3.2 + skew) 1'b1;
      tap <= #(4.8 + skew) 1'b0;
      tap <= #(6.4 + skew) 1'b1;
      tap <= #(8.0 + skew) 1'b0;
      #6.4;
    end

    // Stop the reference and keep the feedback running
    running = 1'b0;
    stopped_at = $realtime;
    for (int cycle = 0; cycle < 40; cycle++) begin
      #3.2 fb = 1'b1;
      #3.2 fb = 1'b0;
    end
    if (lost_at == 0.0) begin
      missed++;
      $display("watchdog missed the outage at skew %.2f ns, phase %0d", offset, opposite);
    end
    else begin
      if (lost_at - stopped_at > worst_detect) worst_detect = lost_at - stopped_at;
      if (lost_at - stopped_at > DETECT_LIMIT) slow_flags++;
    end
    points++;
  endtask

  initial begin
    for (int opposite = 0; opposite < 2; opposite++)
      for (int point = 0; point < SKEW_POINTS; point++)
        run_point((point - (SKEW_POINTS - 1) / 2) * SKEW_STEP, opposite[0]);

    $display("watchdog points %0d, skew %.2f to %.2f ns at both half-divider phases",
             points, -(SKEW_POINTS - 1) / 2 * SKEW_STEP, (SKEW_POINTS - 1) / 2 * SKEW_STEP);
    $display("watchdog false ref_lost %0d, missed %0d, slower than %.0f ns %0d, slowest %.1f ns",
             false_flags, missed, DETECT_LIMIT, slow_flags, worst_detect);
    if (false_flags == 0 && missed == 0 && slow_flags == 0)
      $display("case watchdog_skew pass");
    else
      $display("case watchdog_skew fail");
    $finish;
  end

endmodule
