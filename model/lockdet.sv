// Lock detector
`timescale 1ns/1fs

module lockdet (
  input  logic up,
  input  logic dn,
  input  logic fb,
  output logic phase_bad,
  output logic ref_miss
);
  `include "params.svh"

  real up_rise, dn_rise;
  logic dn_seen, up_seen;

  initial begin
    up_rise = -1.0;
    dn_rise = -1.0;
    dn_seen = 1'b1;
    up_seen = 1'b1;
    ref_miss = 1'b0;
  end

  assign phase_bad = ~dn_seen | ~up_seen;

  // Each pulse samples the other a threshold after its own rise. A pulse
  // that has risen since counts even if the reset has already ended it.
  task automatic sample_dn(input real rise);
    begin
      #(lockdet_lag * 1.0e9);
      dn_seen = dn || (dn_rise >= rise);
    end
  endtask

  task automatic sample_up(input real rise);
    begin
      #(lockdet_lead * 1.0e9);
      up_seen = up || (up_rise >= rise);
    end
  endtask

  always @(posedge up) begin
    up_rise = $realtime;
    fork
      sample_dn(up_rise);
    join_none
  end

  always @(posedge dn) begin
    dn_rise = $realtime;
    fork
      sample_up(dn_rise);
    join_none
  end

  // DN still set at the next fb edge means a missing reference edge
  always @(posedge fb) ref_miss <= #(half_delay * 1.0e9) dn;
endmodule
