// Burst engine for reads, writes and calibration bursts.
module burst (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,

  // REQUEST
  input  logic        start,
  input  logic [1:0]  kind,               // 0 read, 1 write, 2 calibration
  input  logic [7:0]  position,           // first enable UI of a read
  input  logic [8:0]  hold,               // enable length of a read in UI
  input  logic [7:0]  read_gap,           // clk cycles
  input  logic [7:0]  settle,             // clk cycles
  output logic        write_take,         // the gearbox takes a write beat at the next edge
  output logic        read_start,         // a read or calibration burst is accepted
  output logic        busy,
  output logic        done,

  // RESULT
  input  logic [6:0]  edges_seen,         // synchronised slice outputs
  input  logic        lvl_seen,
  output logic [6:0]  edges,
  output logic        lvl,
  input  logic        beat_ready,         // the read buffer holds a whole beat
  input  logic        check_mode,         // a beat of the burst leaves the buffer once it is checked
  input  logic        checked,
  output logic        beat_waiting,       // a beat of the burst's four waits in the buffer
  output logic        buffer_take,
  output logic        beat_take,          // the beat taken belongs to the burst's four
  output logic [2:0]  beats,              // beats seen so far, saturating

  // SLICE SIDE
  output logic [15:0] tx_gate,            // to the gearbox, taken at the next edge
  output logic [1:0]  tx_oe_dq,
  output logic [1:0]  tx_oe_dqs,
  output logic        mem_read,
  output logic        mem_write,
  output logic        slice_reset,
  output logic        flush
);

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, CAL = 2'd2;

  // The first enable word of a burst reaches the serialiser a clk2x period after the clk edge that samples
  // mem_read, so beat n of the enable holds UI 16n + 8 to 16n + 23 counted from that edge.
  localparam logic signed [10:0] FIRST_UI = 11'sd8;

  typedef enum logic [2:0] {IDLE, GAP, STREAM, SETTLE, RESET, WBEATS, WTAIL} state_t;

  state_t             state;
  logic [1:0]         kind_held;
  logic [1:0]         write_beat;
  logic signed [10:0] to_open, to_close;  // first enable UI and the one after the last, from the beat's first UI
  logic [7:0]         count;
  logic [8:0]         since_read;
  logic               gap_met, taking, starting;

  assign starting   = state == IDLE && start;
  assign read_start = starting && kind != WRITE;
  assign gap_met    = since_read >= {1'b0, read_gap} + 9'd5;
  assign busy       = state != IDLE;

  // TRANSMIT
  // Write beats and enable beats are set up a cycle ahead of the edge at which the gearbox takes them. A write's
  // beats follow its command, so that the memory has the command before the first bit. A calibration burst turns
  // its strobe on one word ahead of the gate enable, because the gate's latch takes a standing enable only after
  // the strobe has been low for about 0.6 UI, longer than the first low of a strobe driver that comes on with it.
  assign write_take = state == WBEATS;
  assign tx_oe_dq   = {2{write_take}};
  assign tx_oe_dqs  = {2{write_take || (state == STREAM && kind_held == CAL)}}
                      | {state == GAP && kind_held == CAL, 1'b0};

  // UI i of the beat is enabled when to_open <= i < to_close. Each bound is first placed before, inside or after
  // the beat's 16 UI, so that the 16 bits are two thermometer decodes of four bits.
  logic open_before, open_after, close_before, close_after;

  assign open_before  = to_open[10];
  assign open_after   = !to_open[10] && to_open[9:4] != '0;
  assign close_before = to_close[10];
  assign close_after  = !to_close[10] && to_close[9:4] != '0;

  always_comb
    for (int i = 0; i < 16; i++)
      tx_gate[i] = state == STREAM && !open_after && !close_before
                   && (open_before || to_open[3:0] <= 4'(i)) && (close_after || to_close[3:0] > 4'(i));

  // RECEIVE
  // Every beat that arrives is taken out of the buffer and counted; only the first four belong to the burst.
  assign taking       = state == STREAM || state == SETTLE;
  assign beat_waiting = taking && beat_ready && beats < 3'd4;
  assign beat_take    = beat_waiting && (!check_mode || checked);
  assign buffer_take  = beat_take || (taking && beat_ready && beats >= 3'd4);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      kind_held     <= READ;
      to_open       <= '0;
      to_close      <= '0;
      write_beat    <= '0;
      count         <= '0;
      since_read    <= 9'h1ff;
      edges         <= '0;
      lvl           <= 1'b0;
      beats         <= '0;
      done          <= 1'b0;
      mem_read      <= 1'b0;
      mem_write     <= 1'b0;
      slice_reset   <= 1'b0;
      flush         <= 1'b0;
    end else if (clear) begin
      state       <= IDLE;
      done        <= 1'b0;
      mem_read    <= 1'b0;
      mem_write   <= 1'b0;
      slice_reset <= 1'b0;
      flush       <= 1'b0;
    end else begin
      mem_read  <= 1'b0;
      mem_write <= 1'b0;
      done      <= 1'b0;
      if (since_read != 9'h1ff) since_read <= since_read + 9'd1;
      if (buffer_take && beats != 3'd7) beats <= beats + 3'd1;

      case (state)
        // REQUEST
        IDLE:
          if (start) begin
            kind_held     <= kind;
            to_open       <= kind == CAL ? 11'sd0 : $signed({3'b000, position}) - FIRST_UI;
            to_close      <= kind == CAL ? 11'sd64 : $signed({2'b00, hold});
            beats         <= '0;
            write_beat    <= 2'd0;
            if (kind == WRITE) begin
              mem_write <= 1'b1;
              state     <= WBEATS;
            end else begin
              state <= GAP;
            end
          end

        // READ SPACING
        // Read commands are read_gap + 5 cycles apart. A preamble and burst last 34 ns, under 5 cycles, so the
        // bus idles for at least read_gap cycles between the end of one burst and the next preamble. A
        // calibration burst sends no command and drives the strobe itself, so it goes at once.
        // The enable's close is counted from its open here, off the request's path.
        GAP:
          if (gap_met || kind_held == CAL) begin
            mem_read   <= kind_held == READ;
            since_read <= '0;
            to_close   <= to_close + to_open;
            state      <= STREAM;
          end

        // GATE ENABLE
        STREAM:
          if (to_close > 11'sd16) begin
            to_open  <= to_open - 11'sd16;
            to_close <= to_close - 11'sd16;
          end else begin
            count <= settle;
            state <= SETTLE;
          end

        // EDGE COUNT AND LEVEL
        // The count starts once the enable has closed, and the last beats may still be under check after it. A
        // calibration burst needs no edge count, so it ends once its four beats are in.
        SETTLE:
          if ((count == 8'd0 || (kind_held == CAL && beats >= 3'd4)) && !beat_waiting) begin
            edges       <= edges_seen;
            lvl         <= lvl_seen;
            slice_reset <= 1'b1;
            flush       <= 1'b1;
            count       <= 8'd3;
            state       <= RESET;
          end else if (count != 8'd0) begin
            count <= count - 8'd1;
          end

        // SLICE RESET AND FLUSH
        // The reset is two cycles long and the flush outlasts it by two, so a word clock edge from the reset's
        // release cannot stay in the buffer.
        RESET: begin
          if (count == 8'd2) slice_reset <= 1'b0;
          if (count == 8'd0) begin
            flush <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            count <= count - 8'd1;
          end
        end

        // WRITE BEATS
        WBEATS:
          if (write_beat == 2'd3) begin
            count <= 8'd1;
            state <= WTAIL;
          end else begin
            write_beat <= write_beat + 2'd1;
          end

        WTAIL:
          if (count == 8'd0) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            count <= count - 8'd1;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
