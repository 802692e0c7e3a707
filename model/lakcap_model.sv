// lakcap real-number model
`timescale 1ns/1fs

module lakcap_model (
  input  logic       \ref ,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       cfg_clk,
  output logic       locked,
  output logic       fb,
  output real        vctrl
);

  // between the logic and the analog blocks
  logic [3:0] band;
  logic [2:0] icp, rx;
  logic [1:0] cp;
  logic cp_pre, buf_en, ry_en, pump_en, park, restart;
  logic clk_ref2, clk_fb2, tap, phase_bad, ref_miss;

  // inside the analog top
  logic bias_ok, up, dn, sample_vco, sample_div;
  real i_up, i_dn, i_leak, vint, slope, phase, freq, dfreq;
  integer lf_stamp, vco_stamp;

  lakcap_ctrl u_ctrl (
    .rst_n(rst_n), .clk_ref2(clk_ref2), .clk_fb2(clk_fb2), .tap(tap),
    .phase_bad(phase_bad), .ref_miss(ref_miss),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .cfg_clk(cfg_clk), .locked(locked), .band(band), .icp(icp), .rx(rx), .cp(cp),
    .cp_pre(cp_pre), .buf_en(buf_en), .ry_en(ry_en), .pump_en(pump_en), .park(park),
    .restart(restart)
  );

  bias u_bias (.ready(bias_ok));

  half u_half_ref (.in(\ref ), .out(clk_ref2));
  half u_half_fb (.in(fb), .out(clk_fb2));

  pfd u_pfd (.\ref (\ref ), .fb(fb), .up(up), .dn(dn));

  lockdet u_lockdet (.up(up), .dn(dn), .fb(fb), .phase_bad(phase_bad), .ref_miss(ref_miss));

  cp u_cp (
    .up(up), .dn(dn), .en(pump_en), .ready(bias_ok), .code(icp),
    .i_up(i_up), .i_dn(i_dn), .i_leak(i_leak)
  );

  lf u_lf (
    .i_up(i_up), .i_dn(i_dn), .i_leak(i_leak), .rx_code(rx), .cp_code(cp),
    .ry_en(ry_en), .buf_en(buf_en), .cp_pre(cp_pre), .park(park), .ready(bias_ok),
    .sample_vco(sample_vco), .sample_div(sample_div),
    .vctrl(vctrl), .vint(vint), .slope(slope), .stamp(lf_stamp)
  );

  vco u_vco (
    .vctrl(vctrl), .vint(vint), .slope(slope), .lf_stamp(lf_stamp), .band(band),
    .ready(bias_ok), .phase(phase), .freq(freq), .dfreq(dfreq), .stamp(vco_stamp),
    .sample(sample_vco)
  );

  div u_div (
    .phase(phase), .freq(freq), .dfreq(dfreq), .vco_stamp(vco_stamp), .restart(restart),
    .\ref (\ref ), .fb(fb), .tap(tap), .sample(sample_div)
  );
endmodule
