// Band search
`timescale 1ns/1fs

module lakcap_search #(
  parameter int WIDTH = 10,
  // 0.1 us of band settling, one cycle of which passes in the output register
  parameter int SETTLE_CYCLES = 9,
  parameter int WINDOW_CYCLES = 128,
  // The tap runs at f_vco/16 and 128 main cycles last 1.6384 us, so 5.0 GHz counts 512
  parameter int TARGET = 512
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             start,
  input  logic [WIDTH-1:0] tap_gray,
  output logic [3:0]       band,
  output logic             done,
  output logic             cal_fail
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t           phase;
  logic [2:0]       step;
  logic [7:0]       timer;
  logic [3:0]       code;
  logic [3:0]       trial;
  logic [WIDTH-1:0] tap_binary;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] trial_count;
  logic [WIDTH:0]   trial_error;
  logic [WIDTH:0]   neighbour_error;
  logic [WIDTH:0]   kept_error;
  logic [WIDTH:0]   half_step;
  logic             keep_neighbour;

  // Convert the synchronised Gray count
  always_comb
    for (int i = 0; i < WIDTH; i++) tap_binary[i] = ^(tap_gray >> i);

  assign count = tap_binary - window_start;

  // Judge the fifth count against the last binary step
  always_comb begin
    trial_error = (trial_count >= TARGET) ? trial_count - TARGET : TARGET - trial_count;
    neighbour_error = (count >= TARGET) ? count - TARGET : TARGET - count;
    keep_neighbour = neighbour_error < trial_error;
    kept_error = keep_neighbour ? neighbour_error : trial_error;
    half_step = ((trial_count >= count) ? trial_count - count : count - trial_count) >> 1;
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
          end else timer <= timer + 1'b1;

        COUNT:
          if (timer != WINDOW_CYCLES - 1) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            phase <= SETTLE;
            step <= step + 1'b1;
            if (step < 3'd3) begin
              if (count >= TARGET) begin
                code <= trial;
                trial <= trial | (4'd4 >> step);
                band <= trial | (4'd4 >> step);
              end else begin
                trial <= code | (4'd4 >> step);
                band <= code | (4'd4 >> step);
              end
            end else if (step == 3'd3) begin
              trial_count <= count;
              if (count < TARGET) band <= trial - 1'b1;
              else if (trial != 4'd15) band <= trial + 1'b1;
            end else begin
              phase <= IDLE;
              done <= 1'b1;
              if (keep_neighbour) trial <= band;
              else band <= trial;
              cal_fail <= kept_error > half_step + 1;
            end
          end

        default: ;
      endcase
    end

endmodule
