// Sequencer
`timescale 1ns/1fs

module lakcap_seq #(
  // 0.5 us for the bias and the oscillator amplitude
  parameter int STARTUP_CYCLES = 40,
  // 3 us of passive acquisition before the search runs once more
  parameter int ACQUIRE_CYCLES = 235,
  // cp_pre holds the unselected Cp segments on the buffer output this long before the gear edge
  parameter int SHIFT_CYCLES = 16,
  // div16 waits for the next reference edge after restart falls, and its first fb edge follows
  // that edge by the divider delay, well inside four cycles
  parameter int RELEASE_CYCLES = 4,
  // A loss of lock within 0.8 us of a missing reference edge is an outage
  parameter int MISS_CYCLES = 63,
  // 1 ms of sustained lock clears the loss count
  parameter int SUSTAIN_CYCLES = 78125
) (
  input  logic       clk,
  input  logic       rst,

  input  logic       enable,
  input  logic       hold_passive,
  input  logic       band_override,
  input  logic       restart_request,
  input  logic [3:0] band_register,
  input  logic [7:0] passive,
  input  logic [7:0] multiplier,

  input  logic       ref_lost,
  input  logic       miss,
  input  logic       locked,
  input  logic       lost,

  output logic       search_start,
  input  logic       search_done,
  input  logic [3:0] search_band,
  input  logic       search_cal_fail,

  output logic [3:0] state,
  output logic       cal_fail,
  output logic       lock_enable,
  output logic       ack,
  output logic [3:0] band_chosen,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic [2:0] rx,
  output logic [1:0] cp,
  output logic       cp_pre,
  output logic       buf_en,
  output logic       ry_en,
  output logic       pump_en,
  output logic       park,
  output logic       restart
);

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] STARTUP = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd3;
  localparam logic [3:0] SHIFT = 4'd4;
  localparam logic [3:0] TRACK = 4'd5;
  localparam logic [3:0] PASSIVE = 4'd6;
  localparam logic [3:0] FAIL = 4'd7;
  localparam logic [3:0] RETURN = 4'd8;
  localparam logic [3:0] ALIGN = 4'd9;

  localparam logic [1:0] RESUME_IDLE = 2'd0;
  localparam logic [1:0] RESUME_SEARCH = 2'd1;
  localparam logic [1:0] RESUME_ACQUIRE = 2'd2;
  localparam logic [1:0] RESUME_FAIL = 2'd3;

  localparam logic [1:0] RETURN_ACK = 2'd0;
  localparam logic [1:0] RETURN_UNACK = 2'd1;
  localparam logic [1:0] RETURN_RELEASE = 2'd2;

  logic [7:0]  timer;
  logic [16:0] sustain;
  logic [5:0]  miss_window;
  logic        retried;
  logic        loss_seen;
  logic [1:0]  resume;
  logic [1:0]  return_phase;

  logic        mult_next;
  logic        pump_next;
  logic        buf_next;
  logic        park_next;
  logic [3:0]  band_next;

  // Clear the loss count after sustained lock
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      sustain <= '0;
      miss_window <= '0;
    end else begin
      if (!locked) sustain <= '0;
      else if (sustain != SUSTAIN_CYCLES) sustain <= sustain + 1'b1;

      if (miss) miss_window <= MISS_CYCLES[5:0];
      else if (miss_window != '0) miss_window <= miss_window - 1'b1;
    end

  // Step the states
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= IDLE;
      timer <= '0;
      retried <= 1'b0;
      loss_seen <= 1'b0;
      resume <= RESUME_IDLE;
      return_phase <= RETURN_ACK;
      band_chosen <= 4'd8;
      cal_fail <= 1'b0;
      search_start <= 1'b0;
    end else begin
      search_start <= 1'b0;
      if (sustain == SUSTAIN_CYCLES) loss_seen <= 1'b0;
      if (band_override) band_chosen <= band_register;

      if (ref_lost && state != RETURN) begin
        state <= RETURN;
        return_phase <= RETURN_ACK;
        timer <= '0;
        if (state == IDLE) resume <= RESUME_IDLE;
        else if (state == STARTUP || state == SEARCH) resume <= RESUME_SEARCH;
        else if (state == FAIL) resume <= RESUME_FAIL;
        else resume <= RESUME_ACQUIRE;

      end else if (!enable && state != RETURN) begin
        state <= IDLE;

      end else if (restart_request && state != RETURN) begin
        state <= STARTUP;
        timer <= '0;
        retried <= 1'b0;
        loss_seen <= 1'b0;
        cal_fail <= 1'b0;

      end else case (state)
        IDLE: begin
          state <= STARTUP;
          timer <= '0;
          retried <= 1'b0;
          loss_seen <= 1'b0;
          cal_fail <= 1'b0;
        end

        STARTUP:
          if (timer != STARTUP_CYCLES - 1) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            if (band_override) begin
              state <= ALIGN;
              return_phase <= RETURN_ACK;
            end else begin
              state <= SEARCH;
              search_start <= 1'b1;
            end
          end

        // End the search on the override, taking no trial band and no verdict from it
        SEARCH:
          if (band_override) begin
            state <= ALIGN;
            return_phase <= RETURN_ACK;
            timer <= '0;
          end else if (search_done) begin
            state <= ALIGN;
            return_phase <= RETURN_ACK;
            timer <= '0;
            cal_fail <= search_cal_fail;
            band_chosen <= search_band;
          end

        // Search once more after the first timeout, then give up and park
        ACQUIRE:
          if (locked) begin
            state <= hold_passive ? PASSIVE : SHIFT;
            timer <= '0;
            retried <= 1'b0;
            cal_fail <= 1'b0;
          end else if (timer != ACQUIRE_CYCLES - 1) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            if (retried) begin
              state <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              retried <= 1'b1;
              loss_seen <= 1'b0;
              if (!band_override) begin
                state <= SEARCH;
                search_start <= 1'b1;
              end
            end
          end

        // Restart div16 after a loss that follows a missing edge, as after an outage, because the
        // reference can return moved by most of a period. A second loss in the band searches again.
        SHIFT, TRACK, PASSIVE:
          if (lost) begin
            state <= ACQUIRE;
            timer <= '0;
            if (miss_window != '0) begin
              state <= RETURN;
              return_phase <= RETURN_ACK;
              resume <= RESUME_ACQUIRE;
            end else if (!loss_seen) loss_seen <= 1'b1;
            else if (!band_override) begin
              loss_seen <= 1'b0;
              state <= SEARCH;
              search_start <= 1'b1;
            end
          end else if (hold_passive) state <= PASSIVE;
          else if (state == PASSIVE) begin
            state <= SHIFT;
            timer <= '0;
          end else if (state == SHIFT) begin
            if (timer != SHIFT_CYCLES - 1) timer <= timer + 1'b1;
            else state <= TRACK;
          end

        // Acknowledge the watchdog with div16 held, then release it and resume
        RETURN:
          case (return_phase)
            RETURN_ACK:
              if (!ref_lost) return_phase <= RETURN_UNACK;
            RETURN_UNACK: begin
              return_phase <= RETURN_RELEASE;
              timer <= '0;
            end
            default:
              if (ref_lost) return_phase <= RETURN_ACK;
              else if (timer != RELEASE_CYCLES - 1) timer <= timer + 1'b1;
              else begin
                timer <= '0;
                case (resume)
                  RESUME_SEARCH:
                    if (band_override) begin
                      state <= ALIGN;
                      return_phase <= RETURN_ACK;
                    end else begin
                      state <= SEARCH;
                      search_start <= 1'b1;
                    end
                  RESUME_ACQUIRE: state <= ACQUIRE;
                  RESUME_FAIL: state <= FAIL;
                  default: state <= IDLE;
                endcase
              end
          endcase

        // Start the pump with div16 released in phase, as on a return, so acquisition never
        // begins with up to a whole reference cycle of phase error
        ALIGN:
          case (return_phase)
            RETURN_ACK: return_phase <= RETURN_UNACK;
            RETURN_UNACK: begin
              return_phase <= RETURN_RELEASE;
              timer <= '0;
            end
            default:
              if (timer != RELEASE_CYCLES - 1) timer <= timer + 1'b1;
              else begin
                timer <= '0;
                state <= ACQUIRE;
              end
          endcase

        default: state <= FAIL;
      endcase
    end

  // Decode the outputs of each state
  always_comb begin
    mult_next = state == TRACK;
    pump_next = state == ACQUIRE || state == SHIFT || state == TRACK || state == PASSIVE;
    buf_next = state == SHIFT || state == TRACK;
    park_next = state == IDLE || state == STARTUP || state == SEARCH || state == FAIL || state == ALIGN
             || (state == RETURN && resume != RESUME_ACQUIRE);
    if (band_override) band_next = band_register;
    else if (state == SEARCH) band_next = search_band;
    else band_next = band_chosen;
  end

  // Register the outputs, so every analog control switches on one edge without glitches
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      band <= 4'd8;
      {cp, rx, icp} <= '0;
      cp_pre <= 1'b0;
      buf_en <= 1'b0;
      ry_en <= 1'b0;
      pump_en <= 1'b0;
      park <= 1'b1;
      restart <= 1'b0;
      ack <= 1'b0;
      lock_enable <= 1'b0;
    end else begin
      band <= band_next;
      {cp, rx, icp} <= mult_next ? multiplier : passive;
      cp_pre <= state == SHIFT;
      buf_en <= buf_next;
      ry_en <= mult_next;
      pump_en <= pump_next;
      park <= park_next;
      restart <= (state == RETURN || state == ALIGN) && return_phase != RETURN_RELEASE;
      ack <= (state == RETURN || state == ALIGN) && return_phase == RETURN_ACK;
      lock_enable <= pump_next;
    end

endmodule
