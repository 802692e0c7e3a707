// Loop filter and capacitor-multiplier buffer
`timescale 1ns/1fs

module lf (
  input  real        i_up,
  input  real        i_dn,
  input  real        i_leak,
  input  logic [2:0] rx_code,
  input  logic [1:0] cp_code,
  input  logic       ry_en,
  input  logic       buf_en,
  input  logic       cp_pre,
  input  logic       park,
  input  logic       ready,
  input  logic       sample_vco,
  input  logic       sample_div,
  output real        vctrl,
  output real        vint,
  output real        slope,
  output integer     stamp
);
  `include "params.svh"

  // The pump gives its full current between the knees and loses it linearly
  // over the last 0.25 V, as a conductance towards a point 0.1 V from the rail.
  localparam real knee = 0.35;
  localparam real rail_gap = 0.1;

  // buffer output with the buffer off: RY end switches and wire
  localparam real c_bo = 50.0e-15;

  // node P capacitance is taken at the centre of 20 mV bins
  localparam real cbin_width = 0.02;
  localparam real cbin_hysteresis = 0.004;

  // Sub-steps keep node P within 50 mV between commits, so the oscillator's
  // linearised tuning and the bins stay accurate, and never last over 1 us,
  // so a bench that rewrites the tuning table is seen within 1 us.
  localparam real dv_step = 0.05;
  localparam real step_max = 1.0e-6;
  localparam real step_min = 20.0e-12;
  localparam longint updates_max = 64'd100000000;

  // tables of exp(A t) for t = d * 16^level fs, one slot a network. A pull-in from
  // a large phase error crosses more node P bins and pump states than 16 slots hold,
  // and the tables would then be rebuilt on every pass.
  localparam integer SLOTS = 64;
  localparam integer LEVELS = 10;
  localparam integer W = 24;

  // state: node P, node X, buffer output, integral of node P, input current, 1
  real vp, vx, vb, vi, iin;
  real seg_v [0:1];
  longint t_fs, t_update;

  // applied configuration
  logic [1:0] seg_p, seg_b;
  logic ry_on, buf_on, park_on, buf_req;
  integer cbin;
  real cp_tot, cb_tot;
  real am [0:W-1];
  longint buf_ready_fs;
  integer slot;
  logic slot_ok;

  // table store
  real slot_a [0:SLOTS*W-1];
  longint slot_used [0:SLOTS-1];
  logic slot_full [0:SLOTS-1];
  integer d_levels [0:SLOTS-1];
  real dmat [0:SLOTS*LEVELS*W-1];
  logic built [0:SLOTS*LEVELS*16-1];
  real tab [0:SLOTS*LEVELS*16*W-1];
  real sa [0:W-1];
  real sb [0:W-1];
  real sc [0:W-1];

  integer wake_id;
  longint wake_at, wake_thread_at;
  logic acting;
  longint updates, builds, lookups;

  // inputs as last applied
  real last_up, last_dn, last_leak;
  logic [9:0] last_controls;
  logic last_up_sat, last_dn_sat;

  function longint now_fs();
    now_fs = longint'($realtime * 1.0e6);
  endfunction

  function real seg_c(input integer index);
    seg_c = cp_seg(index);
  endfunction

  // node P capacitance, bank off, quadratic through 0.4, 0.9 and 1.4 V
  function real cnode_at(input real v);
    real u;
    begin
      u = (v < 0.4) ? 0.4 : (v > 1.4) ? 1.4 : v;
      cnode_at = cnode(0) * (u - 0.9) * (u - 1.4) / 0.5
               - cnode(1) * (u - 0.4) * (u - 1.4) / 0.25
               + cnode(2) * (u - 0.4) * (u - 0.9) / 0.5;
    end
  endfunction

  function integer code_of(input logic [2:0] code);
    code_of = (^code === 1'bx) ? 0 : code;
  endfunction

  // Affine 4x6 matrices stand for 6x6 ones whose last two rows are those of
  // the identity. sc = sa * sb.
  task product;
    integer i, j, b;
    begin
      for (i = 0; i < 4; i = i + 1) begin
        b = i * 6;
        for (j = 0; j < 6; j = j + 1)
          sc[b + j] = sa[b] * sb[j] + sa[b + 1] * sb[6 + j] + sa[b + 2] * sb[12 + j]
                    + sa[b + 3] * sb[18 + j] + ((j >= 4) ? sa[b + j] : 0.0);
      end
    end
  endtask

  // sc = sa * sb for differences from the identity, whose last rows are zero
  task product_d;
    integer i, j, b;
    begin
      for (i = 0; i < 4; i = i + 1) begin
        b = i * 6;
        for (j = 0; j < 6; j = j + 1)
          sc[b + j] = sa[b] * sb[j] + sa[b + 1] * sb[6 + j] + sa[b + 2] * sb[12 + j]
                    + sa[b + 3] * sb[18 + j];
      end
    end
  endtask

  // exp(A h) - I over one femtosecond from a Taylor series, then 16x a level by doubling
  task ensure_level(input integer s, input integer level);
    integer k, i, n, base;
    begin
      for (n = 0; n < LEVELS && d_levels[s] <= level; n = n + 1) begin
        k = d_levels[s];
        base = (s * LEVELS + k) * W;
        if (k == 0) begin
          for (i = 0; i < W; i = i + 1) begin
            sa[i] = slot_a[s * W + i] * 1.0e-15;
            sb[i] = sa[i];
          end
          product_d;
          for (i = 0; i < W; i = i + 1) sb[i] = sc[i];
          product_d;
          for (i = 0; i < W; i = i + 1) dmat[base + i] = sa[i] + 0.5 * sb[i] + sc[i] / 6.0;
        end else begin
          for (i = 0; i < W; i = i + 1) sa[i] = dmat[base - W + i];
          repeat (4) begin
            for (i = 0; i < W; i = i + 1) sb[i] = sa[i];
            product_d;
            for (i = 0; i < W; i = i + 1) sa[i] = 2.0 * sa[i] + sc[i];
          end
          for (i = 0; i < W; i = i + 1) dmat[base + i] = sa[i];
        end
        d_levels[s] = k + 1;
      end
    end
  endtask

  // index of exp(A d 16^level fs) in tab, built on first use
  task digit(input integer s, input integer level, input integer d, output integer index);
    integer i, k, base, first;
    begin
      ensure_level(s, level);
      base = (s * LEVELS + level) * 16;
      if (!built[base + 1]) begin
        for (i = 0; i < W; i = i + 1)
          tab[(base + 1) * W + i] = dmat[(s * LEVELS + level) * W + i] + ((i % 7 == 0) ? 1.0 : 0.0);
        built[base + 1] = 1'b1;
        builds = builds + 1;
      end
      first = d;
      while (first > 1 && !built[base + first]) first = first - 1;
      for (k = first + 1; k <= d; k = k + 1) begin
        for (i = 0; i < W; i = i + 1) begin
          sa[i] = tab[(base + k - 1) * W + i];
          sb[i] = tab[(base + 1) * W + i];
        end
        product;
        for (i = 0; i < W; i = i + 1) tab[(base + k) * W + i] = sc[i];
        built[base + k] = 1'b1;
        builds = builds + 1;
      end
      index = (base + d) * W;
    end
  endtask

  // find or make the table slot of the applied matrix
  task find_slot;
    integer s, i, oldest;
    logic same;
    begin
      slot = -1;
      oldest = 0;
      lookups = lookups + 1;
      for (s = 0; s < SLOTS && slot < 0; s = s + 1) begin
        if (slot_full[s]) begin
          same = 1'b1;
          for (i = 0; i < W && same; i = i + 1) same = (slot_a[s * W + i] == am[i]);
          if (same) slot = s;
        end
        if (!slot_full[s] || slot_used[s] < slot_used[oldest]) oldest = s;
      end
      if (slot < 0) begin
        slot = oldest;
        for (i = 0; i < W; i = i + 1) slot_a[slot * W + i] = am[i];
        for (i = 0; i < LEVELS * 16; i = i + 1) built[slot * LEVELS * 16 + i] = 1'b0;
        d_levels[slot] = 0;
        slot_full[slot] = 1'b1;
      end
      slot_used[slot] = lookups;
      slot_ok = 1'b1;
    end
  endtask

  task apply(input integer b);
    real p, x, o, q;
    begin
      p = tab[b] * vp + tab[b + 1] * vx + tab[b + 2] * vb + tab[b + 4] * iin + tab[b + 5];
      x = tab[b + 6] * vp + tab[b + 7] * vx + tab[b + 8] * vb + tab[b + 10] * iin + tab[b + 11];
      o = tab[b + 12] * vp + tab[b + 13] * vx + tab[b + 14] * vb + tab[b + 16] * iin + tab[b + 17];
      q = tab[b + 18] * vp + tab[b + 19] * vx + tab[b + 20] * vb + vi + tab[b + 22] * iin + tab[b + 23];
      vp = p;
      vx = x;
      vb = o;
      vi = q;
    end
  endtask

  // advance the state exactly over dt femtoseconds at constant input
  task advance(input longint dt);
    longint rest;
    integer level, d, n, index;
    begin
      if (!slot_ok) find_slot;
      rest = dt;
      for (n = 0; n < 1000 && rest >= 64'd1099511627776; n = n + 1) begin
        digit(slot, LEVELS - 1, 15, index);
        apply(index);
        digit(slot, LEVELS - 1, 1, index);
        apply(index);
        rest = rest - 64'd1099511627776;
      end
      if (rest >= 64'd1099511627776) $fatal(1, "lf: step of %0d fs too long", dt);
      for (level = 0; level < LEVELS; level = level + 1) begin
        d = rest[4 * level +: 4];
        if (d != 0) begin
          index = (slot * LEVELS + level) * 16 + d;
          if (built[index]) index = index * W;
          else digit(slot, level, d, index);
          apply(index);
        end
      end
      for (d = 0; d < 2; d = d + 1) begin
        if (seg_p[d]) seg_v[d] = vp;
        else if (seg_b[d]) seg_v[d] = vb;
      end
    end
  endtask

  // switch the network to the present inputs, sharing charge where a capacitor lands on a node
  task reconfigure;
    logic [1:0] new_p, new_b;
    logic new_ry, new_buf;
    real c, gx, gy, gpk, gsat, bias_in, wb;
    integer i, code;
    begin
      code = code_of(rx_code);
      for (i = 0; i < 2; i = i + 1) begin
        new_p[i] = (cp_code[i] === 1'b1);
        new_b[i] = (cp_pre === 1'b1) && !new_p[i];
      end
      new_ry = (ry_en === 1'b1);
      if ((buf_en === 1'b1) && (ready === 1'b1) && !buf_req) begin
        buf_req = 1'b1;
        buf_ready_fs = t_update + longint'(buf_enable * 1.0e15);
        fork
          buffer_timer(buf_enable * 1.0e9);
        join_none
      end
      if (!((buf_en === 1'b1) && (ready === 1'b1))) buf_req = 1'b0;
      new_buf = buf_req && (t_update >= buf_ready_fs);

      // node P: RY's end capacitance comes from the buffer side, then the new segments
      c = cnode_at(cbin * cbin_width) + ((new_ry && ry_on) ? cnode_mult_extra : 0.0);
      for (i = 0; i < 2; i = i + 1) if (new_p[i] && seg_p[i]) c = c + seg_c(i);
      if (new_ry && !ry_on) begin
        vp = (c * vp + cnode_mult_extra * vb) / (c + cnode_mult_extra);
        c = c + cnode_mult_extra;
      end
      for (i = 0; i < 2; i = i + 1)
        if (new_p[i] && !seg_p[i]) begin
          vp = (c * vp + seg_c(i) * seg_v[i]) / (c + seg_c(i));
          c = c + seg_c(i);
        end

      // buffer output: a driven node when on, else RY's end with any precharged segments
      c = c_bo;
      for (i = 0; i < 2; i = i + 1) begin
        if (new_b[i] && seg_b[i] && !new_buf) c = c + seg_c(i);
        if (new_b[i] && !seg_b[i] && !new_buf) begin
          vb = (c * vb + seg_c(i) * seg_v[i]) / (c + seg_c(i));
          c = c + seg_c(i);
        end
        if (new_b[i] && new_buf) seg_v[i] = vb;
        if (new_p[i]) seg_v[i] = vp;
      end
      cb_tot = c;

      seg_p = new_p;
      seg_b = new_b;
      ry_on = new_ry;
      buf_on = new_buf;
      park_on = (park === 1'b1);

      // bin of node P, with hysteresis
      if (vp < (cbin - 0.5) * cbin_width - cbin_hysteresis || vp > (cbin + 0.5) * cbin_width + cbin_hysteresis)
        cbin = $rtoi(vp / cbin_width + 1000.5) - 1000;

      cp_tot = cnode_at(cbin * cbin_width) + (ry_on ? cnode_mult_extra : 0.0);
      for (i = 0; i < 2; i = i + 1) if (seg_p[i]) cp_tot = cp_tot + seg_c(i);

      // pump headroom, park and leakage on node P
      gx = 1.0 / rx(code);
      gy = ry_on ? 1.0 / ry(code) : 0.0;
      gpk = park_on ? 1.0 / park_r : 0.0;
      gsat = 0.0;
      bias_in = i_leak + gpk * park_v;
      if (i_up > 0.0 && vp > vdd - knee) begin
        gsat = gsat + i_up / (knee - rail_gap);
        bias_in = bias_in + i_up / (knee - rail_gap) * (vdd - rail_gap);
      end else
        bias_in = bias_in + i_up;
      if (i_dn > 0.0 && vp < knee) begin
        gsat = gsat + i_dn / (knee - rail_gap);
        bias_in = bias_in + i_dn / (knee - rail_gap) * rail_gap;
      end else
        bias_in = bias_in - i_dn;
      iin = bias_in;
      last_up = i_up;
      last_dn = i_dn;
      last_leak = i_leak;
      last_controls = controls();
      last_up_sat = (i_up > 0.0 && vp > vdd - knee);
      last_dn_sat = (i_dn > 0.0 && vp < knee);

      // dz/dt = A z, rows for P, X, buffer output and the integral of P
      for (i = 0; i < W; i = i + 1) sa[i] = 0.0;
      sa[0] = -(gx + gy + gpk + gsat) / cp_tot;
      sa[1] = gx / cp_tot;
      sa[2] = gy / cp_tot;
      sa[4] = 1.0 / cp_tot;
      sa[6] = gx / c_int;
      sa[7] = -gx / c_int;
      if (buf_on) begin
        wb = 2.0 * 3.141592653589793 * buf_bw;
        sa[13] = wb;
        sa[14] = -wb;
        sa[17] = wb * buf_offset;
      end else if (ry_on) begin
        sa[12] = gy / cb_tot;
        sa[14] = -gy / cb_tot;
      end
      sa[18] = 1.0;
      for (i = 0; i < W; i = i + 1)
        if (sa[i] != am[i]) begin
          am[i] = sa[i];
          slot_ok = 1'b0;
        end
    end
  endtask

  function logic [9:0] controls();
    controls = {rx_code, cp_code, ry_en, buf_en, cp_pre, park, ready};
  endfunction

  // true when the network must be rebuilt before the next step
  function logic stale();
    stale = (i_up != last_up) || (i_dn != last_dn) || (i_leak != last_leak)
         || (controls() !== last_controls)
         || (buf_req && !buf_on && t_update >= buf_ready_fs)
         || vp < (cbin - 0.5) * cbin_width - cbin_hysteresis
         || vp > (cbin + 0.5) * cbin_width + cbin_hysteresis
         || ((i_up > 0.0 && vp > vdd - knee) != last_up_sat)
         || ((i_dn > 0.0 && vp < knee) != last_dn_sat);
  endfunction

  task publish;
    begin
      vctrl = vp;
      vint = vi;
      slope = am[0] * vp + am[1] * vx + am[2] * vb + am[4] * iin;
      stamp = stamp + 1;
    end
  endtask

  // One thread sleeps until the next sub-step. A later target only moves
  // wake_at, so the thread sleeps again, and an earlier one starts a new
  // thread that retires the old one, so no stale threads pile up.
  task automatic sleeper(input longint target, input integer id);
    integer n;
    logic done;
    begin
      done = 1'b0;
      for (n = 0; n < 1000000000 && !done; n = n + 1) begin
        #((target - now_fs()) * 1.0e-6);
        if (id != wake_id) done = 1'b1;
        else begin
          if (now_fs() >= wake_at) begin
            acting = 1'b1;
            update;
            acting = 1'b0;
          end
          if (id != wake_id) done = 1'b1;
          else begin
            target = wake_at;
            wake_thread_at = target;
          end
        end
      end
    end
  endtask

  task schedule(input longint target);
    begin
      wake_at = target;
      if (!acting && (wake_thread_at == 0 || wake_thread_at > target)) begin
        wake_id = wake_id + 1;
        wake_thread_at = target;
        fork
          sleeper(target, wake_id);
        join_none
      end
    end
  endtask

  // buffer enable time
  task automatic buffer_timer(input real delay);
    begin
      #(delay);
      update;
    end
  endtask

  task update;
    real step;
    begin
      updates = updates + 1;
      if (updates > updates_max) $fatal(1, "lf: more than %0d updates", updates_max);
      t_update = now_fs();
      if (t_update > t_fs) begin
        advance(t_update - t_fs);
        t_fs = t_update;
      end
      if (stale()) reconfigure;
      publish;

      // next sub-step
      step = step_max;
      if (slope * step > dv_step || -slope * step > dv_step) step = dv_step / ((slope > 0.0) ? slope : -slope);
      if (step < step_min) step = step_min;
      schedule(t_update + longint'(step * 1.0e15));
    end
  endtask

  // set the node voltages, for benches that start in lock
  task preset(input real p, input real x, input real b);
    begin
      t_fs = now_fs();
      t_update = t_fs;
      vp = p;
      vx = x;
      vb = b;
      seg_v[0] = p;
      seg_v[1] = p;
      cbin = $rtoi(vp / cbin_width + 1000.5) - 1000;
      reconfigure;
      update;
    end
  endtask

  initial begin : start
    integer i;
    vp = 0.0;
    vx = 0.0;
    vb = 0.0;
    vi = 0.0;
    iin = 0.0;
    seg_v[0] = 0.0;
    seg_v[1] = 0.0;
    t_fs = 0;
    t_update = 0;
    seg_p = 2'b00;
    seg_b = 2'b00;
    ry_on = 1'b0;
    buf_on = 1'b0;
    buf_req = 1'b0;
    park_on = 1'b0;
    cbin = 0;
    buf_ready_fs = 0;
    slot_ok = 1'b0;
    wake_id = 0;
    wake_at = 0;
    wake_thread_at = 0;
    acting = 1'b0;
    updates = 0;
    builds = 0;
    lookups = 0;
    stamp = 0;
    for (i = 0; i < W; i = i + 1) am[i] = 0.0;
    last_controls = 10'bx;
    for (i = 0; i < SLOTS; i = i + 1) begin
      slot_full[i] = 1'b0;
      slot_used[i] = 0;
      d_levels[i] = 0;
    end
    #0 reconfigure;
    update;
  end

  // Gather every change of one time step into a single update, which runs
  // after the other blocks have settled their outputs for that step.
  logic pending, kick;

  initial begin
    pending = 1'b0;
    kick = 1'b0;
  end

  always @(i_up, i_dn, i_leak, rx_code, cp_code, ry_en, buf_en, cp_pre, park, ready, sample_vco, sample_div)
    if (!pending) begin
      pending = 1'b1;
      kick <= ~kick;
    end

  always @(kick) begin
    pending = 1'b0;
    update;
  end
endmodule
