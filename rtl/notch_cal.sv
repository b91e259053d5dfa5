// Notch calibration sequencer
`timescale 1ns/1ps

module notch_cal #(
  // A tone index set at clock edge c reaches x[c+1]. The detector window opened at edge c samples
  // out[c] = (y[c] + x[c-1]) / 2 at the end of the next p1, so x and window indices differ by X_TO_WINDOW.
  parameter int TONE_TO_X = 1,
  parameter int X_TO_WINDOW = 0,
  // output tone phase (mod 8) where the ratio residual peaks and the summer residual is zero
  parameter int STROBE_PHASE = 1,
  parameter int RESET_CYCLES = 16,
  parameter int SETTLE_CYCLES = 6,
  parameter int VOTES = 6,
  parameter int FLUSH_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_trim,
  input  logic [4:0] trim_in,
  input  logic       det,
  output logic       mute,
  output logic       dac_sign,
  output logic       dac_full,
  output logic       dac_zero,
  output logic       det_sel,
  output logic       det_az,
  output logic       det_cmp,
  output logic [4:0] trim,
  output logic       cal_done
);

  localparam int BIT_CYCLES = SETTLE_CYCLES + 4 * VOTES + 2;
  localparam int AZ_INDEX = (STROBE_PHASE + TONE_TO_X + X_TO_WINDOW) % 8;
  // The tone index starts so that detector windows open at count 2 mod 4 of each bit period.
  // Then the sixth decision is read on the last cycle of the period.
  localparam logic [2:0] TONE_START = 3'((AZ_INDEX + 6) % 8);
  localparam logic [5:0] FIRST_READ = 6'(SETTLE_CYCLES + 5);

  typedef enum logic [2:0] {START, SEARCH, FLUSH, DONE, FORCED} state_t;

  state_t      state;
  logic [2:0]  tone_index;
  logic [5:0]  count;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic signed [4:0] vote;
  logic [2:0]  decisions;
  logic        newer_positive;
  logic        muted;
  logic        done;

  // register values after reset and after a restart: muted, tone at its first index, no strobe, search at START
  localparam logic [9:0] STROBES_START = {TONE_START, 3'b001, 4'b0000};
  localparam logic [26:0] SEARCH_START = {START, 6'd0, 3'd4, 5'd0, 5'd0, 3'd0, 1'b1, 1'b0};

  // tone samples sin(3 pi m / 4) as {sign, full, zero}: 0, +h, -f, +h, 0, -h, +f, -h
  function automatic logic [2:0] tone(input logic [2:0] index);
    case (index)
      3'd0, 3'd4: tone = 3'b001;
      3'd1, 3'd3: tone = 3'b100;
      3'd2:       tone = 3'b010;
      3'd6:       tone = 3'b110;
      default:    tone = 3'b000;
    endcase
  endfunction

  wire       active = state == START || state == SEARCH;
  wire [2:0] next_index = tone_index + 3'd1;
  wire       window_next = active && next_index[1:0] == 2'(AZ_INDEX % 4);
  // A decision compares out[k+4] with out[k]; its sign flips with the tone phase of the newer sample.
  wire       decision = det ~^ newer_positive;
  wire signed [4:0] vote_next = vote + (decision ? 5'sd1 : -5'sd1);
  wire       counted = state == SEARCH && det_cmp && count >= FIRST_READ;
  wire signed [4:0] vote_final = counted ? vote_next : vote;
  wire [2:0] decisions_final = counted ? decisions + 3'd1 : decisions;
  wire       last_count = (count == 6'(BIT_CYCLES - 1));

  // A window without its full count of decisions is a sequencer fault, never a tie.
  wire       window_fault = state == SEARCH && last_count && decisions_final != 3'(VOTES);
  // Restart from the first state after a fault or when FORCE falls, as a reset would.
  wire       restart = window_fault || (state == FORCED && !force_trim);

  // tone and detector strobes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {tone_index, dac_sign, dac_full, dac_zero, det_az, det_cmp, det_sel, newer_positive} <= STROBES_START;
    end else if (restart || force_trim) begin
      {tone_index, dac_sign, dac_full, dac_zero, det_az, det_cmp, det_sel, newer_positive} <= STROBES_START;
    end else begin
      tone_index <= next_index;
      {dac_sign, dac_full, dac_zero} <= active ? tone(next_index) : 3'b001;
      det_az <= window_next;
      det_cmp <= det_az;
      if (window_next) newer_positive <= (next_index == 3'(AZ_INDEX));
      // swap the sampling capacitor once its compare is over
      if (det_cmp) det_sel <= !det_sel;
    end
  end

  // binary search, MSB first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {state, count, bit_index, code, vote, decisions, muted, done} <= SEARCH_START;
    end else if (restart) begin
      {state, count, bit_index, code, vote, decisions, muted, done} <= SEARCH_START;
    end else if (force_trim && state != FORCED) begin
      // hold the sequencer; OUT is valid once the live input has settled
      state <= FORCED;
      count <= 6'd1;
      muted <= 1'b0;
      done <= 1'b0;
    end else begin
      count <= count + 6'd1;
      case (state)
        START:
          if (count == 6'(RESET_CYCLES - 1)) begin
            state <= SEARCH;
            count <= '0;
            code <= 5'b10000;
          end
        SEARCH: begin
          vote <= vote_final;
          decisions <= decisions_final;
          if (last_count) begin
            count <= '0;
            vote <= '0;
            decisions <= '0;
            // a positive vote means the ratio is too large
            if (vote_final > 0) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              // tone off and input live for the flush
              state <= FLUSH;
              muted <= 1'b0;
            end else begin
              bit_index <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
          end
        end
        FLUSH, FORCED:
          if (count == 6'(FLUSH_CYCLES - 1)) begin
            if (state == FLUSH) state <= DONE;
            done <= 1'b1;
            count <= count;
          end
        default:
          count <= count;
      endcase
    end
  end

  assign trim = (force_trim || state == FORCED) ? trim_in : code;
  assign mute = muted;
  assign cal_done = done;

endmodule
