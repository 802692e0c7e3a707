// Synchroniser with asynchronous set
`timescale 1ns/1fs

module lakcap_sync_set (
  input  logic clk,
  input  logic set,
  output logic q
);

  logic first;

  // Set at once and release on the second clock edge after set falls
  always_ff @(posedge clk or posedge set)
    if (set) begin
      first <= 1'b1;
      q <= 1'b1;
    end else begin
      first <= 1'b0;
      q <= first;
    end

endmodule
