// Phase-frequency detector
`timescale 1ns/1fs

module pfd (
  input  logic \ref ,
  input  logic fb,
  output logic up,
  output logic dn
);
  `include "params.svh"

  localparam real delay_ns = pfd_delay * 1.0e9;
  localparam real overlap_ns = pfd_overlap * 1.0e9;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // set each side a detector delay after its edge
  always @(posedge \ref ) up <= #(delay_ns) 1'b1;
  always @(posedge fb) dn <= #(delay_ns) 1'b1;

  // reset both once both are high
  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(overlap_ns) 1'b0;
      dn <= #(overlap_ns) 1'b0;
    end

  // clear both, for benches that start in lock
  task clear;
    begin
      up = 1'b0;
      dn = 1'b0;
    end
  endtask
endmodule
