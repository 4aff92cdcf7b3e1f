// Sampler offset calibration from the ones counted at each trim code.
module offset_cal #(
  parameter int PINS = 9
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 clear,
  input  logic                 start,
  output logic                 done,

  // BURSTS
  output logic                 burst_start,
  input  logic                 burst_done,
  input  logic                 beat_take,
  input  logic [16*PINS-1:0]   rx_beat,
  input  logic [2:0]           beats,
  output logic signed [4:0]    sweep_code,    // on every sampler while sweeping

  // RESULT
  output logic [5*2*PINS-1:0]  codes,         // two's complement, R of pin p at 5p, F at 5(PINS+p)
  output logic [2*PINS-1:0]    failed,        // same order
  output logic                 short_burst
);

  localparam int SAMPLERS = 2 * PINS;

  typedef enum logic [2:0] {IDLE, SET, WAIT, EVAL, FINISH} state_t;

  state_t            state;
  logic              done_seen;
  logic [5:0]        ones     [SAMPLERS];
  logic [5:0]        previous [SAMPLERS];
  logic signed [4:0] chosen   [SAMPLERS];
  logic              found    [SAMPLERS];
  logic [5:0]        beat_ones[SAMPLERS];

  function automatic logic [5:0] distance(input logic [5:0] count);
    return count > 6'd16 ? count - 6'd16 : 6'd16 - count;
  endfunction

  // ONES OF ONE BEAT
  // Even word bits come from the rising-edge sampler (R), odd ones from the
  // falling-edge sampler (F).
  always_comb
    for (int p = 0; p < PINS; p++) begin
      beat_ones[p]        = 6'd0;
      beat_ones[PINS + p] = 6'd0;
      for (int k = 0; k < 8; k++) begin
        beat_ones[p]        = beat_ones[p]        + {5'd0, rx_beat[16*p + 2*k]};
        beat_ones[PINS + p] = beat_ones[PINS + p] + {5'd0, rx_beat[16*p + 2*k + 1]};
      end
    end

  always_comb
    for (int s = 0; s < SAMPLERS; s++) begin
      codes[5*s +: 5] = chosen[s];
      failed[s]       = state == IDLE && done_seen && !found[s];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      sweep_code  <= '0;
      burst_start <= 1'b0;
      done        <= 1'b0;
      done_seen   <= 1'b0;
      short_burst <= 1'b0;
      for (int s = 0; s < SAMPLERS; s++) begin
        ones[s]     <= '0;
        previous[s] <= '0;
        chosen[s]   <= '0;
        found[s]    <= 1'b0;
      end
    end else if (clear) begin
      state       <= IDLE;
      sweep_code  <= '0;
      burst_start <= 1'b0;
      done        <= 1'b0;
      done_seen   <= 1'b0;
      short_burst <= 1'b0;
      for (int s = 0; s < SAMPLERS; s++) begin
        ones[s]     <= '0;
        previous[s] <= '0;
        chosen[s]   <= '0;
        found[s]    <= 1'b0;
      end
    end else begin
      burst_start <= 1'b0;
      done        <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            sweep_code  <= -5'sd15;
            done_seen   <= 1'b0;
            short_burst <= 1'b0;
            for (int s = 0; s < SAMPLERS; s++) begin
              chosen[s] <= '0;
              found[s]  <= 1'b0;
            end
            state <= SET;
          end

        // The code reaches the trim outputs while the burst engine is idle,
        // one cycle ahead of the burst.
        SET: begin
          for (int s = 0; s < SAMPLERS; s++) ones[s] <= '0;
          burst_start <= 1'b1;
          state       <= WAIT;
        end

        WAIT: begin
          if (beat_take)
            for (int s = 0; s < SAMPLERS; s++) ones[s] <= ones[s] + beat_ones[s];
          if (burst_done) begin
            if (beats != 3'd4) short_burst <= 1'b1;
            state <= EVAL;
          end
        end

        // FIRST CROSSING OF 16
        // Of the two codes about a crossing, the one nearer 16 ones is kept,
        // the earlier one on a tie.
        EVAL: begin
          for (int s = 0; s < SAMPLERS; s++) begin
            previous[s] <= ones[s];
            if (!found[s]) begin
              if (ones[s] == 6'd16) begin
                chosen[s] <= sweep_code;
                found[s]  <= 1'b1;
              end else if (sweep_code != -5'sd15 && (previous[s] > 6'd16) != (ones[s] > 6'd16)) begin
                chosen[s] <= distance(previous[s]) <= distance(ones[s]) ? sweep_code - 5'sd1 : sweep_code;
                found[s]  <= 1'b1;
              end
            end
          end
          if (sweep_code == 5'sd15) begin
            state <= FINISH;
          end else begin
            sweep_code <= sweep_code + 5'sd1;
            state      <= SET;
          end
        end

        FINISH: begin
          sweep_code <= '0;
          done       <= 1'b1;
          done_seen  <= 1'b1;
          state      <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
