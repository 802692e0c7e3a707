// Closed-loop bench from preset codes and voltages
`timescale 1ns/1fs

module bench_loop;
  `include "params.svh"
  `include "bench.svh"

  localparam real period = 6.4;

  logic ref_clk, rst_n, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic cfg_clk, locked, fb;
  real vctrl;
  logic printing;
  real first_edge;

  lakcap_model dut (
    .\ref (ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .cfg_clk(cfg_clk), .locked(locked),
    .fb(fb), .vctrl(vctrl)
  );

  // reference phase offset of cycle k, ns
  function real wobble(input integer k);
    integer i;
    real sum;
    begin
      sum = 0.0;
      for (i = 0; i < tone_count; i = i + 1)
        sum = sum + tone_amp(i) * $sin(2.0 * 3.141592653589793 * tone_freq(i) * k * period * 1.0e-9 + tone_phase(i));
      wobble = sum * 1.0e9;
    end
  endfunction

  always @(posedge fb)
    if (printing) $display("fb %.6f", $realtime);

  initial begin : run
    integer k;
    real edge_at;
    ref_clk = 1'b0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    printing = 1'b0;

    // hold the gear's codes, pump off and divider held
    force dut.band = gear_band;
    force dut.icp = gear_icp;
    force dut.rx = gear_rx;
    force dut.cp = gear_cp;
    force dut.ry_en = gear_mult;
    force dut.buf_en = gear_mult;
    force dut.cp_pre = 1'b0;
    force dut.park = 1'b0;
    force dut.pump_en = 1'b0;
    force dut.restart = 1'b1;

    // wait for the bias, the oscillator and the buffer
    #((bias_startup + vco_startup + buf_enable) * 1.0e9 + 10.0);

    // preset node P, X and the buffer output, then the divider
    dut.u_lf.preset(v_start, v_start, v_start + (gear_mult ? buf_offset : 0.0));
    #0.001;
    dut.u_pfd.clear;
    force dut.restart = 1'b0;
    first_edge = $realtime + 2.0 + ((step > 0.0) ? step * 1.0e9 : 0.0);
    dut.u_div.align(first_edge);
    force dut.pump_en = 1'b1;
    $display("start %.6f", first_edge);

    // reference edges, fb late by the step
    for (k = 0; k < cycles; k = k + 1) begin
      edge_at = first_edge - step * 1.0e9 + k * period + wobble(k);
      #(edge_at - $realtime);
      ref_clk = 1'b1;
      if (k == print_from) printing = 1'b1;
      if (printing) $display("ref %0d %.6f %.9f", k, $realtime, dut.vctrl);
      #(period / 2.0);
      ref_clk = 1'b0;
    end
    #(period);
    $display("updates = %0d", dut.u_lf.updates);
    $display("builds = %0d", dut.u_lf.builds);
    $display("end");
    $finish(0);
  end
endmodule
