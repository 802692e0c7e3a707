// Half-rate clock divider
`timescale 1ns/1fs

module half (
  input  logic in,
  output logic out
);
  `include "params.svh"

  initial out = 1'b0;

  always @(posedge in) out <= #(half_delay * 1.0e9) ~out;
endmodule
