// Register block
`timescale 1ns/1fs

module lakcap_regs (
  input  logic       clk,
  input  logic       rst,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic [3:0] band_chosen,
  input  logic [3:0] state,
  input  logic       cal_fail,
  input  logic       ref_lost,
  input  logic       gear,
  input  logic       locked,

  output logic       enable,
  output logic       hold_passive,
  output logic       band_override,
  output logic       restart,
  output logic [7:0] passive,
  output logic [7:0] multiplier,
  output logic [3:0] band
);

  // Reset codes, which must agree with lakcap/gears.py
  localparam logic [2:0] PASS_ICP = 3'd3;
  localparam logic [2:0] PASS_RX = 3'd1;
  localparam logic [1:0] PASS_CP = 2'd0;
  localparam logic [2:0] MULT_ICP = 3'd1;
  localparam logic [2:0] MULT_RX = 3'd6;
  localparam logic [1:0] MULT_CP = 2'd3;
  localparam logic [3:0] BAND_RESET = 4'd8;

  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_PASSIVE = 4'd1;
  localparam logic [3:0] ADDR_MULTIPLIER = 4'd2;
  localparam logic [3:0] ADDR_BAND = 4'd3;
  localparam logic [3:0] ADDR_STATUS = 4'd4;

  logic ref_lost_sticky;

  // Write port
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      enable <= 1'b1;
      hold_passive <= 1'b0;
      band_override <= 1'b0;
      restart <= 1'b0;
      passive <= {PASS_CP, PASS_RX, PASS_ICP};
      multiplier <= {MULT_CP, MULT_RX, MULT_ICP};
      band <= BAND_RESET;
    end else begin
      restart <= we && addr == ADDR_CTRL && wdata[3];
      if (we && addr == ADDR_CTRL) {band_override, hold_passive, enable} <= wdata[2:0];
      if (we && addr == ADDR_PASSIVE) passive <= wdata;
      if (we && addr == ADDR_MULTIPLIER) multiplier <= wdata;

      // Follow the chosen band until the override is set, so setting it freezes that band and never
      // a trial band of a running search
      if (!band_override) band <= band_chosen;
      else if (we && addr == ADDR_BAND) band <= wdata[3:0];
    end

  // Hold ref_lost until software clears it
  always_ff @(posedge clk or posedge rst)
    if (rst) ref_lost_sticky <= 1'b0;
    else if (ref_lost) ref_lost_sticky <= 1'b1;
    else if (we && addr == ADDR_STATUS && wdata[2]) ref_lost_sticky <= 1'b0;

  // Read port
  always_comb
    case (addr)
      ADDR_CTRL:       rdata = {5'd0, band_override, hold_passive, enable};
      ADDR_PASSIVE:    rdata = passive;
      ADDR_MULTIPLIER: rdata = multiplier;
      ADDR_BAND:       rdata = {4'd0, band};
      ADDR_STATUS:     rdata = {state, cal_fail, ref_lost_sticky, gear, locked};
      default:         rdata = 8'd0;
    endcase

endmodule
