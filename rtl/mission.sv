// Host bursts and the PRBS loop after bring-up.
module mission (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic enable,          // bring-up done
  input  logic host_write,
  input  logic host_read,
  output logic host_ready,
  input  logic prbs_run,

  // BURSTS
  output logic burst_start,
  output logic burst_write,
  input  logic engine_busy,
  input  logic burst_done,
  output logic host_burst,      // the burst in flight is a host burst
  output logic prbs_data,       // write data and checkers belong to the PRBS loop
  output logic prbs_begin,      // generators to their seeds, counters cleared
  output logic prbs_count       // a PRBS read is done
);

  typedef enum logic [2:0] {IDLE, HOST, PRBS_LOAD, PRBS_WRITE, PRBS_WRITE_WAIT, PRBS_READ, PRBS_READ_WAIT} state_t;

  state_t state;
  logic   running;
  logic   host_go;

  assign host_ready  = enable && state == IDLE && !engine_busy && !prbs_run;
  assign host_go     = host_ready && (host_write || host_read);
  assign burst_start = host_go || state == PRBS_WRITE || state == PRBS_READ;
  assign burst_write = (state == IDLE && host_write) || state == PRBS_WRITE;
  assign host_burst  = host_go || state == HOST;
  assign prbs_begin  = state == PRBS_LOAD;
  assign prbs_data   = state == PRBS_WRITE || state == PRBS_WRITE_WAIT || state == PRBS_READ
                       || state == PRBS_READ_WAIT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      running    <= 1'b0;
      prbs_count <= 1'b0;
    end else if (clear) begin
      state      <= IDLE;
      running    <= 1'b0;
      prbs_count <= 1'b0;
    end else begin
      prbs_count <= 1'b0;

      case (state)
        IDLE:
          if (host_go) begin
            state <= HOST;
          end else if (enable && prbs_run && !engine_busy) begin
            running <= 1'b1;
            if (running) state <= PRBS_WRITE;
            else         state <= PRBS_LOAD;
          end else if (!prbs_run) begin
            running <= 1'b0;
          end

        HOST:
          if (burst_done) state <= IDLE;

        // PRBS LOOP
        // The generators run on from burst to burst. Each read is checked
        // against the burst written just before it, which the memory returns.
        PRBS_LOAD:
          state <= PRBS_WRITE;

        PRBS_WRITE:
          state <= PRBS_WRITE_WAIT;

        PRBS_WRITE_WAIT:
          if (burst_done) state <= PRBS_READ;

        PRBS_READ:
          state <= PRBS_READ_WAIT;

        PRBS_READ_WAIT:
          if (burst_done) begin
            prbs_count <= 1'b1;
            state      <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
