// Read centring over the delay codes on a PRBS burst.
module centre_train #(
  parameter int PINS = 9
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            clear,
  input  logic            start,
  output logic            done,

  // BURSTS
  output logic            prbs_load,      // generators to their seeds
  output logic            burst_start,
  output logic            burst_write,    // the burst is the PRBS write
  input  logic            burst_done,
  input  logic [PINS-1:0] read_clean,     // every beat arrived and matched, at burst_done
  output logic [5:0]      sweep_code,

  // RESULT
  output logic [5:0]      trained,
  output logic [5:0]      run_first,
  output logic [5:0]      run_last,
  output logic            at_end,         // the run touches code 0 or 48
  output logic [PINS-1:0] mask,           // pins that never passed
  output logic            no_window,

  // TABLE
  input  logic [5:0]      table_index,
  output logic [PINS-1:0] table_word
);

  localparam int         CODES = 49;
  localparam logic [5:0] LAST  = 6'd48;
  localparam logic [PINS-1:0] ALL = {PINS{1'b1}};

  typedef enum logic [3:0] {IDLE, LOAD, WRITE, WRITE_WAIT, SET, READ, READ_WAIT, WALK, FINISH} state_t;

  state_t          state;
  logic [PINS-1:0] pass_table [CODES];
  logic [PINS-1:0] ever;
  logic [5:0]      code;
  logic            in_run;
  logic [5:0]      current_start, current_length;
  logic [5:0]      best_start, best_length;
  logic            code_pass;
  logic [5:0]      length_now;

  assign sweep_code = code;
  assign table_word = table_index < 6'(CODES) ? pass_table[table_index] : '0;

  // A code passes when every pin that passed at some code passes there.
  assign code_pass  = code < 6'(CODES) && mask != ALL && ((pass_table[code] | mask) == ALL);
  assign length_now = in_run ? current_length + 6'd1 : 6'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      code           <= '0;
      ever           <= '0;
      mask           <= '0;
      in_run         <= 1'b0;
      current_start  <= '0;
      current_length <= '0;
      best_start     <= '0;
      best_length    <= '0;
      trained        <= '0;
      run_first      <= '0;
      run_last       <= '0;
      at_end         <= 1'b0;
      no_window      <= 1'b0;
      prbs_load      <= 1'b0;
      burst_start    <= 1'b0;
      burst_write    <= 1'b0;
      done           <= 1'b0;
      for (int c = 0; c < CODES; c++) pass_table[c] <= '0;
    end else if (clear || (state == IDLE && start)) begin
      if (clear) state <= IDLE;
      else       state <= LOAD;
      code           <= '0;
      ever           <= '0;
      mask           <= '0;
      in_run         <= 1'b0;
      current_start  <= '0;
      current_length <= '0;
      best_start     <= '0;
      best_length    <= '0;
      trained        <= '0;
      run_first      <= '0;
      run_last       <= '0;
      at_end         <= 1'b0;
      no_window      <= 1'b0;
      prbs_load      <= 1'b0;
      burst_start    <= 1'b0;
      burst_write    <= 1'b0;
      done           <= 1'b0;
      for (int c = 0; c < CODES; c++) pass_table[c] <= '0;
    end else begin
      prbs_load   <= 1'b0;
      burst_start <= 1'b0;
      done        <= 1'b0;

      case (state)
        // PRBS WRITE
        LOAD: begin
          prbs_load <= 1'b1;
          state     <= WRITE;
        end

        WRITE: begin
          burst_start <= 1'b1;
          burst_write <= 1'b1;
          state       <= WRITE_WAIT;
        end

        WRITE_WAIT:
          if (burst_done) begin
            burst_write <= 1'b0;
            state       <= SET;
          end

        // SWEEP
        // The code reaches sel while the burst engine is idle, one cycle
        // ahead of the read.
        SET:
          state <= READ;

        READ: begin
          burst_start <= 1'b1;
          state       <= READ_WAIT;
        end

        READ_WAIT:
          if (burst_done) begin
            pass_table[code] <= read_clean;
            ever             <= ever | read_clean;
            if (code == LAST) begin
              code  <= '0;
              mask  <= ~(ever | read_clean);
              state <= WALK;
            end else begin
              code  <= code + 6'd1;
              state <= SET;
            end
          end

        // LONGEST PASS RUN
        // Codes 0 to 48 and a closing step at 49; the first of equal runs is kept.
        WALK: begin
          if (code_pass) begin
            if (!in_run) current_start <= code;
            in_run         <= 1'b1;
            current_length <= length_now;
            if (length_now > best_length) begin
              best_start  <= in_run ? current_start : code;
              best_length <= length_now;
            end
          end else begin
            in_run <= 1'b0;
          end
          if (code == 6'(CODES)) begin
            code  <= '0;
            state <= FINISH;
          end else begin
            code <= code + 6'd1;
          end
        end

        FINISH: begin
          if (best_length != 6'd0) begin
            trained   <= best_start + ((best_length - 6'd1) >> 1);
            run_first <= best_start;
            run_last  <= best_start + best_length - 6'd1;
          end
          at_end    <= best_length != 6'd0 && (best_start == 6'd0 || best_start + best_length - 6'd1 == LAST);
          no_window <= best_length == 6'd0;
          done      <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
