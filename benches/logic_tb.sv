// Logic bench around the real-number model
`timescale 1ns/1fs

module logic_tb;

  `include "params.svh"
  `include "curves.svh"

  localparam real F_TARGET = 5.0e9;
  localparam real COUNT_HZ = 10.0e6;
  localparam realtime T_REF = 6.4;

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] STARTUP = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd3;
  localparam logic [3:0] SHIFT = 4'd4;
  localparam logic [3:0] TRACK = 4'd5;
  localparam logic [3:0] PASSIVE = 4'd6;
  localparam logic [3:0] FAIL = 4'd7;
  localparam logic [3:0] ALIGN = 4'd9;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       cfg_clk, locked, fb;
  real        vctrl;

  lakcap_model dut (
    .\ref (ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .cfg_clk(cfg_clk), .locked(locked), .fb(fb), .vctrl(vctrl)
  );

  string   case_name;
  int      failures = 0;
  int      checks = 0;

  // Reference with outages, missing edges and a phase step on its return
  logic    ref_running = 1'b1;
  int      ref_skip = 0;
  realtime ref_step = 0.0;
  realtime ref_stopped_at = 0.0;
  realtime ref_back_at = 0.0;
  realtime disturbed_at = 0.0;
  int      false_outages = 0;

  // Flag ref_lost that no stop or missing edge explains
  always @(posedge dut.u_ctrl.ref_lost)
    if ($realtime - disturbed_at > 200.0) begin
      false_outages++;
      $display("  ref_lost at %.3f us with the reference running", $realtime / 1000.0);
    end

  always begin
    if (ref_step != 0.0) begin
      #(ref_step);
      ref_step = 0.0;
    end
    if (ref_running && ref_skip == 0) begin
      ref_clk = 1'b1;
      #(T_REF / 2) ref_clk = 1'b0;
      #(T_REF / 2);
    end else begin
      if (ref_skip > 0) ref_skip--;
      disturbed_at = $realtime;
      #(T_REF);
    end
  end

  // Phase error and VCO frequency from the edges
  realtime last_ref = 0.0;
  realtime last_fb = 0.0;
  real     phase_error = 0.0;
  real     error_history [0:63];
  real     period_history [0:15];
  int      fb_edges = 0;

  always @(posedge ref_clk) last_ref = $realtime;

  always @(posedge fb) begin
    phase_error = $realtime - last_ref;
    if (phase_error > T_REF / 2) phase_error -= T_REF;
    for (int i = 63; i > 0; i--) error_history[i] = error_history[i-1];
    error_history[0] = phase_error;
    for (int i = 15; i > 0; i--) period_history[i] = period_history[i-1];
    period_history[0] = $realtime - last_fb;
    last_fb = $realtime;
    fb_edges++;
  end

  function automatic real worst_error();
    worst_error = 0.0;
    for (int i = 0; i < 64; i++)
      if (error_history[i] > worst_error) worst_error = error_history[i];
      else if (-error_history[i] > worst_error) worst_error = -error_history[i];
  endfunction

  function automatic real vco_hz();
    real total = 0.0;
    for (int i = 0; i < 16; i++) total += period_history[i];
    vco_hz = 16.0 * 32.0 / (total * 1.0e-9);
  endfunction

  // Events of the logic
  int      searches = 0;
  int      losses = 0;
  int      lock_rises = 0;
  realtime locked_at = 0.0;
  realtime unlocked_at = 0.0;
  int      early_locks = 0;
  int      bad_flags = 0;

  int      misses = 0;
  int      lock_falls = 0;
  int      outages = 0;

  always @(posedge dut.u_ctrl.search_start) searches++;
  always @(posedge dut.u_ctrl.miss) misses++;
  always @(negedge locked) lock_falls++;
  always @(posedge dut.u_ctrl.ref_lost) outages++;
  always @(posedge dut.u_ctrl.lost) losses++;
  always @(posedge cfg_clk) if (dut.u_ctrl.bad === 1'b1) bad_flags++;
  always @(negedge locked) unlocked_at = $realtime;

  // Judge every lock as it rises: the phase must be settled and the frequency on target
  always @(posedge locked) begin
    lock_rises++;
    locked_at = $realtime;
    if (fb_edges > 64 && (worst_error() > 0.4 || vco_hz() - F_TARGET > 2.0e6 || F_TARGET - vco_hz() > 2.0e6)) begin
      early_locks++;
      $display("  lock at %.3f us with %.0f ps of phase error and the VCO %.2f MHz off", $realtime / 1000.0,
               worst_error() * 1000.0, (vco_hz() - F_TARGET) / 1.0e6);
    end
  end

  // Checks and register port

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("check %s: %s ok", case_name, what);
    else begin
      failures++;
      $display("check %s: %s FAIL", case_name, what);
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge cfg_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge cfg_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  function automatic logic [3:0] state();
    return dut.u_ctrl.state;
  endfunction

  function automatic logic [3:0] band();
    return dut.u_ctrl.band;
  endfunction

  // Wait for a state, bounded by a time
  task automatic wait_state(input logic [3:0] wanted, input realtime limit, output bit reached);
    realtime start = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit && !reached) begin
      #(T_REF);
      reached = state() == wanted;
    end
  endtask

  task automatic wait_locked(input realtime limit, output bit reached);
    realtime start = $realtime;
    reached = locked === 1'b1;
    while ($realtime - start < limit && !reached) begin
      #(T_REF);
      reached = locked === 1'b1;
    end
  endtask

  // Oscillator tables

  function automatic real table_hz(input int code, input real volts);
    int i = 0;
    while (i < 3 && volts > vco_volts(i + 1)) i++;
    return vco_freq(code, i) + (vco_freq(code, i + 1) - vco_freq(code, i)) * (volts - vco_volts(i))
           / (vco_volts(i + 1) - vco_volts(i));
  endfunction

  function automatic int nearest_band(input real offset);
    nearest_band = 0;
    for (int code = 1; code < 16; code++)
      if (band_error(code, offset) < band_error(nearest_band, offset)) nearest_band = code;
  endfunction

  function automatic real band_error(input int code, input real offset);
    band_error = table_hz(code, park_v) + offset - F_TARGET;
    if (band_error < 0.0) band_error = -band_error;
  endfunction

  task automatic set_offset(input real offset);
    dut.u_vco.f_offset = offset;
  endtask

  // Start from power-up with the reset held for 100 ns
  task automatic power_up(input real offset);
    set_offset(offset);
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #50;
  endtask

  task automatic cold_lock(input real offset, output bit reached);
    realtime start;
    power_up(offset);
    start = $realtime;
    wait_state(TRACK, 16000.0, reached);
    if (reached) wait_locked(1000.0, reached);
  endtask

  // Scenarios

  // Cold lock through search and gear shift, with the nearer band kept
  task automatic case_cold_lock();
    bit      reached;
    realtime start;
    int      expected;
    expected = nearest_band(0.0);
    power_up(0.0);
    start = $realtime;
    wait_state(TRACK, 16000.0, reached);
    check(reached, "reaches tracking");
    $display("  tracking at %.2f us, band %0d, nearest band %0d", ($realtime - start) / 1000.0, band(), expected);
    check(reached && $realtime - start <= 15000.0, "tracking within 15 us of reset");
    #2000;
    check(locked === 1'b1 && state() == TRACK, "locked in the multiplier gear 2 us later");
    check(band_error(band(), 0.0) <= band_error(expected, 0.0) + COUNT_HZ, "kept band is the nearer one");
    check(dut.u_ctrl.cal_fail === 1'b0, "no cal_fail");
    check(searches == 1 && losses == 0, "one search, no loss of lock");
    check(vctrl > 0.45 && vctrl < 1.35, $sformatf("vctrl %.3f V inside 0.45 to 1.35 V", vctrl));
    check(worst_error() < 0.1, $sformatf("phase error %.0f ps under 100 ps", worst_error() * 1000.0));
    check(early_locks == 0, "no lock before the phase settled");
  endtask

  // The target lies 2 and 15 MHz either side of a band at the park voltage
  task automatic case_nearest_band();
    bit  reached;
    real offsets [4] = '{2.0e6, -2.0e6, 15.0e6, -15.0e6};
    int  code = nearest_band(0.0);
    for (int i = 0; i < 4; i++) begin
      real offset = F_TARGET + offsets[i] - table_hz(code, park_v);
      power_up(offset);
      wait_state(ACQUIRE, 11000.0, reached);
      $display("  target %+.0f MHz from band %0d: kept band %0d, cal_fail %0b", offsets[i] / 1.0e6, code, band(),
               dut.u_ctrl.cal_fail);
      check(reached && band() == code, $sformatf("band %0d kept with the target %+.0f MHz off", code, offsets[i] / 1.0e6));
      check(dut.u_ctrl.cal_fail === 1'b0, "no cal_fail");
    end
  endtask

  // No band reaches 5.0 GHz: timeout, one more search, cal_fail and park
  task automatic case_cal_fail();
    bit         reached;
    logic [7:0] status;
    realtime    start;
    power_up(-1.5e9);
    start = $realtime;
    wait_state(FAIL, 30000.0, reached);
    check(reached, "ends in the failed state");
    $display("  failed at %.2f us after %0d searches", ($realtime - start) / 1000.0, searches);
    #10000;
    read_register(4'd4, status);
    check(searches == 2, $sformatf("exactly two searches (%0d)", searches));
    check(status[3] === 1'b1 && state() == FAIL, "status.cal_fail set and the state held");
    check(dut.u_ctrl.park === 1'b1 && dut.u_ctrl.pump_en === 1'b0, "loop parked with the pump off");
    check(lock_rises == 0, "never locked");
  endtask

  // The VCO starts acquisition slow in the held band, by 60 MHz and by the band's whole reach above the
  // park voltage: lock must not rise early, and in reach it must rise within 3 us and hold
  task automatic case_slow_vco();
    bit  reached;
    int  code = nearest_band(0.0);
    real slow [2];
    int  falls;
    realtime start;
    slow[0] = 60.0e6;
    slow[1] = table_hz(code, 1.4) - table_hz(code, park_v);
    for (int i = 0; i < 2; i++) begin
      power_up(F_TARGET - slow[i] - table_hz(code, park_v));
      write_register(4'd0, 8'b0000_0101);
      write_register(4'd3, {4'd0, code[3:0]});
      wait_state(ACQUIRE, 2000.0, reached);
      check(reached && band() == code, $sformatf("acquisition starts in band %0d", code));
      start = $realtime;
      lock_rises = 0;
      early_locks = 0;
      bad_flags = 0;
      wait_locked(3000.0, reached);
      falls = lock_falls;
      #(i == 1 && reached ? 2000.0 : 1000.0);
      $display("  %.2f MHz slow: %0d lock rises, the first %.2f us into acquisition, %0d flagged cycles", slow[i] / 1.0e6,
               lock_rises, lock_rises > 0 ? (locked_at - start) / 1000.0 : 0.0, bad_flags);
      $display("  then the VCO %.2f MHz off, vctrl %.3f V", (vco_hz() - F_TARGET) / 1.0e6, vctrl);
      check(bad_flags > 0, "the detector flags the slow VCO");
      check(early_locks == 0, "no lock before the phase and frequency settle");
      if (i == 1) begin
        check(reached, "locks within 3 us once pulled in");
        check(reached && locked === 1'b1 && state() == TRACK && lock_falls == falls,
              "lock holds in the multiplier gear 2 us later");
      end
    end
  endtask

  // Reference stopped for 2 us while tracking
  task automatic case_outage_track();
    bit         reached;
    logic [3:0] held;
    logic [7:0] status;
    int         searched;
    realtime    stop, back;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    searched = searches;
    stop = $realtime;
    ref_running = 1'b0;
    #200;
    check(locked === 1'b0, "locked falls within 0.2 us");
    #1800 ref_running = 1'b1;
    @(posedge ref_clk) back = $realtime;
    wait_locked(3000.0, reached);
    $display("  relock %.3f us after the return", ($realtime - back) / 1000.0);
    check(reached && $realtime - back <= 1500.0, "relock within 1.5 us of the return");
    read_register(4'd4, status);
    check(status[2] === 1'b1, "status.ref_lost reads 1 after the return");
    write_register(4'd4, 8'b0000_0100);
    read_register(4'd4, status);
    check(status[2] === 1'b0, "status.ref_lost clears on a write");
    wait_state(TRACK, 2000.0, reached);
    check(reached && band() == held && searches == searched, "back in tracking in the held band, no search");
  endtask

  // Reference stopped for 1 us inside each of the five count windows
  task automatic case_outage_search();
    bit         reached;
    logic [3:0] undisturbed;
    power_up(0.0);
    wait_state(ACQUIRE, 11000.0, reached);
    undisturbed = band();
    check(reached, $sformatf("undisturbed search keeps band %0d", undisturbed));
    for (int window = 0; window < 5; window++) begin
      power_up(0.0);
      searches = 0;
      while (!(dut.u_ctrl.u_search.step == window && dut.u_ctrl.u_search.timer == 8'd60
               && dut.u_ctrl.u_search.phase == 2'd2) && $realtime < 30000.0 * (window + 1) + 20000.0)
        @(posedge cfg_clk);
      ref_running = 1'b0;
      #1000 ref_running = 1'b1;
      wait_state(ACQUIRE, 12000.0, reached);
      $display("  outage in window %0d: band %0d after %0d searches, cal_fail %0b", window, band(), searches,
               dut.u_ctrl.cal_fail);
      check(reached && band() == undisturbed && dut.u_ctrl.cal_fail === 1'b0,
            $sformatf("outage in window %0d keeps the undisturbed band", window));
      check(searches == 2, $sformatf("the search restarts after the outage in window %0d", window));
    end
  endtask

  // Reference stopped for 320 us: park after the leakage time, relock in the held band
  task automatic case_long_outage();
    bit         reached;
    logic [3:0] held;
    int         searched;
    realtime    stop, parked_at, back;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    searched = searches;
    stop = $realtime;
    ref_running = 1'b0;
    dut.u_div.coast = 1'b1;
    parked_at = 0.0;
    while ($realtime - stop < 320000.0) begin
      #1000;
      if (parked_at == 0.0 && dut.u_ctrl.park === 1'b1) parked_at = $realtime;
    end
    dut.u_div.coast = 1'b0;
    ref_running = 1'b1;
    @(posedge ref_clk) back = $realtime;
    $display("  parked %.0f us into the outage", (parked_at - stop) / 1000.0);
    check(parked_at - stop >= 261000.0 && parked_at - stop < 310000.0, "park after 261 us and before 310 us");
    wait_locked(3000.0, reached);
    $display("  relock %.3f us after the return", ($realtime - back) / 1000.0);
    check(reached && $realtime - back <= 1500.0, "relock within 1.5 us of the return");
    wait_state(TRACK, 2000.0, reached);
    check(reached && band() == held && searches == searched, "tracking in the held band, no search");
  endtask

  // Two losses of lock in the same band within 1 ms: the first holds the band, the second searches
  task automatic case_second_loss();
    bit         reached;
    logic [3:0] held;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    set_offset(25.0e6);
    wait_state(ACQUIRE, 2000.0, reached);
    check(reached && losses == 1 && searches == 1 && band() == held, "first loss: passive acquisition in the held band");
    wait_state(TRACK, 4000.0, reached);
    check(reached, "relock after the first loss");
    #1000;
    set_offset(0.0);
    wait_state(SEARCH, 2000.0, reached);
    check(reached && losses == 2 && searches == 2, "second loss: the search runs again");
    wait_state(TRACK, 15000.0, reached);
    check(reached && locked === 1'b1, "relock after the second search");
  endtask

  // Reference stopped for 1 us during the gear shift, then twice in a row while tracking
  task automatic case_outage_shift();
    bit         reached;
    logic [3:0] held;
    int         searched;
    realtime    back;
    power_up(0.0);
    wait_state(SHIFT, 16000.0, reached);
    check(reached, "reaches the gear shift");
    #50;
    held = band();
    searched = searches;
    ref_running = 1'b0;
    #1000 ref_running = 1'b1;
    @(posedge ref_clk) back = $realtime;
    wait_state(ACQUIRE, 500.0, reached);
    check(reached, "passive acquisition after the return");
    wait_locked(3000.0, reached);
    check(reached && $realtime - back <= 1500.0, "relock within 1.5 us of the return");
    wait_state(TRACK, 2000.0, reached);
    check(reached && band() == held && searches == searched, "tracking in the held band, no search");
    check(dut.u_ctrl.u_seq.loss_seen === 1'b0, "the outage is not a loss of lock");
  endtask

  task automatic case_outage_twice();
    bit         reached;
    logic [3:0] held;
    int         searched;
    realtime    back;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    searched = searches;
    for (int i = 0; i < 2; i++) begin
      ref_running = 1'b0;
      #1000 ref_running = 1'b1;
      @(posedge ref_clk) back = $realtime;
      wait_locked(3000.0, reached);
      check(reached && $realtime - back <= 1500.0, $sformatf("relock %0d within 1.5 us of the return", i + 1));
      wait_state(TRACK, 2000.0, reached);
      check(reached, $sformatf("tracking after outage %0d", i + 1));
    end
    check(band() == held && searches == searched, "band held, no search");
    check(losses == 0 && dut.u_ctrl.u_seq.loss_seen === 1'b0, "no loss of lock counted");
  endtask

  // One, two and three missing reference edges in each gear
  task automatic missing_edges(input logic [3:0] gear_state, input string gear);
    bit         reached;
    logic [3:0] held = band();
    int         searched = searches;
    for (int missing = 1; missing <= 3; missing++) begin
      int missed_before = misses;
      int falls_before = lock_falls;
      int outages_before = outages;
      @(posedge ref_clk);
      ref_skip = missing;
      #3000;
      $display("  %s gear, %0d missing: ref_miss caught %0d, ref_lost %0d, lock fell %0d", gear, missing,
               misses - missed_before, outages - outages_before, lock_falls - falls_before);
      wait_state(gear_state, 3000.0, reached);
      check(reached && locked === 1'b1, $sformatf("%s gear locked again after %0d missing edges", gear, missing));
      check(band() == held && searches == searched, $sformatf("band held, no search after %0d missing", missing));
      check(dut.u_ctrl.u_seq.loss_seen === 1'b0, $sformatf("no loss of lock counted after %0d missing", missing));
    end
  endtask

  task automatic case_missing_edges();
    bit reached;
    power_up(0.0);
    write_register(4'd0, 8'b0000_0011);
    wait_state(PASSIVE, 16000.0, reached);
    check(reached, "locks in the passive gear");
    #1000;
    missing_edges(PASSIVE, "passive");
    write_register(4'd0, 8'b0000_0001);
    wait_state(TRACK, 2000.0, reached);
    check(reached, "shifts to the multiplier gear");
    #2000;
    missing_edges(TRACK, "multiplier");
  endtask

  // One and two missing edges in each gear, the reference returning late by eight phases spread over the
  // period, one drawn at random in each eighth from a fixed seed
  real     return_phases [8];

  task automatic missing_return(input logic [3:0] gear_state, input string gear);
    bit         reached;
    logic [3:0] held = band();
    int         searched = searches;
    realtime    worst = 0.0;
    real        worst_phase = 0.0;
    for (int missing = 1; missing <= 2; missing++)
      for (int i = 0; i < 8; i++) begin
        realtime back, relock;
        int      rises, falls;
        @(posedge ref_clk);
        rises = lock_rises;
        falls = lock_falls;
        early_locks = 0;
        ref_skip = missing;
        ref_step = return_phases[i] * T_REF;
        @(posedge ref_clk) back = $realtime;

        // Wait for the loss that the shifted phase brings, then for the relock
        while ($realtime - back < 500.0 && lock_falls == falls) #(T_REF);
        wait_locked(3000.0, reached);
        relock = lock_rises > rises ? locked_at - back : 0.0;
        if (!reached) relock = 1.0e9;
        $display("  %s gear, %0d missing, back %.3f of a period late: relock %.3f us, lock fell %0d", gear, missing,
                 return_phases[i], relock / 1000.0, lock_falls - falls);
        if (relock >= worst) begin
          worst = relock;
          worst_phase = return_phases[i];
        end
        check(reached && relock <= 1500.0, $sformatf("%s gear, %0d missing, %.3f late: relock within 1.5 us", gear,
                                                     missing, return_phases[i]));
        check(early_locks == 0, $sformatf("%s gear, %0d missing, %.3f late: no lock before the phase settles", gear,
                                          missing, return_phases[i]));

        // Settle in the gear before the next dropout, which also catches a lock that never fell
        wait_state(gear_state, 2000.0, reached);
        #300;
        check(reached && worst_error() < 0.4, $sformatf("%s gear, %0d missing, %.3f late: phase settled in the gear",
                                                        gear, missing, return_phases[i]));
      end
    $display("  %s gear: slowest relock %.3f us, the last of them back %.3f of a period late", gear, worst / 1000.0,
             worst_phase);
    check(band() == held && searches == searched, $sformatf("%s gear: band held, no search", gear));
    check(dut.u_ctrl.u_seq.loss_seen === 1'b0, $sformatf("%s gear: no loss of lock counted", gear));
  endtask

  task automatic case_missing_phase();
    bit     reached;
    integer seed = 7;
    for (int i = 0; i < 8; i++) return_phases[i] = (i + ($random(seed) & 1023) / 1024.0) / 8.0;
    power_up(0.0);
    write_register(4'd0, 8'b0000_0011);
    wait_state(PASSIVE, 16000.0, reached);
    check(reached, "locks in the passive gear");
    #1000;
    missing_return(PASSIVE, "passive");
    write_register(4'd0, 8'b0000_0001);
    wait_state(TRACK, 2000.0, reached);
    check(reached, "shifts to the multiplier gear");
    #2000;
    missing_return(TRACK, "multiplier");
  endtask

  // The returning reference at eight phases after 200 ns, and once after 2 us
  task automatic case_return_phase();
    bit         reached;
    logic [3:0] held;
    int         searched;
    realtime    back, worst = 0.0;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    searched = searches;
    for (int phase = 0; phase < 9; phase++) begin
      ref_running = 1'b0;
      #(phase < 8 ? 200.0 : 2000.0);
      ref_step = phase % 8 * T_REF / 8;
      ref_running = 1'b1;
      @(posedge ref_clk) back = $realtime;
      wait_locked(3000.0, reached);
      if (!reached) worst = 1.0e9;
      else if ($realtime - back > worst) worst = $realtime - back;
      wait_state(TRACK, 2000.0, reached);
    end
    $display("  slowest relock %.3f us", worst / 1000.0);
    check(worst <= 1500.0, "every relock within 1.5 us of the return");
    check(band() == held && searches == searched, "band held, no search");
  endtask

  // band_override set while locked in a band other than 8, then a neighbour written
  task automatic case_override();
    bit         reached;
    logic [3:0] held;
    int         searched, rises;
    int         code;
    real        offset;
    code = nearest_band(0.0) > 8 ? nearest_band(0.0) - 3 : nearest_band(0.0) + 3;
    offset = F_TARGET - table_hz(code, park_v);
    cold_lock(offset, reached);
    check(reached, "cold lock");
    #1000;
    held = band();
    check(held != 4'd8, $sformatf("locked in band %0d, not 8", held));
    rises = lock_rises;
    searched = searches;
    write_register(4'd0, 8'b0000_0101);
    #2000;
    check(band() == held && locked === 1'b1 && lock_rises == rises && state() == TRACK,
          "setting band_override alone keeps band and lock");
    write_register(4'd3, {4'd0, held + 4'd1});
    #12000;
    check(band() == held + 4'd1, "the written band runs");
    check(searches == searched, "no search under the override");
    check((locked === 1'b1 && state() == TRACK) || state() == FAIL, "relock or the timeout path");
    $display("  after the write: state %0d, locked %0b", state(), locked);
  endtask

  // band_override set in each count window of a search that follows a restart: the band of the finished
  // search before it is frozen, and the loop locks there with no cal_fail
  task automatic case_override_search();
    bit         reached;
    logic [3:0] held;
    logic [7:0] status;
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    held = band();
    for (int window = 0; window < 5; window++) begin
      write_register(4'd0, 8'b0000_1001);
      while (!(dut.u_ctrl.u_search.step == window && dut.u_ctrl.u_search.timer == 8'd60
               && dut.u_ctrl.u_search.phase == 2'd2 && state() == SEARCH) && $realtime < 30000.0 * (window + 1) + 20000.0)
        @(posedge cfg_clk);
      write_register(4'd0, 8'b0000_0101);
      wait_state(TRACK, 6000.0, reached);
      if (reached) wait_locked(1000.0, reached);
      read_register(4'd4, status);
      $display("  override in window %0d: band %0d, status locked %0b, cal_fail %0b, state %0d", window, band(),
               status[0], status[3], status[7:4]);
      check(reached && band() == held, $sformatf("override in window %0d locks in band %0d", window, held));
      check(status[0] === 1'b1 && status[3] === 1'b0 && status[7:4] == TRACK,
            $sformatf("override in window %0d: status reads locked, tracking, no cal_fail", window));
      write_register(4'd0, 8'b0000_0001);
    end
  endtask

  // Software sets band_override during the search and writes the band that the search would keep
  task automatic case_override_write();
    bit         reached;
    logic [7:0] status;
    int         code = nearest_band(0.0);
    power_up(0.0);
    while (!(dut.u_ctrl.u_search.step == 1 && dut.u_ctrl.u_search.timer == 8'd60
             && dut.u_ctrl.u_search.phase == 2'd2) && $realtime < 10000.0)
      @(posedge cfg_clk);
    write_register(4'd0, 8'b0000_0101);
    write_register(4'd3, {4'd0, code[3:0]});
    wait_state(TRACK, 12000.0, reached);
    if (reached) wait_locked(1000.0, reached);
    read_register(4'd4, status);
    $display("  band %0d, status locked %0b, cal_fail %0b, state %0d", band(), status[0], status[3], status[7:4]);
    check(reached && band() == code, $sformatf("locks in the written band %0d", code));
    check(status[0] === 1'b1 && status[3] === 1'b0 && status[7:4] == TRACK, "status reads locked, tracking, no cal_fail");
  endtask

  // band_override held through a restart and an outage in start-up: Align, then acquisition, no search
  task automatic case_override_outage();
    bit         reached;
    bit         aligned = 1'b0;
    logic [7:0] status;
    int         code = nearest_band(0.0);
    realtime    back;
    power_up(0.0);
    write_register(4'd0, 8'b0000_0101);
    write_register(4'd3, {4'd0, code[3:0]});
    wait_state(TRACK, 6000.0, reached);
    check(reached, "locks in the written band");
    searches = 0;
    write_register(4'd0, 8'b0000_1101);
    #200;
    check(state() == STARTUP, "start-up after the restart");
    ref_running = 1'b0;
    #1000 ref_running = 1'b1;
    @(posedge ref_clk) back = $realtime;
    reached = 1'b0;
    while (!reached && $realtime - back < 4000.0) begin
      #(T_REF);
      if (state() == ALIGN) aligned = 1'b1;
      reached = state() == TRACK && locked === 1'b1;
      if (state() == SEARCH || state() == FAIL) break;
    end
    read_register(4'd4, status);
    $display("  %.2f us after the return: state %0d, band %0d, %0d searches, status locked %0b, cal_fail %0b",
             ($realtime - back) / 1000.0, state(), band(), searches, status[0], status[3]);
    check(aligned && searches == 0, "Align after the return, no search");
    check(reached && band() == code, $sformatf("tracking in band %0d within 4 us of the return", code));
    check(status[0] === 1'b1 && status[3] === 1'b0, "status reads locked, no cal_fail");
  endtask

  // hold_passive keeps the passive gear until it is cleared
  task automatic case_hold_passive();
    bit reached;
    power_up(0.0);
    write_register(4'd0, 8'b0000_0011);
    wait_state(PASSIVE, 16000.0, reached);
    check(reached, "locks in the passive gear");
    #3000;
    check(state() == PASSIVE && locked === 1'b1, "stays locked and passive");
    check(dut.u_ctrl.ry_en === 1'b0 && dut.u_ctrl.buf_en === 1'b0 && dut.u_ctrl.cp_pre === 1'b0,
          "buffer off and RY open");
    write_register(4'd0, 8'b0000_0001);
    wait_state(TRACK, 1000.0, reached);
    #50;
    check(reached && dut.u_ctrl.ry_en === 1'b1, "shifts once cleared");
    #2000;
    check(locked === 1'b1 && losses == 0, "lock held through the shift");
  endtask

  // Band chosen on the curves at one end of the temperature range, held while they move to the other
  task automatic drift(input bit cold_first);
    bit  reached;
    real low = 2.0, high = 0.0;
    if (!curves_present) begin
      check(1'b0, "oscillator curves at -40 and 125 C are present");
      return;
    end
    for (int code = 0; code < 16; code++)
      for (int i = 0; i < 5; i++)
        dut.u_vco.freq_table[code * 5 + i] = cold_first ? curve_cold(code, i) : curve_hot(code, i);
    cold_lock(0.0, reached);
    check(reached, "cold lock");
    // Move the curves in 40 steps of 1 us, slow enough for the loop to follow as it does a temperature change
    for (int step = 1; step <= 40; step++) begin
      real weight = step / 40.0;
      for (int code = 0; code < 16; code++)
        for (int i = 0; i < 5; i++)
          dut.u_vco.freq_table[code * 5 + i] = cold_first
            ? curve_cold(code, i) + weight * (curve_hot(code, i) - curve_cold(code, i))
            : curve_hot(code, i) + weight * (curve_cold(code, i) - curve_hot(code, i));
      #1000;
      if (vctrl < low) low = vctrl;
      if (vctrl > high) high = vctrl;
    end
    #2000;
    $display("  vctrl %.3f to %.3f V", low, high);
    check(low > 0.4 && high < 1.4, "vctrl inside 0.4 to 1.4 V");
    $display("  locked %0b, %0d losses, %0d searches, band %0d", locked, losses, searches, band());
    check(locked === 1'b1 && losses == 0 && searches == 1, "lock held in the chosen band");
  endtask

  task automatic case_drift_up();
    drift(1'b1);
  endtask

  task automatic case_drift_down();
    drift(1'b0);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    for (int i = 0; i < 64; i++) error_history[i] = 0.0;
    for (int i = 0; i < 16; i++) period_history[i] = 0.0;
    $display("case %s start", case_name);
    if (case_name == "cold_lock") case_cold_lock();
    else if (case_name == "nearest_band") case_nearest_band();
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "slow_vco") case_slow_vco();
    else if (case_name == "outage_track") case_outage_track();
    else if (case_name == "outage_search") case_outage_search();
    else if (case_name == "outage_shift") case_outage_shift();
    else if (case_name == "long_outage") case_long_outage();
    else if (case_name == "second_loss") case_second_loss();
    else if (case_name == "outage_twice") case_outage_twice();
    else if (case_name == "missing_edges") case_missing_edges();
    else if (case_name == "missing_phase") case_missing_phase();
    else if (case_name == "return_phase") case_return_phase();
    else if (case_name == "override") case_override();
    else if (case_name == "override_search") case_override_search();
    else if (case_name == "override_write") case_override_write();
    else if (case_name == "override_outage") case_override_outage();
    else if (case_name == "hold_passive") case_hold_passive();
    else if (case_name == "drift_up") case_drift_up();
    else if (case_name == "drift_down") case_drift_down();
    else check(1'b0, "known case");
    check(false_outages == 0, "no ref_lost with the reference running");
    $display("case %s %s, %0d checks, %0d failed, %.1f us simulated", case_name, failures == 0 ? "pass" : "fail",
             checks, failures, $realtime / 1000.0);
    $finish;
  end

endmodule
