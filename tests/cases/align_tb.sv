// Divider alignment before acquisition
`timescale 1ns/1fs

module align_tb;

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

  // Clocks as in lock; fb2 stops while div16 is held
  always #6.4 clk_ref2 = ~clk_ref2;
  initial #1.1 forever #6.4 clk_fb2 = restart ? 1'b0 : ~clk_fb2;

  // Count main cycles of each phase up to the pump start
  int restart_pulses = 0;
  int held_cycles = 0;
  int released_cycles = 0;
  int unparked_cycles = 0;
  int pump_started = 0;
  bit armed = 1'b0;

  always @(posedge clk_ref2)
    if (armed && !pump_started) begin
      if (restart === 1'b1) held_cycles++;
      else if (restart_pulses > 0) released_cycles++;
      if (park !== 1'b1) unparked_cycles++;
    end

  always @(posedge restart) if (!pump_started) restart_pulses++;
  always @(posedge pump_en) pump_started++;

  initial begin
    // Power up, then ask for acquisition in the written band with no search
    #20 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    armed = 1'b1;
    #50;
    @(negedge clk_ref2);
    reg_addr = 4'd0;
    reg_wdata = 8'b0000_0101;
    reg_we = 1'b1;
    @(negedge clk_ref2);
    reg_we = 1'b0;
    #3000;
    $display("result restart_pulses %0d", restart_pulses);
    $display("result held_cycles %0d", held_cycles);
    $display("result released_cycles %0d", released_cycles);
    $display("result unparked_cycles %0d", unparked_cycles);
    $display("result pump_started %0d", pump_started);
    $display("align test done");
    $finish;
  end

endmodule
