// Voltage-controlled oscillator
`timescale 1ns/1fs

module vco (
  input  real        vctrl,
  input  real        vint,
  input  real        slope,
  input  integer     lf_stamp,
  input  logic [3:0] band,
  input  logic       ready,
  output real        phase,
  output real        freq,
  output real        dfreq,
  output integer     stamp,
  output logic       sample
);
  `include "params.svh"

  // tuning curves, one row of five points a band, writable by benches after time zero
  real freq_table [0:79];
  real f_offset;

  logic running, running_used;
  real t_last, vint_last;
  integer band_used;
  real offset_used;

  function integer band_of(input logic [3:0] code);
    band_of = (^code === 1'bx) ? 0 : code;
  endfunction

  // Cubic Hermite through the five points with centred-difference slopes,
  // continued as straight lines outside the window
  function real curve(input integer b, input real v, input logic derivative);
    integer k;
    real x0, x1, h, s, f0, f1, m0, m1, h00, h10, h01, h11;
    begin
      if (v <= vco_volts(0) || v >= vco_volts(4)) begin
        k = (v <= vco_volts(0)) ? 0 : 4;
        m0 = end_slope(b, k);
        curve = derivative ? m0 : freq_table[b * 5 + k] + m0 * (v - vco_volts(k));
      end else begin
        k = 0;
        while (k < 3 && v > vco_volts(k + 1)) k = k + 1;
        x0 = vco_volts(k);
        x1 = vco_volts(k + 1);
        h = x1 - x0;
        s = (v - x0) / h;
        f0 = freq_table[b * 5 + k];
        f1 = freq_table[b * 5 + k + 1];
        m0 = knot_slope(b, k) * h;
        m1 = knot_slope(b, k + 1) * h;
        if (derivative)
          curve = ((6.0 * s * s - 6.0 * s) * f0 + (3.0 * s * s - 4.0 * s + 1.0) * m0
                 + (-6.0 * s * s + 6.0 * s) * f1 + (3.0 * s * s - 2.0 * s) * m1) / h;
        else begin
          h00 = 2.0 * s * s * s - 3.0 * s * s + 1.0;
          h10 = s * s * s - 2.0 * s * s + s;
          h01 = -2.0 * s * s * s + 3.0 * s * s;
          h11 = s * s * s - s * s;
          curve = h00 * f0 + h10 * m0 + h01 * f1 + h11 * m1;
        end
      end
    end
  endfunction

  function real knot_slope(input integer b, input integer k);
    integer lo, hi;
    begin
      lo = (k == 0) ? 0 : k - 1;
      hi = (k == 4) ? 4 : k + 1;
      knot_slope = (freq_table[b * 5 + hi] - freq_table[b * 5 + lo]) / (vco_volts(hi) - vco_volts(lo));
    end
  endfunction

  function real end_slope(input integer b, input integer k);
    end_slope = knot_slope(b, k);
  endfunction

  // phase over the last interval at the mean node P voltage, then the new operating point
  always @(lf_stamp) begin : commit
    real now, dt;
    now = $realtime * 1.0e-9;
    dt = now - t_last;
    if (dt > 0.0) begin
      if (running_used) phase = phase + (curve(band_used, (vint - vint_last) / dt, 1'b0) + offset_used) * dt;
      t_last = now;
      vint_last = vint;
    end
    band_used = band_of(band);
    offset_used = f_offset;
    running_used = running;
    if (running) begin
      freq = curve(band_used, vctrl, 1'b0) + offset_used;
      dfreq = curve(band_used, vctrl, 1'b1) * slope;
    end else begin
      freq = 0.0;
      dfreq = 0.0;
    end
    stamp = stamp + 1;
  end

  // a new band or offset takes effect from a commit at the time of the change
  always @(band, f_offset) sample = ~sample;

  // start oscillating after the bias and the start-up time
  always @(posedge ready) begin
    #(vco_startup * 1.0e9);
    running = 1'b1;
    sample = ~sample;
  end

  initial begin : start
    integer b, k;
    phase = 0.0;
    freq = 0.0;
    dfreq = 0.0;
    stamp = 0;
    sample = 1'b0;
    running = 1'b0;
    running_used = 1'b0;
    t_last = 0.0;
    vint_last = 0.0;
    band_used = 0;
    f_offset = 0.0;
    offset_used = 0.0;
    for (b = 0; b < 16; b = b + 1)
      for (k = 0; k < 5; k = k + 1)
        freq_table[b * 5 + k] = vco_freq(b, k);
  end
endmodule
