// Feedback divider, divide by 32 with a tap at f_vco/16
`timescale 1ns/1fs

module div (
  input  real    phase,
  input  real    freq,
  input  real    dfreq,
  input  integer vco_stamp,
  input  logic   restart,
  input  logic   \ref ,
  output logic   fb,
  output logic   tap,
  output logic   sample
);
  `include "params.svh"

  // Edges fall on a grid of eight oscillator cycles from the origin: tap
  // toggles at every point, fb rises every fourth and falls two later.
  localparam real grid = 8.0;
  localparam real exact_within = 20.0e-12;
  localparam integer checks_max = 4;
  localparam integer edges_max = 64;

  // bench control: during a long outage, skip the tap and the fb refinement
  logic coast;

  real origin;
  longint m_next;
  real t_vco, ph, f, df;
  logic held, waiting, releasing;
  integer generation, epoch, checks;
  longint edges;

  // time from the last commit until the phase gains delta cycles
  function automatic real time_to(input real delta);
    real disc;
    begin
      if (delta <= 0.0) time_to = delta / f;
      else begin
        disc = f * f + 2.0 * df * delta;
        time_to = (disc > 0.0) ? 2.0 * delta / (f + $sqrt(disc)) : delta / f;
      end
    end
  endfunction

  task automatic emit(input real delay, input logic rising_fb, input logic falling_fb,
                      input logic tap_value, input logic tap_moves, input integer e);
    begin
      #(delay);
      if (e == epoch) begin
        if (tap_moves) tap = tap_value;
        if (rising_fb) fb = 1'b1;
        if (falling_fb) fb = 1'b0;
      end
    end
  endtask

  // edges for grid point m, whose crossing was at t_cross seconds
  task fire(input real t_cross);
    real delay;
    integer r;
    begin
      delay = (t_cross + div_delay) * 1.0e9 - $realtime;
      if (delay < 0.0) delay = 0.0;
      r = m_next % 4;
      fork
        emit(delay, r == 0, r == 2, r % 2 == 0, !coast, epoch);
      join_none
      m_next = m_next + 1;
      checks = 0;
      edges = edges + 1;
    end
  endtask

  task automatic wake(input real delay, input logic check, input real t_cross, input integer g);
    begin
      #(delay);
      if (g == generation) begin
        if (check) begin
          checks = checks + 1;
          sample = ~sample;
        end else begin
          fire(t_cross);
          plan;
        end
      end
    end
  endtask

  // schedule the next grid crossing from the last commit. A rising fb edge is
  // placed by committing at the predicted time and predicting once more.
  task plan;
    real tau, now;
    integer n;
    logic done;
    begin
      generation = generation + 1;
      now = $realtime * 1.0e-9;
      done = held || !(f > 0.0);
      for (n = 0; n < edges_max && !done; n = n + 1) begin
        tau = time_to(origin + grid * m_next - ph);
        if (m_next % 4 == 0 && !coast && tau > exact_within && checks < checks_max) begin
          fork
            wake((t_vco + tau - now) * 1.0e9, 1'b1, 0.0, generation);
          join_none
          done = 1'b1;
        end else if (t_vco + tau <= now + 1.0e-16 || (m_next % 4 == 0 && !coast))
          fire(t_vco + tau);
        else begin
          fork
            wake((t_vco + tau - now) * 1.0e9, 1'b0, t_vco + tau, generation);
          join_none
          done = 1'b1;
        end
      end
    end
  endtask

  always @(vco_stamp) begin
    t_vco = $realtime * 1.0e-9;
    ph = phase;
    f = freq;
    df = dfreq;
    if (releasing) begin
      origin = ph + f * (restart_delay - div_delay);
      m_next = 0;
      releasing = 1'b0;
      held = 1'b0;
    end
    plan;
  end

  // restart holds the divider until a reference edge after it falls
  always @(restart)
    if (restart === 1'b1) begin
      held = 1'b1;
      waiting = 1'b0;
      epoch = epoch + 1;
      generation = generation + 1;
      fb = 1'b0;
      tap = 1'b0;
    end else if (held)
      waiting = 1'b1;

  always @(posedge \ref )
    if (waiting) begin
      waiting = 1'b0;
      releasing = 1'b1;
      sample = ~sample;
    end

  // place the next rising fb edge at t_fb ns, for benches that start in lock
  task align(input real t_fb);
    begin
      held = 1'b0;
      waiting = 1'b0;
      releasing = 1'b0;
      epoch = epoch + 1;
      fb = 1'b0;
      tap = 1'b0;
      origin = ph + f * (t_fb * 1.0e-9 - div_delay - t_vco);
      m_next = 0;
      checks = 0;
      plan;
    end
  endtask

  initial begin
    fb = 1'b0;
    tap = 1'b0;
    sample = 1'b0;
    coast = 1'b0;
    origin = 0.0;
    m_next = 0;
    t_vco = 0.0;
    ph = 0.0;
    f = 0.0;
    df = 0.0;
    held = 1'b0;
    waiting = 1'b0;
    releasing = 1'b0;
    generation = 0;
    epoch = 0;
    checks = 0;
    edges = 0;
  end
endmodule
