// Pulse catcher and synchroniser
`timescale 1ns/1fs

module lakcap_catch (
  input  logic clk,
  input  logic rst,
  input  logic d,
  output logic q
);

  logic caught;

  // Hold any high level until the next clock edge, because a flag can be shorter than the clock period
  always_ff @(posedge clk or posedge d)
    if (d) caught <= 1'b1;
    else caught <= 1'b0;

  lakcap_sync u_sync (.clk(clk), .rst(rst), .d(caught), .q(q));

endmodule
