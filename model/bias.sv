// Bias
`timescale 1ns/1fs

module bias (
  output logic ready
);
  `include "params.svh"

  initial begin
    ready = 1'b0;
    #(bias_startup * 1.0e9) ready = 1'b1;
  end
endmodule
