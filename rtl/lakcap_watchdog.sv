// Reference watchdog
`timescale 1ns/1fs

module lakcap_watchdog #(
  // Park after an outage long enough for the leakage to move node P by 50 mV. With 2 nA into
  // 10.45 pF (the integrator and 0.45 pF on node P) that is 261 us, and 24000 cycles of clk_fb2
  // last 265 us at the fastest band (90.6 MHz) and 307 us in lock.
  parameter int PARK_CYCLES = 24000
) (
  input  logic clk_ref2,
  input  logic rst_ref,
  input  logic clk_fb2,
  input  logic clear,
  output logic ref_lost,
  output logic park
);

  logic [1:0]  gray;
  logic [1:0]  sampled;
  logic [1:0]  previous;
  logic [1:0]  fill;
  logic [1:0]  unchanged;
  logic [1:0]  unchanged_next;
  logic [14:0] outage;

  // Count clk_ref2 edges in Gray code
  always_ff @(posedge clk_ref2 or posedge rst_ref)
    if (rst_ref) gray <= 2'b00;
    else gray <= {gray[0], ~gray[1]};

  // Bring the count into the clk_fb2 domain
  lakcap_sync #(.WIDTH(2)) u_sync (.clk(clk_fb2), .rst(clear), .d(gray), .q(sampled));

  // Compare only once the synchroniser and the previous sample hold real samples
  always_comb
    if (fill != 2'd3 || sampled != previous) unchanged_next = 2'd0;
    else if (unchanged == 2'd2) unchanged_next = 2'd2;
    else unchanged_next = unchanged + 2'd1;

  // Flag two unchanged samples in a row, held until the main domain clears it
  always_ff @(posedge clk_fb2 or posedge clear)
    if (clear) begin
      previous <= 2'b00;
      fill <= 2'd0;
      unchanged <= 2'd0;
      ref_lost <= 1'b0;
    end else begin
      previous <= sampled;
      if (fill != 2'd3) fill <= fill + 2'd1;
      unchanged <= unchanged_next;
      if (unchanged_next == 2'd2) ref_lost <= 1'b1;
    end

  // Time the outage for the park
  always_ff @(posedge clk_fb2 or posedge clear)
    if (clear) begin
      outage <= '0;
      park <= 1'b0;
    end else if (ref_lost) begin
      if (outage != PARK_CYCLES[14:0]) outage <= outage + 1'b1;
      else park <= 1'b1;
    end

endmodule
