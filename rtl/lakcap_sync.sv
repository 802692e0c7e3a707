// Two-flop synchroniser
`timescale 1ns/1fs

module lakcap_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] sample;

`ifdef LAKCAP_GATE_DELAYS
  // Kit flip-flop timing for simulation only. The source changes a clock-to-Q after its own clock,
  // and a change inside the first stage's setup and hold window samples either value at random.
  // The figures cover sky130_fd_sc_hd__dfxtp_1 in the typical Liberty with a light load.
  parameter realtime TCQ = 0.30ns;
  parameter realtime SETUP = 0.15ns;
  parameter realtime HOLD = 0.05ns;
  parameter int SEED = 1;

  logic [WIDTH-1:0] early, late;
  integer seed = SEED;

  assign #(TCQ - HOLD) early = d;
  assign #(TCQ + SETUP) late = d;

  always_comb
    for (int i = 0; i < WIDTH; i++)
      sample[i] = (early[i] === late[i]) ? early[i] : $random(seed) & 1;
`else
  assign sample = d;
`endif

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      first <= '0;
      q <= '0;
    end else begin
      first <= sample;
      q <= first;
    end

endmodule
