// Closed-loop bench through the control logic
`timescale 1ns/1fs

module bench_ctrl;
  `include "params.svh"
  `include "bench.svh"

  localparam real period = 6.4;

  logic ref_clk, rst_n, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic cfg_clk, locked, fb;
  real vctrl;

  lakcap_model dut (
    .\ref (ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .cfg_clk(cfg_clk), .locked(locked),
    .fb(fb), .vctrl(vctrl)
  );

  // reference edges at next_edge, a gap of gap_ns after the edge that sees gap_request
  real next_edge, gap_ns;
  logic gap_request, edges_out;
  integer edge_count;

  initial begin : reference
    ref_clk = 1'b0;
    edge_count = 0;
    gap_request = 1'b0;
    next_edge = ref_phase * period + period;
    forever begin
      #(next_edge - $realtime);
      ref_clk = 1'b1;
      edge_count = edge_count + 1;
      if (edges_out) $display("ref %0d %.6f %.9f", edge_count, $realtime, vctrl);
      #(period / 2.0);
      ref_clk = 1'b0;
      if (gap_request) begin
        gap_request = 1'b0;
        next_edge = next_edge + period + gap_ns;
      end else
        next_edge = next_edge + period;
    end
  end

  always @(posedge fb)
    if (edges_out) $display("fb %.6f", $realtime);

  always @(locked) $display("event locked %.6f %0d", $realtime, locked);
  always @(dut.ry_en) $display("event gear %.6f %0d", $realtime, dut.ry_en === 1'b1);
  always @(dut.buf_en) $display("event buffer %.6f %0d", $realtime, dut.buf_en === 1'b1);
  always @(dut.park) $display("event park %.6f %0d", $realtime, dut.park === 1'b1);

  task write_register(input logic [3:0] address, input logic [7:0] data);
    begin
      @(negedge cfg_clk);
      reg_addr = address;
      reg_wdata = data;
      reg_we = 1'b1;
      @(negedge cfg_clk);
      reg_we = 1'b0;
    end
  endtask

  // wait for a condition by reference cycles, at most limit ns from now
  task wait_track(input real limit, output logic reached);
    real stop;
    begin
      stop = $realtime + limit;
      while (!(locked === 1'b1 && dut.ry_en === 1'b1) && $realtime < stop) #(period);
      reached = (locked === 1'b1 && dut.ry_en === 1'b1);
    end
  endtask

  task wait_locked(input real limit, output logic reached);
    real stop;
    begin
      stop = $realtime + limit;
      while (!(locked === 1'b1) && $realtime < stop) #(period);
      reached = (locked === 1'b1);
    end
  endtask

  initial begin : run
    logic reached;
    integer i;
    real start, back;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    edges_out = 1'b0;

    #(release_at);
    rst_n = 1'b1;
    $display("event release %.6f", $realtime);

    if (mode == 0) begin
      // cold lock: reset release to the multiplier gear with lock held
      wait_track(lock_limit, reached);
      $display("event track %.6f %0d", $realtime, reached);
      #(hold_ns);
      $display("event held %.6f %0d", $realtime, locked === 1'b1 && dut.ry_en === 1'b1);
    end

    if (mode == 2) begin
      // gear shift: lock in the passive gear held by the register, then let it shift
      #(100.0);
      write_register(4'd0, 8'b0000_0011);
      wait_locked(lock_limit, reached);
      #(hold_ns);
      edges_out = 1'b1;
      #(20 * period);
      write_register(4'd0, 8'b0000_0001);
      wait_track(lock_limit, reached);
      $display("event track %.6f %0d", $realtime, reached);
      #(hold_ns);
      $display("event held %.6f %0d", $realtime, locked === 1'b1 && dut.ry_en === 1'b1);
    end

    if (mode == 1) begin
      wait_track(lock_limit, reached);
      $display("event track %.6f %0d", $realtime, reached);
      for (i = 0; i < case_count && reached; i = i + 1) begin
        #(hold_ns);

        // remove the reference after the next edge
        gap_ns = outage_ns(i) + case_phase(i) * period;
        @(posedge ref_clk);
        gap_request = 1'b1;
        start = $realtime;
        $display("event outage %.6f %.9f", start, vctrl);

        // Over a long outage, with the pump gated, skip the tap and the fb
        // refinement. Once the park has held node P for 2 us, the watchdog
        // repeats its state on every clk_fb2 edge, so fb stops until 2 us
        // before the return.
        if (gap_ns > 10000.0) begin
          #(1000.0);
          dut.u_div.coast = 1'b1;
          while (dut.park !== 1'b1 && $realtime < start + gap_ns - 5000.0) #(100.0);
          if (dut.park === 1'b1) begin
            #(2000.0);
            dut.u_div.silent = 1'b1;
            $display("event silent %.6f 1", $realtime);
            #(start + gap_ns - 2000.0 - $realtime);
            dut.u_div.silent = 1'b0;
            $display("event silent %.6f 0", $realtime);
          end
          #(start + gap_ns - 1000.0 - $realtime);
          dut.u_div.coast = 1'b0;
        end
        @(posedge ref_clk);
        back = $realtime;
        $display("event return %.6f %.9f", back, vctrl);

        // A few missing edges leave ref_lost low, so lock holds until the detector flags the new phase
        while (locked === 1'b1 && $realtime < back + 1000.0) #(period);
        wait_locked(lock_limit, reached);
        $display("event relock %.6f %0d", $realtime, reached);
        if (reached) begin
          wait_track(lock_limit, reached);
          $display("event track %.6f %0d", $realtime, reached);
        end
      end
    end

    $display("updates = %0d", dut.u_lf.updates);
    $display("builds = %0d", dut.u_lf.builds);
    $display("end");
    $finish(0);
  end
endmodule
