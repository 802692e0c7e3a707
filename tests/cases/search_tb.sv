// Band search between two bands near equal distance
`timescale 1ns/1fs

module search_tb;

  localparam real F_TARGET = 5.0e9;
  localparam real STEP_HZ = 40.1e6;
  localparam real T_MAIN = 12.8;

  logic       rst_n = 1'b1;
  logic       clk_ref2 = 1'b0;
  logic       clk_fb2 = 1'b0;
  logic       tap = 1'b0;
  logic       phase_bad = 1'b0;
  logic       ref_miss = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic       cfg_clk, locked;
  logic [3:0] band;
  logic [2:0] icp, rx;
  logic [1:0] cp;
  logic       cp_pre, buf_en, ry_en, pump_en, park, restart;

  lakcap_ctrl dut (.*);

  // Bands a step apart, the target above band 6 by band6_hz
  real band6_hz;

  function automatic real band_hz(input logic [3:0] code);
    return F_TARGET + band6_hz - (real'(code) - 6.0) * STEP_HZ;
  endfunction

  always #6.4 clk_ref2 = ~clk_ref2;
  always #6.4 clk_fb2 = ~clk_fb2;

  // Tap at f/16, paused before each search to move its phase
  real pause = 0.0;
  initial forever begin
    if (pause > 0.0) begin
      #(pause);
      pause = 0.0;
    end
    #(8.0e9 / band_hz(band)) tap = ~tap;
  end

  task automatic search(input real above, input int phase);
    band6_hz = above;
    pause = 0.4 * phase;
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    @(posedge dut.search_done);
    @(negedge clk_ref2);
    $display("result above=%0.0f phase=%0d kept=%0d cal_fail=%0b weighted=%0d expected=%0.1f", above / 1.0e3, phase,
             dut.search_band, dut.search_cal_fail, dut.u_search.trial_count,
             band_hz(4'd7) / 16.0 * T_MAIN * 1.0e-9 * 128.0 * 32.0);
  endtask

  // Run both orders at eight tap phases
  initial begin
    for (int phase = 0; phase < 8; phase++) begin
      search(16.6e6, phase);
      search(23.5e6, phase);
    end
    $display("search test done");
    $finish;
  end

endmodule
