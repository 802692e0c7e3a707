// Fixed-gear stand-in for the control logic, for model tests whose benches force every code
`timescale 1ns/1fs

module lakcap_ctrl (
  input  logic       rst_n,
  input  logic       clk_ref2,
  input  logic       clk_fb2,
  input  logic       tap,
  input  logic       phase_bad,
  input  logic       ref_miss,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       cfg_clk,
  output logic       locked,
  output logic [3:0] band,
  output logic [2:0] icp, rx,
  output logic [1:0] cp,
  output logic       cp_pre, buf_en, ry_en, pump_en, park, restart
);
  assign reg_rdata = 8'h00;
  assign cfg_clk = clk_ref2;
  assign locked = 1'b0;
  assign band = 4'd8;
  assign icp = 3'd2;
  assign rx = 3'd2;
  assign cp = 2'd0;
  assign {cp_pre, buf_en, ry_en, pump_en, park, restart} = 6'b000100;
endmodule
