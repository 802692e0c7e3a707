// Reset test of the control logic
`timescale 1ns/1fs

module reset_tb;

  logic       rst_n = 1'b0;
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

  // Clocks as in lock, with clk_fb2 a little behind clk_ref2
  always #6.4 clk_ref2 = ~clk_ref2;
  initial #1.1 forever #6.4 clk_fb2 = ~clk_fb2;
  always #1.6 tap = ~tap;

  // Report every output, with the read port at each address
  task automatic report(input string when);
    $display("check %s", when);
    $display("output reg_rdata %b", reg_rdata);
    $display("output cfg_clk %b", cfg_clk);
    $display("output locked %b", locked);
    $display("output band %b", band);
    $display("output icp %b", icp);
    $display("output rx %b", rx);
    $display("output cp %b", cp);
    $display("output cp_pre %b", cp_pre);
    $display("output buf_en %b", buf_en);
    $display("output ry_en %b", ry_en);
    $display("output pump_en %b", pump_en);
    $display("output park %b", park);
    $display("output restart %b", restart);
  endtask

  initial begin
    #200 rst_n = 1'b1;
    #100;
    for (int address = 0; address < 16; address++) begin
      @(negedge clk_ref2) reg_addr = address[3:0];
      #1 report($sformatf("address %0d", address));
    end
    #1000 report("after 1.3 us");
    $display("reset test done");
    $finish;
  end

endmodule
