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
  real up_start = 0.0, dn_start = 0.0;
  real up_fix = 0.0, dn_fix = 0.0;
  real lock_extra;
  logic on, up_alone, dn_alone, both;

  initial i_leak = cp_leak;

  function automatic real gain_of(input logic down, input integer row, input integer k);
    gain_of = down ? cp_gain_dn(row, k) : cp_gain_up(row, k);
  endfunction

  // Slopes of the smooth charge curve at the knots, as lakcap.model.pulse_knots takes them
  // The spline has no curvature at zero width and the last gain at the last knot.
  real below [0:SEGMENTS], centre [0:SEGMENTS], above [0:SEGMENTS], known [0:SEGMENTS], slope [0:SEGMENTS];

  function real knot_slope(input logic down, input integer row, input integer knot);
    integer k;
    real h0, h1, ratio;
    begin
      below[0] = 0.0;
      centre[0] = 2.0;
      above[0] = 1.0;
      known[0] = 3.0 * gain_of(down, row, 0);
      for (k = 1; k < SEGMENTS; k = k + 1) begin
        h0 = cp_width(k) - cp_width(k - 1);
        h1 = cp_width(k + 1) - cp_width(k);
        below[k] = 1.0 / h0;
        centre[k] = 2.0 / h0 + 2.0 / h1;
        above[k] = 1.0 / h1;
        known[k] = 3.0 * (gain_of(down, row, k - 1) / h0 + gain_of(down, row, k) / h1);
      end
      below[SEGMENTS] = 0.0;
      centre[SEGMENTS] = 1.0;
      above[SEGMENTS] = 0.0;
      known[SEGMENTS] = gain_of(down, row, SEGMENTS - 1);

      // eliminate downwards, then substitute back
      for (k = 1; k <= SEGMENTS; k = k + 1) begin
        ratio = below[k] / centre[k - 1];
        centre[k] = centre[k] - ratio * above[k - 1];
        known[k] = known[k] - ratio * known[k - 1];
      end
      slope[SEGMENTS] = known[SEGMENTS] / centre[SEGMENTS];
      for (k = SEGMENTS - 1; k >= 0; k = k - 1)
        slope[k] = (known[k] - above[k] * slope[k + 1]) / centre[k];
      knot_slope = slope[knot];
    end
  endfunction

  // Knot charges and slopes of both sides at the present code, in seconds of DC current
  real up_charge [0:SEGMENTS], dn_charge [0:SEGMENTS], up_slope [0:SEGMENTS], dn_slope [0:SEGMENTS];

  always @(code)
    if (^code !== 1'bx) begin : knots
      integer k;
      up_charge[0] = 0.0;
      dn_charge[0] = 0.0;
      for (k = 1; k <= SEGMENTS; k = k + 1) begin
        up_charge[k] = up_charge[k - 1] + cp_gain_up(code, k - 1) * (cp_width(k) - cp_width(k - 1));
        dn_charge[k] = dn_charge[k - 1] + cp_gain_dn(code, k - 1) * (cp_width(k) - cp_width(k - 1));
      end
      for (k = 0; k <= SEGMENTS; k = k + 1) begin
        up_slope[k] = knot_slope(1'b0, code, k);
        dn_slope[k] = knot_slope(1'b1, code, k);
      end
    end

  // Charge of a pulse alone on the spline less what the segments delivered, zero past the last knot
  function automatic real excess(input logic down, input integer row, input real width);
    integer k;
    real h, t, q0, q1, m0, m1;
    begin
      excess = 0.0;
      if (width < cp_width(SEGMENTS)) begin
        k = 0;
        while (k < SEGMENTS - 1 && width >= cp_width(k + 1)) k = k + 1;
        h = cp_width(k + 1) - cp_width(k);
        t = (width - cp_width(k)) / h;
        q0 = down ? dn_charge[k] : up_charge[k];
        q1 = down ? dn_charge[k + 1] : up_charge[k + 1];
        m0 = down ? dn_slope[k] : up_slope[k];
        m1 = down ? dn_slope[k + 1] : up_slope[k + 1];
        excess = (2.0 * t * t * t - 3.0 * t * t + 1.0) * q0 + (t * t * t - 2.0 * t * t + t) * h * m0
               + (-2.0 * t * t * t + 3.0 * t * t) * q1 + (t * t * t - t * t) * h * m1
               - (q0 + gain_of(down, row, k) * (width - cp_width(k)));
      end
    end
  endfunction

  always @* begin
    on = (en === 1'b1 && ready === 1'b1);
    up_alone = (up === 1'b1 && dn !== 1'b1);
    dn_alone = (dn === 1'b1 && up !== 1'b1);
    both = (up === 1'b1 && dn === 1'b1);
  end

  // UP alone: its gain steps through the width segments
  // A tick carries its run and segment, so a tick left over from an earlier pulse is ignored.
  always @(posedge up_alone) begin
    up_start = $realtime;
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
    dn_start = $realtime;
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

  // Add what the smooth curve gives beyond the segments when a pulse alone ends
  // The difference is spread over the overlap that follows, so it lands within the same cycle.
  always @(negedge up_alone)
    if (both && on && ^code !== 1'bx)
      up_fix = icp_up(code) * excess(1'b0, code, ($realtime - up_start) * 1.0e-9) / pfd_overlap;

  always @(negedge dn_alone)
    if (both && on && ^code !== 1'bx)
      dn_fix = icp_dn(code) * excess(1'b1, code, ($realtime - dn_start) * 1.0e-9) / pfd_overlap;

  always @(negedge both) begin
    up_fix = 0.0;
    dn_fix = 0.0;
  end

  // Both high: the lock pulses' own net charge, less the DC mismatch that the currents already carry
  always @(code)
    if (^code === 1'bx)
      lock_extra = 0.0;
    else
      lock_extra = (cp_lock_q(code) - (icp_up(code) - icp_dn(code)) * pfd_overlap) / pfd_overlap;

  always @(on, up, dn, up_alone, dn_alone, both, up_gain, dn_gain, code, lock_extra, up_fix, dn_fix) begin
    i_up = (up === 1'b1 && on) ? icp_up(code) * (up_alone ? up_gain : 1.0) : 0.0;
    i_dn = (dn === 1'b1 && on) ? icp_dn(code) * (dn_alone ? dn_gain : 1.0) : 0.0;
    if (both && on) begin
      i_up = i_up + up_fix;
      i_dn = i_dn + dn_fix;
      if (lock_extra >= 0.0)
        i_up = i_up + lock_extra;
      else
        i_dn = i_dn - lock_extra;
    end
  end
endmodule
