// Charge pump
`timescale 1ns/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       ready,
  input  logic [2:0] code,
  output real        i_up,
  output real        i_dn,
  output real        i_leak
);
  `include "params.svh"

  initial i_leak = cp_leak;

  always @(up, dn, en, ready, code) begin
    i_up = (up === 1'b1 && en === 1'b1 && ready === 1'b1) ? icp_up(code) : 0.0;
    i_dn = (dn === 1'b1 && en === 1'b1 && ready === 1'b1) ? icp_dn(code) : 0.0;
  end
endmodule
