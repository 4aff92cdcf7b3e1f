// Gate training by a scan of the gate opening in 1 UI steps.
module gate_train (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [7:0]  first,            // first scan position (UI)
  input  logic [7:0]  hold,             // enable length of a training read (UI)
  output logic        done,

  // BURSTS
  output logic        burst_start,
  output logic [7:0]  position,
  output logic [8:0]  burst_hold,
  input  logic        burst_done,
  input  logic [6:0]  edges,
  input  logic        lvl,

  // RESULT
  output logic [7:0]  trained,          // gate position (UI)
  output logic        taken,            // a run was taken
  output logic [7:0]  run_first,
  output logic [7:0]  run_last,
  output logic [5:0]  runs,
  output logic [5:0]  low_openings,     // lvl 0 openings of the taken run, up to the one after it
  output logic        absent,           // no pass run
  output logic        preamble_short,   // fewer than three low openings
  output logic        no_window,        // several runs, none taken
  output logic        false_window,
  output logic        isolated,

  // CURVE
  input  logic [4:0]  curve_index,
  output logic [31:0] curve_word
);

  localparam int       POSITIONS = 32;
  localparam logic [6:0] BL      = 7'd64;

  localparam logic [1:0] CLASS_NONE = 2'd0, CLASS_PASS = 2'd1, CLASS_EARLY = 2'd2, CLASS_LATE = 2'd3;

  typedef enum logic [3:0] {IDLE, SCAN, SCAN_WAIT, WALK, DECIDE, REREAD, REREAD_WAIT, FINISH} state_t;

  state_t     state;
  logic [5:0] index;                    // scan or walk position, 32 ends the walk
  logic [1:0] read;
  logic       all_pass, all_low;
  logic       read_pass;

  // CURVE STORE
  logic [6:0] curve_edges  [POSITIONS];
  logic       curve_lvl    [POSITIONS];  // strobe high at the opening in some read
  logic       curve_pass   [POSITIONS];
  logic       curve_scanned[POSITIONS];
  logic [6:0] reread_edges [POSITIONS];
  logic       reread_done  [POSITIONS];

  // WALK STATE
  logic       in_run, in_stretch;
  logic [4:0] run_start, stretch_start;
  logic [5:0] run_length, stretch_length;
  logic [4:0] first_start, chosen_start;
  logic [5:0] first_length, chosen_length;
  logic [5:0] first_low, chosen_low;
  logic       chosen_found;

  logic       next_in_run, next_in_stretch;
  logic [4:0] next_run_start, next_stretch_start;
  logic [5:0] next_run_length, next_stretch_length;
  logic [4:0] next_first_start, next_chosen_start;
  logic [5:0] next_first_length, next_chosen_length;
  logic [5:0] next_first_low, next_chosen_low;
  logic       next_chosen_found;
  logic [5:0] next_runs;
  logic       walk_pass, walk_low;
  logic [5:0] run_low;

  logic [4:0] taken_start;

  assign read_pass  = !lvl && edges == BL;
  assign walk_pass  = !index[5] && curve_pass[index[4:0]];
  assign walk_low   = !index[5] && !curve_lvl[index[4:0]];

  // RUNS AND LOW STRETCHES
  // One position a cycle, 0 to 31 and then a closing step at 32. The low
  // openings of a run are counted when it ends, from the start of its
  // stretch to the first position after it. Later openings lie in the burst,
  // and on the grid they can all read low, because the burst's falls reach
  // the gate a little ahead of its rises. A run whose stretch does not start
  // at the first position follows an opening on the idle high, because the
  // position before any stretch has lvl 1.
  assign run_low = stretch_length + {5'd0, walk_low};

  always_comb begin
    next_in_run         = in_run;
    next_run_start      = run_start;
    next_run_length     = run_length;
    next_in_stretch     = in_stretch;
    next_stretch_start  = stretch_start;
    next_stretch_length = stretch_length;
    next_first_start    = first_start;
    next_first_length   = first_length;
    next_first_low      = first_low;
    next_chosen_found   = chosen_found;
    next_chosen_start   = chosen_start;
    next_chosen_length  = chosen_length;
    next_chosen_low     = chosen_low;
    next_runs           = runs;

    if (walk_pass) begin
      if (!in_run) begin
        next_in_run     = 1'b1;
        next_run_start  = index[4:0];
        next_run_length = 6'd1;
      end else begin
        next_run_length = run_length + 6'd1;
      end
    end else if (in_run) begin
      next_in_run = 1'b0;
      if (runs != 6'd63) next_runs = runs + 6'd1;
      if (runs == 6'd0) begin
        next_first_start  = run_start;
        next_first_length = run_length;
        next_first_low    = run_low;
      end
      if (run_length >= 6'd2 && run_length <= 6'd4 && stretch_start != 5'd0) begin
        next_chosen_found  = 1'b1;
        next_chosen_start  = run_start;
        next_chosen_length = run_length;
        next_chosen_low    = run_low;
      end
    end

    if (walk_low) begin
      if (!in_stretch) begin
        next_in_stretch     = 1'b1;
        next_stretch_start  = index[4:0];
        next_stretch_length = 6'd1;
      end else begin
        next_stretch_length = stretch_length + 6'd1;
      end
    end else if (in_stretch) begin
      next_in_stretch = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      index              <= '0;
      read               <= '0;
      all_pass           <= 1'b1;
      all_low            <= 1'b1;
      burst_start        <= 1'b0;
      position           <= '0;
      burst_hold         <= '0;
      done               <= 1'b0;
      in_run             <= 1'b0;
      in_stretch         <= 1'b0;
      run_start          <= '0;
      run_length         <= '0;
      stretch_start      <= '0;
      stretch_length     <= '0;
      first_start        <= '0;
      first_length       <= '0;
      first_low          <= '0;
      chosen_found       <= 1'b0;
      chosen_start       <= '0;
      chosen_length      <= '0;
      chosen_low         <= '0;
      runs               <= '0;
      taken              <= 1'b0;
      taken_start        <= '0;
      run_first          <= '0;
      run_last           <= '0;
      low_openings       <= '0;
      trained            <= '0;
      absent             <= 1'b0;
      preamble_short     <= 1'b0;
      no_window          <= 1'b0;
      false_window       <= 1'b0;
      isolated           <= 1'b0;
      for (int i = 0; i < POSITIONS; i++) begin
        curve_edges[i]   <= '0;
        curve_lvl[i]     <= 1'b0;
        curve_pass[i]    <= 1'b0;
        curve_scanned[i] <= 1'b0;
        reread_edges[i]  <= '0;
        reread_done[i]   <= 1'b0;
      end
    end else if (clear || (state == IDLE && start)) begin
      if (clear) state <= IDLE;
      else       state <= SCAN;
      index              <= '0;
      read               <= '0;
      all_pass           <= 1'b1;
      all_low            <= 1'b1;
      burst_start        <= 1'b0;
      position           <= '0;
      burst_hold         <= '0;
      done               <= 1'b0;
      in_run             <= 1'b0;
      in_stretch         <= 1'b0;
      run_start          <= '0;
      run_length         <= '0;
      stretch_start      <= '0;
      stretch_length     <= '0;
      first_start        <= '0;
      first_length       <= '0;
      first_low          <= '0;
      chosen_found       <= 1'b0;
      chosen_start       <= '0;
      chosen_length      <= '0;
      chosen_low         <= '0;
      runs               <= '0;
      taken              <= 1'b0;
      taken_start        <= '0;
      run_first          <= '0;
      run_last           <= '0;
      low_openings       <= '0;
      trained            <= '0;
      absent             <= 1'b0;
      preamble_short     <= 1'b0;
      no_window          <= 1'b0;
      false_window       <= 1'b0;
      isolated           <= 1'b0;
      for (int i = 0; i < POSITIONS; i++) begin
        curve_edges[i]   <= '0;
        curve_lvl[i]     <= 1'b0;
        curve_pass[i]    <= 1'b0;
        curve_scanned[i] <= 1'b0;
        reread_edges[i]  <= '0;
        reread_done[i]   <= 1'b0;
      end
    end else begin
      burst_start <= 1'b0;
      done        <= 1'b0;

      case (state)
        // SCAN, FOUR READS A POSITION
        SCAN: begin
          burst_start <= 1'b1;
          position    <= first + {3'd0, index[4:0]};
          burst_hold  <= {1'b0, hold};
          state       <= SCAN_WAIT;
        end

        SCAN_WAIT:
          if (burst_done) begin
            if (read == 2'd3) begin
              curve_edges[index[4:0]]   <= edges;
              curve_lvl[index[4:0]]     <= !(all_low && !lvl);
              curve_pass[index[4:0]]    <= all_pass && read_pass;
              curve_scanned[index[4:0]] <= 1'b1;
              all_pass <= 1'b1;
              all_low  <= 1'b1;
              read     <= 2'd0;
              if (index == 6'd31) begin
                index <= '0;
                state <= WALK;
              end else begin
                index <= index + 6'd1;
                state <= SCAN;
              end
            end else begin
              all_pass <= all_pass && read_pass;
              all_low  <= all_low && !lvl;
              read     <= read + 2'd1;
              state    <= SCAN;
            end
          end

        WALK: begin
          in_run             <= next_in_run;
          run_start          <= next_run_start;
          run_length         <= next_run_length;
          in_stretch         <= next_in_stretch;
          stretch_start      <= next_stretch_start;
          stretch_length     <= next_stretch_length;
          first_start        <= next_first_start;
          first_length       <= next_first_length;
          first_low          <= next_first_low;
          chosen_found       <= next_chosen_found;
          chosen_start       <= next_chosen_start;
          chosen_length      <= next_chosen_length;
          chosen_low         <= next_chosen_low;
          runs               <= next_runs;
          if (index == 6'd32) begin
            index <= '0;
            state <= DECIDE;
          end else begin
            index <= index + 6'd1;
          end
        end

        // RULES
        // One run is taken whatever its length, with an alarm when it has
        // one position or five and more. With several runs the last run of
        // 2 to 4 that follows the idle high is taken, because an opening
        // after the preamble falls inside the burst and cannot pass, so a
        // run made by an idle glitch always comes earlier.
        DECIDE: begin
          if (runs == 6'd1) begin
            taken        <= 1'b1;
            taken_start  <= first_start;
            low_openings <= first_low;
            trained      <= first + {3'd0, first_start} + {2'd0, (first_length - 6'd1) >> 1};
            run_first    <= first + {3'd0, first_start};
            run_last     <= first + {3'd0, first_start} + {2'd0, first_length} - 8'd1;
            false_window <= first_length >= 6'd5;
            isolated     <= first_length == 6'd1;
            preamble_short <= first_low < 6'd3;
            state        <= FINISH;
          end else if (runs != 6'd0 && chosen_found) begin
            taken        <= 1'b1;
            taken_start  <= chosen_start;
            low_openings <= chosen_low;
            trained      <= first + {3'd0, chosen_start} + {2'd0, (chosen_length - 6'd1) >> 1};
            run_first    <= first + {3'd0, chosen_start};
            run_last     <= first + {3'd0, chosen_start} + {2'd0, chosen_length} - 8'd1;
            false_window <= 1'b1;
            preamble_short <= chosen_low < 6'd3;
            state        <= FINISH;
          end else begin
            absent       <= runs == 6'd0;
            no_window    <= runs != 6'd0;
            false_window <= runs != 6'd0;
            state        <= REREAD;
          end
        end

        // EARLY OR LATE WITHOUT A RUN
        // Each failing position is read once more with the gate held 2 UI
        // longer. Only a gain of exactly two edges marks it early, because the
        // strobe's return to idle can add edges at random after a late one.
        REREAD:
          if (index == 6'd32) begin
            state <= FINISH;
          end else if (curve_pass[index[4:0]]) begin
            index <= index + 6'd1;
          end else begin
            burst_start <= 1'b1;
            position    <= first + {3'd0, index[4:0]};
            burst_hold  <= {1'b0, hold} + 9'd2;
            state       <= REREAD_WAIT;
          end

        REREAD_WAIT:
          if (burst_done) begin
            reread_edges[index[4:0]] <= edges;
            reread_done[index[4:0]]  <= 1'b1;
            index <= index + 6'd1;
            state <= REREAD;
          end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

  // CURVE WORD
  // Classes: 0 not judged, 1 pass, 2 early, 3 late. Each position's class is formed from its own registers, so
  // that a register read only selects among them.
  logic [1:0] position_class [POSITIONS];

  always_comb
    for (int i = 0; i < POSITIONS; i++) begin
      if (!curve_scanned[i])
        position_class[i] = CLASS_NONE;
      else if (curve_pass[i])
        position_class[i] = CLASS_PASS;
      else if (taken)
        position_class[i] = 5'(i) < taken_start ? CLASS_EARLY : CLASS_LATE;
      else if (reread_done[i])
        position_class[i] = {1'b0, reread_edges[i]} == {1'b0, curve_edges[i]} + 8'd2 ? CLASS_EARLY : CLASS_LATE;
      else
        position_class[i] = CLASS_NONE;
    end

  assign curve_word = {8'd0, reread_done[curve_index], reread_edges[curve_index], 4'd0, curve_scanned[curve_index],
                       position_class[curve_index], curve_pass[curve_index], curve_lvl[curve_index],
                       curve_edges[curve_index]};

endmodule
