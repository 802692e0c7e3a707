// Search tap Gray counter
`timescale 1ns/1fs

module lakcap_tap_count #(
  parameter int WIDTH = 10
) (
  input  logic             tap,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             rst_tap;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // Release reset on the tap clock
  lakcap_sync_set u_rst (.clk(tap), .set(~rst_n), .q(rst_tap));

  assign count_next = count + 1'b1;

  // Count in binary and register the Gray code, so one bit changes an edge
  always_ff @(posedge tap or posedge rst_tap)
    if (rst_tap) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count_next;
      gray <= count_next ^ (count_next >> 1);
    end

endmodule
