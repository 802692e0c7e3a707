// lakcap control logic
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

  logic       rst_main;
  logic       rst_fb2;
  logic       ref_lost;
  logic       ref_lost_main;
  logic       ref_lost_seen;
  logic       park_outage;
  logic       ack;
  logic       bad;
  logic       miss;
  logic       lost;
  logic [9:0] tap_gray;
  logic [9:0] tap_gray_main;

  logic       enable, hold_passive, band_override, restart_request;
  logic [7:0] passive, multiplier;
  logic [3:0] band_register;
  logic [3:0] state;
  logic       cal_fail;
  logic       lock_enable;
  logic       search_start, search_done, search_cal_fail;
  logic [3:0] search_band;
  logic [3:0] band_chosen;
  logic       pump_on, buf_on, ry_on, park_on;

  assign cfg_clk = clk_ref2;

  // Resets, asserted at once and released on each domain's clock
  lakcap_sync_set u_rst_main (.clk(clk_ref2), .set(~rst_n), .q(rst_main));
  lakcap_sync_set u_rst_fb2 (.clk(clk_fb2), .set(~rst_n), .q(rst_fb2));

  // Reference watchdog in the clk_fb2 domain, cleared by the acknowledgement with div16 held
  lakcap_watchdog u_watchdog (
    .clk_ref2(clk_ref2), .rst_ref(rst_main), .clk_fb2(clk_fb2), .clear(rst_fb2 | ack),
    .ref_lost(ref_lost), .park(park_outage)
  );

  // Set at once, so the first main edge after the return sees it
  lakcap_sync_set u_ref_lost (.clk(clk_ref2), .set(ref_lost | ~rst_n), .q(ref_lost_main));
  lakcap_sync u_ref_lost_seen (.clk(clk_ref2), .rst(rst_main), .d(ref_lost_main), .q(ref_lost_seen));

  // Detector flags
  lakcap_catch u_bad (.clk(clk_ref2), .rst(rst_main), .d(phase_bad), .q(bad));
  lakcap_catch u_miss (.clk(clk_ref2), .rst(rst_main), .d(ref_miss), .q(miss));

  // Search count
  lakcap_tap_count u_tap (.tap(tap), .rst_n(rst_n), .gray(tap_gray));
  lakcap_sync #(.WIDTH(10)) u_tap_sync (.clk(clk_ref2), .rst(rst_main), .d(tap_gray), .q(tap_gray_main));

  lakcap_search u_search (
    .clk(clk_ref2), .rst(rst_main), .start(search_start), .tap_gray(tap_gray_main),
    .band(search_band), .done(search_done), .cal_fail(search_cal_fail)
  );

  lakcap_lock u_lock (
    .clk(clk_ref2), .clear(rst_main | ref_lost_main), .enable(lock_enable), .bad(bad),
    .locked(locked), .lost(lost)
  );

  lakcap_regs u_regs (
    .clk(clk_ref2), .rst(rst_main), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .band_chosen(band_chosen), .state(state), .cal_fail(cal_fail), .ref_lost(ref_lost_main), .gear(ry_on),
    .locked(locked), .enable(enable), .hold_passive(hold_passive), .band_override(band_override),
    .restart(restart_request), .passive(passive), .multiplier(multiplier), .band(band_register)
  );

  lakcap_seq u_seq (
    .clk(clk_ref2), .rst(rst_main),
    .enable(enable), .hold_passive(hold_passive), .band_override(band_override),
    .restart_request(restart_request), .band_register(band_register),
    .passive(passive), .multiplier(multiplier),
    .ref_lost(ref_lost_seen), .miss(miss), .locked(locked), .lost(lost),
    .search_start(search_start), .search_done(search_done), .search_band(search_band),
    .search_cal_fail(search_cal_fail),
    .state(state), .cal_fail(cal_fail), .lock_enable(lock_enable), .ack(ack),
    .band_chosen(band_chosen), .band(band), .icp(icp), .rx(rx), .cp(cp), .cp_pre(cp_pre),
    .buf_en(buf_on), .ry_en(ry_on), .pump_en(pump_on), .park(park_on), .restart(restart)
  );

  // Gate the loop directly, because the main clock stops with the reference
  assign pump_en = pump_on & ~ref_miss & ~ref_lost_main;
  assign buf_en = buf_on & ~ref_lost_main;
  assign ry_en = ry_on & ~ref_lost_main;
  assign park = park_on | park_outage;

endmodule
