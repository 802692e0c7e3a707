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

  // Bench control for a long outage with the pump gated: the tap stops and
  // fb edges are set at their extrapolated times without refinement.
  logic coast;

  // Bench control inside coast once the logic's fb-clocked state is at rest:
  // fb stops, and restarts on a rising edge after an even number of skipped
  // rising edges, so the half divider keeps its phase.
  logic silent;
  logic resync;
  longint silent_from;

  localparam integer IDLE = 0, CHECK = 1, FIRE = 2, COAST = 3;
  localparam real never = 1.0e15;

  real origin;
  longint m_next;
  integer act_kind, wake_id;
  real act_at, act_cross, sleeping_at;
  logic acting;
  real t_vco, ph, f, df;
  logic held, waiting, releasing;
  integer epoch, checks;
  longint edges;

  // time from the last commit until the phase gains delta cycles
  function real time_to(input real delta);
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

  // One thread sleeps until the next action, as in the filter
  task automatic sleeper(input real target, input integer id);
    integer n;
    logic done;
    begin
      done = 1'b0;
      for (n = 0; n < 1000000000 && !done; n = n + 1) begin
        #(target - $realtime);
        if (id != wake_id) done = 1'b1;
        else if (act_at >= never) begin
          sleeping_at = -1.0;
          done = 1'b1;
        end else begin
          if ($realtime + 0.5e-6 >= act_at) begin
            acting = 1'b1;
            act;
            acting = 1'b0;
          end
          if (id != wake_id) done = 1'b1;
          else if (act_at >= never) begin
            sleeping_at = -1.0;
            done = 1'b1;
          end else begin
            target = act_at;
            sleeping_at = target;
          end
        end
      end
    end
  endtask

  task schedule(input real target);
    begin
      target = longint'(target * 1.0e6) / 1.0e6;
      if (target < $realtime) target = $realtime;
      act_at = target;
      if (!acting && (sleeping_at < 0.0 || sleeping_at > target)) begin
        wake_id = wake_id + 1;
        sleeping_at = target;
        fork
          sleeper(target, wake_id);
        join_none
      end
    end
  endtask

  task act;
    integer r;
    begin
      act_at = never;
      if (act_kind == CHECK) begin
        checks = checks + 1;
        sample = ~sample;
      end else if (act_kind == FIRE) begin
        fire(act_cross);
        plan;
      end else if (act_kind == COAST) begin
        r = m_next % 4;
        if (r == 0) fb = 1'b1;
        if (r == 2) fb = 1'b0;
        m_next = m_next + 2;
        edges = edges + 1;
        plan;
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
      now = $realtime * 1.0e-9;
      done = held || !(f > 0.0);
      act_kind = IDLE;
      if (coast && silent) done = 1'b1;
      if (coast && resync && !done) begin
        m_next = longint'((ph - origin) / grid - 0.5) + 1;
        if (m_next % 4 != 0) m_next = m_next + 4 - m_next % 4;
        if (((m_next - silent_from - (4 - silent_from % 4) % 4) / 4) % 2 == 1) m_next = m_next + 4;
        fb = 1'b0;
        resync = 1'b0;
      end
      if (coast && !done) begin
        // Skip the tap and set fb at the predicted time, because the pump is gated
        if (m_next % 2 == 1) m_next = m_next + 1;
        tau = time_to(origin + grid * m_next - ph);
        act_kind = COAST;
        schedule((t_vco + tau + div_delay) * 1.0e9);
        done = 1'b1;
      end
      for (n = 0; n < edges_max && !done; n = n + 1) begin
        tau = time_to(origin + grid * m_next - ph);
        if (m_next % 4 == 0 && tau > exact_within && checks < checks_max) begin
          act_kind = CHECK;
          schedule((t_vco + tau) * 1.0e9);
          done = 1'b1;
        end else if (t_vco + tau <= now + 1.0e-16 || m_next % 4 == 0)
          fire(t_vco + tau);
        else begin
          act_kind = FIRE;
          act_cross = t_vco + tau;
          schedule((t_vco + tau) * 1.0e9);
          done = 1'b1;
        end
      end
      if (act_kind == IDLE) act_at = never;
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

  always @(coast) plan;

  always @(silent)
    if (silent === 1'b1) begin
      silent_from = m_next;
      plan;
    end else if (silent === 1'b0 && coast) begin
      resync = 1'b1;
      sample = ~sample;
    end

  // restart holds the divider until a reference edge after it falls
  always @(restart)
    if (restart === 1'b1) begin
      held = 1'b1;
      waiting = 1'b0;
      epoch = epoch + 1;
      act_at = never;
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
    silent = 1'b0;
    resync = 1'b0;
    silent_from = 0;
    origin = 0.0;
    m_next = 0;
    t_vco = 0.0;
    ph = 0.0;
    f = 0.0;
    df = 0.0;
    held = 1'b0;
    waiting = 1'b0;
    releasing = 1'b0;
    act_kind = IDLE;
    act_at = never;
    act_cross = 0.0;
    sleeping_at = -1.0;
    acting = 1'b0;
    wake_id = 0;
    epoch = 0;
    checks = 0;
    edges = 0;
  end
endmodule
