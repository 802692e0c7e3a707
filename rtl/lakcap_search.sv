// Band search
`timescale 1ns/1fs

module lakcap_search #(
  parameter int WIDTH = 10,
  // 0.1 us of band settling, one cycle of which passes in the output register
  parameter int SETTLE_CYCLES = 9,
  parameter int WINDOW_CYCLES = 128,
  // The tap runs at f_vco/16 and 128 main cycles last 1.6384 us, so 5.0 GHz counts 512
  parameter int TARGET = 512,
  // The running count summed over the second half of the window less its sum over the first half is
  // 32 times the plain count, and 16 bits hold it up to a plain count of 1023
  parameter int WEIGHT = WINDOW_CYCLES / 4,
  parameter int SUM_WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             start,
  input  logic [WIDTH-1:0] tap_gray,
  output logic [3:0]       band,
  output logic             done,
  output logic             cal_fail
);

  localparam int WEIGHTED_TARGET = TARGET * WEIGHT;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t               phase;
  logic [2:0]           step;
  logic [7:0]           timer;
  logic [3:0]           code;
  logic [3:0]           trial;
  logic [WIDTH-1:0]     tap_binary;
  logic [WIDTH-1:0]     window_start;
  logic [WIDTH-1:0]     count;
  logic [SUM_WIDTH-1:0] sum;
  logic [SUM_WIDTH-1:0] weighted;
  logic [SUM_WIDTH-1:0] trial_count;
  logic [SUM_WIDTH-1:0] trial_error;
  logic [SUM_WIDTH-1:0] neighbour_error;
  logic [SUM_WIDTH-1:0] kept_error;
  logic [SUM_WIDTH-1:0] half_step;
  logic                 keep_neighbour;

  // Convert the synchronised Gray count
  always_comb
    for (int i = 0; i < WIDTH; i++) tap_binary[i] = ^(tap_gray >> i);

  assign count = tap_binary - window_start;

  // Add the last cycle's count, which belongs to the second half. A plain count can be off by one
  // either way, set by the tap's phase at the two ends of the window. The weighted count averages
  // that phase over each half, which resolves a fraction of a count near the target, where the tap
  // slips slowly against four main cycles.
  assign weighted = sum + count;

  // Judge the fifth count against the last binary step
  always_comb begin
    trial_error = (trial_count >= WEIGHTED_TARGET) ? trial_count - WEIGHTED_TARGET : WEIGHTED_TARGET - trial_count;
    neighbour_error = (weighted >= WEIGHTED_TARGET) ? weighted - WEIGHTED_TARGET : WEIGHTED_TARGET - weighted;
    keep_neighbour = neighbour_error < trial_error;
    kept_error = keep_neighbour ? neighbour_error : trial_error;
    half_step = ((trial_count >= weighted) ? trial_count - weighted : weighted - trial_count) >> 1;
  end

  // Step through four binary counts and the neighbour across the target. The bank adds
  // capacitance with the code, so a higher band runs slower and a count at or above the
  // target keeps its bit.
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase <= IDLE;
      step <= '0;
      timer <= '0;
      code <= '0;
      trial <= 4'd8;
      band <= 4'd8;
      window_start <= '0;
      sum <= '0;
      trial_count <= '0;
      done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase <= SETTLE;
        step <= '0;
        timer <= '0;
        code <= '0;
        trial <= 4'd8;
        band <= 4'd8;
        cal_fail <= 1'b0;
      end else case (phase)
        SETTLE:
          if (timer == SETTLE_CYCLES - 1) begin
            phase <= COUNT;
            timer <= '0;
            window_start <= tap_binary;
            sum <= '0;
          end else timer <= timer + 1'b1;

        COUNT:
          if (timer != WINDOW_CYCLES - 1) begin
            timer <= timer + 1'b1;
            sum <= (timer < WINDOW_CYCLES / 2) ? sum - count : sum + count;
          end else begin
            timer <= '0;
            phase <= SETTLE;
            step <= step + 1'b1;
            if (step < 3'd3) begin
              if (weighted >= WEIGHTED_TARGET) begin
                code <= trial;
                trial <= trial | (4'd4 >> step);
                band <= trial | (4'd4 >> step);
              end else begin
                trial <= code | (4'd4 >> step);
                band <= code | (4'd4 >> step);
              end
            end else if (step == 3'd3) begin
              trial_count <= weighted;
              if (weighted < WEIGHTED_TARGET) band <= trial - 1'b1;
              else if (trial != 4'd15) band <= trial + 1'b1;
            end else begin
              phase <= IDLE;
              done <= 1'b1;
              if (keep_neighbour) trial <= band;
              else band <= trial;
              cal_fail <= kept_error > half_step + WEIGHT;
            end
          end

        default: ;
      endcase
    end

endmodule
