// Lock and loss-of-lock detection
`timescale 1ns/1fs

module lakcap_lock #(
  // 32 clean main cycles are 64 reference cycles, 0.41 us
  parameter int LOCK_CYCLES = 32,
  // An off-frequency loop is flagged in at least 4 main cycles of 16, as the lockdet_offfreq row holds
  parameter int LOSS_FLAGS = 4,
  parameter int LOSS_WINDOW = 16
) (
  input  logic clk,
  input  logic clear,
  input  logic enable,
  input  logic bad,
  output logic locked,
  output logic lost
);

  logic [5:0]             clean;
  logic [LOSS_WINDOW-1:0] history;
  logic [LOSS_WINDOW-1:0] history_next;
  logic [4:0]             flags;

  assign history_next = {history[LOSS_WINDOW-2:0], bad};

  // Count flagged cycles in the last 16
  always_comb begin
    flags = '0;
    for (int i = 0; i < LOSS_WINDOW; i++) flags = flags + history_next[i];
  end

  // Clear asynchronously on a reference outage, so a stopped main clock can't hold locked
  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      clean <= '0;
      history <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        clean <= '0;
        history <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        history <= '0;
        if (bad) clean <= '0;
        else if (clean == LOCK_CYCLES - 1) locked <= 1'b1;
        else clean <= clean + 1'b1;
      end else if (flags >= LOSS_FLAGS) begin
        clean <= '0;
        history <= '0;
        locked <= 1'b0;
        lost <= 1'b1;
      end else begin
        history <= history_next;
      end
    end

endmodule
