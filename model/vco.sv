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
  real volts [0:4];

  function real knot_slope(input integer b, input integer k);
    integer lo, hi;
    begin
      lo = (k == 0) ? 0 : k - 1;
      hi = (k == 4) ? 4 : k + 1;
      knot_slope = (freq_table[b * 5 + hi] - freq_table[b * 5 + lo]) / (volts[hi] - volts[lo]);
    end
  endfunction

  task curve(input integer b, input real v, output real f, output real slope_f);
    integer k;
    real h, s, f0, f1, m0, m1;
    begin
      if (v <= volts[0] || v >= volts[4]) begin
        k = (v <= volts[0]) ? 0 : 4;
        slope_f = knot_slope(b, k);
        f = freq_table[b * 5 + k] + slope_f * (v - volts[k]);
      end else begin
        k = (v > volts[1]) + (v > volts[2]) + (v > volts[3]);
        h = volts[k + 1] - volts[k];
        s = (v - volts[k]) / h;
        f0 = freq_table[b * 5 + k];
        f1 = freq_table[b * 5 + k + 1];
        m0 = knot_slope(b, k) * h;
        m1 = knot_slope(b, k + 1) * h;
        f = (2.0 * s * s * s - 3.0 * s * s + 1.0) * f0 + (s * s * s - 2.0 * s * s + s) * m0
          + (-2.0 * s * s * s + 3.0 * s * s) * f1 + (s * s * s - s * s) * m1;
        slope_f = ((6.0 * s * s - 6.0 * s) * (f0 - f1) + (3.0 * s * s - 4.0 * s + 1.0) * m0
                 + (3.0 * s * s - 2.0 * s) * m1) / h;
      end
    end
  endtask

  // phase over the last interval at the mean node P voltage, then the new operating point
  always @(lf_stamp) begin : commit
    real now, dt, f, slope_f;
    now = $realtime * 1.0e-9;
    dt = now - t_last;
    if (dt > 0.0) begin
      if (running_used) begin
        curve(band_used, (vint - vint_last) / dt, f, slope_f);
        phase = phase + (f + offset_used) * dt;
      end
      t_last = now;
      vint_last = vint;
    end
    band_used = band_of(band);
    offset_used = f_offset;
    running_used = running;
    if (running) begin
      curve(band_used, vctrl, f, slope_f);
      freq = f + offset_used;
      dfreq = slope_f * slope;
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
    for (k = 0; k < 5; k = k + 1) volts[k] = vco_volts(k);
    for (b = 0; b < 16; b = b + 1)
      for (k = 0; k < 5; k = k + 1)
        freq_table[b * 5 + k] = vco_freq(b, k);
  end
endmodule
