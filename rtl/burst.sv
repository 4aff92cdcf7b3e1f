// Burst engine for reads, writes and calibration bursts.
module burst #(
  parameter int PINS = 9
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,

  // REQUEST
  input  logic               start,
  input  logic [1:0]         kind,          // 0 read, 1 write, 2 calibration
  input  logic [7:0]         position,      // first enable UI of a read
  input  logic [8:0]         hold,          // enable length of a read in UI
  input  logic               flush_after,   // flush the read FIFO after a read
  input  logic [7:0]         read_gap,      // clk cycles
  input  logic [7:0]         settle,        // clk cycles
  input  logic [16*PINS-1:0] write_beat,
  output logic               write_take,    // write_beat is taken this cycle
  output logic [1:0]         write_index,
  output logic               busy,
  output logic               done,

  // RESULT
  input  logic [6:0]         edges_seen,    // synchronised slice outputs
  input  logic               lvl_seen,
  output logic [6:0]         edges,
  output logic               lvl,
  input  logic               rx_valid,
  output logic               beat_take,     // rx beat belongs to this read
  output logic [2:0]         beats,         // beats taken so far

  // SLICE SIDE
  output logic [16*PINS-1:0] tx_beat,
  output logic [15:0]        tx_gate,
  output logic [1:0]         tx_oe_dq,
  output logic [1:0]         tx_oe_dqs,
  output logic               mem_read,
  output logic               mem_write,
  output logic               slice_reset,
  output logic               flush
);

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, CAL = 2'd2;

  typedef enum logic [2:0] {IDLE, GAP, STREAM, SETTLE, RESET, WBEATS, WTAIL} state_t;

  state_t     state;
  logic [1:0] kind_held;
  logic [7:0] position_held;
  logic [9:0] stop;
  logic       flush_held;
  logic [5:0] beat;
  logic [7:0] count;
  logic [8:0] since_read;
  logic       gap_met;
  logic       taking;

  // Enable bits of clk beat n of a read: UI 16n + i counted from the
  // reference edge, the clk edge after the one that raises mem_read.
  function automatic logic [15:0] gate_bits(input logic [5:0] index, input logic [7:0] first,
                                            input logic [9:0] last_after);
    logic [9:0] ui;
    for (int i = 0; i < 16; i++) begin
      ui = {index, 4'(i)};
      gate_bits[i] = ui >= {2'b00, first} && ui < last_after;
    end
  endfunction

  assign gap_met = since_read >= {1'b0, read_gap} + 9'd5;
  assign busy    = state != IDLE;

  assign write_take  = (state == IDLE && start && kind == WRITE) || (state == WBEATS && beat != 6'd4);
  assign write_index = state == WBEATS ? beat[1:0] : 2'd0;

  assign taking    = state == STREAM || state == SETTLE;
  assign beat_take = taking && rx_valid && beats < 3'd4;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      kind_held     <= READ;
      position_held <= '0;
      stop          <= '0;
      flush_held    <= 1'b0;
      beat          <= '0;
      count         <= '0;
      since_read    <= 9'h1ff;
      edges         <= '0;
      lvl           <= 1'b0;
      beats         <= '0;
      done          <= 1'b0;
      tx_beat       <= '0;
      tx_gate       <= '0;
      tx_oe_dq      <= '0;
      tx_oe_dqs     <= '0;
      mem_read      <= 1'b0;
      mem_write     <= 1'b0;
      slice_reset   <= 1'b0;
      flush         <= 1'b0;
    end else if (clear) begin
      state       <= IDLE;
      done        <= 1'b0;
      tx_beat     <= '0;
      tx_gate     <= '0;
      tx_oe_dq    <= '0;
      tx_oe_dqs   <= '0;
      mem_read    <= 1'b0;
      mem_write   <= 1'b0;
      slice_reset <= 1'b0;
      flush       <= 1'b0;
    end else begin
      mem_read  <= 1'b0;
      mem_write <= 1'b0;
      done      <= 1'b0;
      if (since_read != 9'h1ff) since_read <= since_read + 9'd1;
      if (taking && rx_valid && beats != 3'd7) beats <= beats + 3'd1;

      case (state)
        // REQUEST
        IDLE:
          if (start) begin
            kind_held     <= kind;
            position_held <= kind == CAL ? 8'd0 : position;
            stop          <= kind == CAL ? 10'd64 : {2'b00, position} + {1'b0, hold};
            flush_held    <= flush_after;
            beats         <= '0;
            if (kind == WRITE) begin
              mem_write <= 1'b1;
              tx_beat   <= write_beat;
              tx_oe_dq  <= 2'b11;
              tx_oe_dqs <= 2'b11;
              beat      <= 6'd1;
              state     <= WBEATS;
            end else begin
              state <= GAP;
            end
          end

        // READ SPACING
        // Read commands are read_gap + 5 cycles apart. A preamble and burst
        // last 34 ns, under 5 cycles, so the bus idles for at least read_gap
        // cycles between the end of one burst and the next preamble.
        GAP:
          if (gap_met) begin
            mem_read   <= kind_held == READ;
            since_read <= '0;
            tx_gate    <= gate_bits(6'd0, position_held, stop);
            tx_oe_dqs  <= kind_held == CAL ? 2'b11 : 2'b00;
            beat       <= 6'd1;
            state      <= STREAM;
          end

        // GATE ENABLE
        STREAM:
          if ({beat, 4'd0} < stop) begin
            tx_gate   <= gate_bits(beat, position_held, stop);
            tx_oe_dqs <= kind_held == CAL ? 2'b11 : 2'b00;
            beat      <= beat + 6'd1;
          end else begin
            tx_gate   <= '0;
            tx_oe_dqs <= '0;
            count     <= settle;
            state     <= SETTLE;
          end

        // EDGE COUNT AND LEVEL
        SETTLE:
          if (count == 8'd0) begin
            edges       <= edges_seen;
            lvl         <= lvl_seen;
            slice_reset <= 1'b1;
            flush       <= flush_held;
            count       <= 8'd3;
            state       <= RESET;
          end else begin
            count <= count - 8'd1;
          end

        // SLICE RESET AND FLUSH
        // The reset is two cycles long and the flush outlasts it by two, so a
        // word clock edge from the reset's release cannot stay in the FIFO.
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
          if (beat == 6'd4) begin
            tx_beat   <= '0;
            tx_oe_dq  <= 2'b00;
            tx_oe_dqs <= 2'b00;
            count     <= 8'd1;
            state     <= WTAIL;
          end else begin
            tx_beat <= write_beat;
            beat    <= beat + 6'd1;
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
