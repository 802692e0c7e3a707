// Pump charge of one-sided pulses, each followed by the lock overlap
`timescale 1ns/1fs

module cp_charge_tb;
  `include "params.svh"

  logic up = 1'b0, dn = 1'b0, en = 1'b1, ready = 1'b1;
  logic [2:0] code;
  real i_up, i_dn, i_leak;
  real charge = 0.0, last_t = 0.0, last_i = 0.0;
  real widths [0:2];
  integer k;

  cp dut (.up(up), .dn(dn), .en(en), .ready(ready), .code(code), .i_up(i_up), .i_dn(i_dn), .i_leak(i_leak));

  // integrate the net current between its changes
  always @(i_up, i_dn) begin
    charge = charge + last_i * ($realtime - last_t) * 1.0e-9;
    last_t = $realtime;
    last_i = i_up - i_dn;
  end

  task pulse(input logic down, input real width_ns);
    begin
      charge = 0.0;
      if (down) dn = 1'b1;
      else up = 1'b1;
      #(width_ns);
      up = 1'b1;
      dn = 1'b1;
      #(pfd_overlap * 1.0e9);
      up = 1'b0;
      dn = 1'b0;
      #5.0;
    end
  endtask

  // each side at three widths, less the lock cycle's own charge
  initial begin
    widths[0] = 0.010;
    widths[1] = 0.025;
    widths[2] = 0.100;

    // set the code after time zero, so the pump sees it change
    #1.0 code = 3'd2;
    #5.0;
    for (k = 0; k < 3; k = k + 1) begin
      pulse(1'b0, widths[k]);
      $display("up%0d = %0.9e", k, charge - cp_lock_q(2));
      pulse(1'b1, widths[k]);
      $display("dn%0d = %0.9e", k, cp_lock_q(2) - charge);
    end
    $display("end");
    $finish(0);
  end
endmodule
