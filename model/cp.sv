// Charge pump
`timescale 1ns/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       ready,
  input  logic [2:0] code,
  output real        i_up,
  output real        i_dn,
  output real        i_leak
);
  `include "params.svh"

  // cp_width holds four points, so three segments
  localparam integer SEGMENTS = 3;

  integer up_run = 0, dn_run = 0;
  integer up_seg = 0, dn_seg = 0;
  integer up_tick = -1, dn_tick = -1;
  real up_gain = 1.0, dn_gain = 1.0;
  real lock_extra;
  logic on, up_alone, dn_alone, both;

  initial i_leak = cp_leak;

  always @* begin
    on = (en === 1'b1 && ready === 1'b1);
    up_alone = (up === 1'b1 && dn !== 1'b1);
    dn_alone = (dn === 1'b1 && up !== 1'b1);
    both = (up === 1'b1 && dn === 1'b1);
  end

  // UP alone: its gain steps through the width segments
  // A tick carries its run and segment, so a tick left over from an earlier pulse is ignored.
  always @(posedge up_alone) begin
    up_run = up_run + 1;
    up_seg = 0;
    up_gain = (^code === 1'bx) ? 1.0 : cp_gain_up(code, 0);
    up_tick <= #((cp_width(1) - cp_width(0)) * 1.0e9) up_run * SEGMENTS;
  end

  always @(up_tick)
    if (up_alone && ^code !== 1'bx && up_tick == up_run * SEGMENTS + up_seg && up_seg < SEGMENTS - 1) begin
      up_seg = up_seg + 1;
      up_gain = cp_gain_up(code, up_seg);
      if (up_seg < SEGMENTS - 1)
        up_tick <= #((cp_width(up_seg + 1) - cp_width(up_seg)) * 1.0e9) up_run * SEGMENTS + up_seg;
    end

  // DN alone, the same way
  always @(posedge dn_alone) begin
    dn_run = dn_run + 1;
    dn_seg = 0;
    dn_gain = (^code === 1'bx) ? 1.0 : cp_gain_dn(code, 0);
    dn_tick <= #((cp_width(1) - cp_width(0)) * 1.0e9) dn_run * SEGMENTS;
  end

  always @(dn_tick)
    if (dn_alone && ^code !== 1'bx && dn_tick == dn_run * SEGMENTS + dn_seg && dn_seg < SEGMENTS - 1) begin
      dn_seg = dn_seg + 1;
      dn_gain = cp_gain_dn(code, dn_seg);
      if (dn_seg < SEGMENTS - 1)
        dn_tick <= #((cp_width(dn_seg + 1) - cp_width(dn_seg)) * 1.0e9) dn_run * SEGMENTS + dn_seg;
    end

  // Both high: the lock pulses' own net charge, less the DC mismatch that the currents already carry
  always @(code)
    if (^code === 1'bx)
      lock_extra = 0.0;
    else
      lock_extra = (cp_lock_q(code) - (icp_up(code) - icp_dn(code)) * pfd_overlap) / pfd_overlap;

  always @(on, up, dn, up_alone, dn_alone, both, up_gain, dn_gain, code, lock_extra) begin
    i_up = (up === 1'b1 && on) ? icp_up(code) * (up_alone ? up_gain : 1.0) : 0.0;
    i_dn = (dn === 1'b1 && on) ? icp_dn(code) * (dn_alone ? dn_gain : 1.0) : 0.0;
    if (both && on) begin
      if (lock_extra >= 0.0)
        i_up = i_up + lock_extra;
      else
        i_dn = i_dn - lock_extra;
    end
  end
endmodule
