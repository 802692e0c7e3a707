// Detector and lock detector, fb OFFSET ps after the reference, reference edge SKIP missing
`timescale 1ns/1fs

module lockdet_tb;
  `include "params.svh"

  logic ref_clk, fb, up, dn, phase_bad, ref_miss;
  integer flags, misses;

  pfd u_pfd (.\ref (ref_clk), .fb(fb), .up(up), .dn(dn));
  lockdet u_lockdet (.up(up), .dn(dn), .fb(fb), .phase_bad(phase_bad), .ref_miss(ref_miss));

  initial begin : reference
    integer i;
    ref_clk = 1'b0;
    for (i = 0; i < 10; i = i + 1) begin
      #(20.0 * i + 10.0 - $realtime);
      if (i != `SKIP) ref_clk = 1'b1;
      #3.0 ref_clk = 1'b0;
    end
  end

  initial begin : feedback
    integer i;
    fb = 1'b0;
    for (i = 0; i < 10; i = i + 1) begin
      #(20.0 * i + 10.0 + `OFFSET / 1000.0 - $realtime);
      fb = 1'b1;
      #3.0 fb = 1'b0;
    end
  end

  // count flags late in each cycle, once both pulses and samples are done
  initial begin : judge
    integer i;
    flags = 0;
    misses = 0;
    for (i = 0; i < 10; i = i + 1) begin
      #(20.0 * i + 19.0 - $realtime);
      if (i >= 1 && phase_bad === 1'b1) flags = flags + 1;
      if (ref_miss === 1'b1) misses = misses + 1;
    end
    $display("flags = %0d", flags);
    $display("misses = %0d", misses);
    $display("end");
    $finish(0);
  end
endmodule
