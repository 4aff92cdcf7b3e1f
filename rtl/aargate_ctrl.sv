// Controller logic of aargate for eight DQ bits and DBI on one strobe.
module aargate_ctrl (
  input  logic         clk,
  input  logic         clk2x,
  input  logic         rst_n,

  // REGISTERS
  input  logic [7:0]   reg_addr,
  input  logic         reg_write,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,

  // HOST
  input  logic         host_write,
  input  logic         host_read,
  input  logic [127:0] host_wdata,
  output logic         host_ready,
  output logic [127:0] host_rdata,
  output logic         host_rvalid,
  output logic         ready,
  output logic         error,
  output logic         alarm,

  // MEMORY DIE
  output logic         mem_read,
  output logic         mem_write,

  // SLICES
  output logic [71:0]  w,
  output logic [7:0]   g,
  output logic         oe_dq,
  output logic         oe_dqs,
  output logic [47:0]  sel,
  output logic [44:0]  trim_r,
  output logic [44:0]  trim_f,
  output logic         cal,
  output logic         slice_rstn,
  input  logic [71:0]  word,
  input  logic         wclk,
  input  logic [6:0]   edges,
  input  logic         lvl
);

  localparam int PINS = 9;

  localparam logic [2:0] STEP_OFFSET = 3'd3, STEP_GATE = 3'd4, STEP_CENTRE = 3'd5, STEP_DONE = 3'd6;
  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, CAL = 2'd2;

  // RESETS AND CLK PHASE
  logic rst_clk_n, rst_2x_n;
  logic clk_toggle;

  reset_sync clk_reset (.clk(clk),   .rst_n(rst_n), .sync_rst_n(rst_clk_n));
  reset_sync fast_reset (.clk(clk2x), .rst_n(rst_n), .sync_rst_n(rst_2x_n));

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) clk_toggle <= 1'b0;
    else            clk_toggle <= ~clk_toggle;

  // REGISTERS
  logic                start, restart, dbi_enable, prbs_run;
  logic [2:0]          skip;
  logic [1:0]          prbs_select;
  logic [7:0]          scan_first, train_hold, mission_hold, read_gap, settle;
  logic [31:0]         vref_wait, timeout_offset, timeout_gate, timeout_centre;
  logic                gate_override, delay_override;
  logic [7:0]          gate_value;
  logic [5:0]          delay_value;
  logic [2*PINS-1:0]   trim_override;
  logic [5*2*PINS-1:0] trim_value;
  logic [9:0]          set_errors;
  logic [2:0]          set_alarms;
  logic [4:0]          curve_index;
  logic [31:0]         curve_word;
  logic [5:0]          table_index;
  logic [PINS-1:0]     table_word;

  // SEQUENCER
  logic       clear, offset_start, gate_start, centre_start;
  logic [2:0] step, timeout;
  logic       slice_hold;
  logic       offset_fail, gate_fail, centre_fail;

  // BURST ENGINE
  logic               burst_start, burst_busy, burst_done, burst_flush;
  logic [1:0]         burst_kind;
  logic [7:0]         burst_position;
  logic [8:0]         burst_hold;
  logic [16*PINS-1:0] write_beat;
  logic               write_take;
  logic [1:0]         write_index;
  logic [6:0]         edges_seen, edges_taken;
  logic               lvl_seen, lvl_taken;
  logic               beat_take;
  logic [2:0]         beats;
  logic [16*PINS-1:0] tx_beat;
  logic [15:0]        tx_gate;
  logic [1:0]         tx_oe_dq, tx_oe_dqs;
  logic               slice_reset, flush;

  // READ PATH
  logic               fifo_empty, fifo_read;
  logic [8*PINS-1:0]  fifo_word;
  logic [16*PINS-1:0] rx_beat;
  logic               rx_valid;
  logic               fifo_flush, flush_2x;

  // TRAINERS
  logic               oc_burst, oc_done, oc_short;
  logic signed [4:0]  oc_sweep;
  logic [5*2*PINS-1:0] oc_codes;
  logic [2*PINS-1:0]  oc_failed;

  logic               gt_burst, gt_done, gt_taken;
  logic [7:0]         gt_position, gt_trained, gt_run_first, gt_run_last;
  logic [8:0]         gt_hold;
  logic [5:0]         gt_runs, gt_low;
  logic               gt_absent, gt_short, gt_no_window, gt_false, gt_isolated;

  logic               ct_burst, ct_write, ct_done, ct_load;
  logic [5:0]         ct_sweep, ct_trained, ct_run_first, ct_run_last;
  logic               ct_at_end, ct_no_window;
  logic [PINS-1:0]    ct_mask;

  // MISSION
  logic               ms_burst, ms_write, ms_host, ms_prbs, ms_begin, ms_count;

  // HELD BEAT
  logic [16*PINS-1:0] rx_held;
  logic               take_held, check_held;
  logic [16*PINS-1:0] mismatch_held;
  logic               counting;

  // PRBS
  logic               prbs_mode, prbs_load;
  logic [16*PINS-1:0] prbs_beat;
  logic [16*PINS-1:0] mismatch;
  logic [4:0]         beat_errors [PINS];
  logic [PINS-1:0]    clean;
  logic [PINS-1:0]    read_clean;
  logic [7*PINS-1:0]  error_sum, prbs_errors;
  logic [2:0]         missing;

  // CODES
  logic [7:0]          gate_position;
  logic [5:0]          delay_code, sel_code;
  logic [5*2*PINS-1:0] trim_codes;
  logic [47:0]         sel_next;
  logic [16*PINS-1:0]  host_wire;
  logic [127:0]        host_data;

  regs #(.PINS(PINS)) registers (
    .clk(clk), .rst_n(rst_clk_n),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .start(start), .restart(restart), .skip(skip), .dbi_enable(dbi_enable),
    .prbs_select(prbs_select), .prbs_run(prbs_run),
    .scan_first(scan_first), .train_hold(train_hold), .mission_hold(mission_hold),
    .read_gap(read_gap), .settle(settle), .vref_wait(vref_wait),
    .timeout_offset(timeout_offset), .timeout_gate(timeout_gate), .timeout_centre(timeout_centre),
    .gate_override(gate_override), .gate_value(gate_value),
    .delay_override(delay_override), .delay_value(delay_value),
    .trim_override(trim_override), .trim_value(trim_value),
    .clear(clear), .step(step), .ready(ready), .host_ready(host_ready), .busy(burst_busy),
    .set_errors(set_errors), .set_alarms(set_alarms), .error(error), .alarm(alarm),
    .cal_failed(oc_failed), .trained_trims(oc_codes), .trim_codes(trim_codes),
    .gate_trained(gt_trained), .gate_taken(gt_taken), .gate_run_first(gt_run_first),
    .gate_run_last(gt_run_last), .gate_runs(gt_runs), .gate_low_openings(gt_low),
    .gate_position(gate_position),
    .centre_trained(ct_trained), .centre_run_first(ct_run_first), .centre_run_last(ct_run_last),
    .centre_at_end(ct_at_end), .pin_mask(ct_mask), .delay_code(sel_code),
    .curve_index(curve_index), .curve_word(curve_word), .table_index(table_index), .table_word(table_word),
    .prbs_begin(ms_begin), .prbs_count(ms_count), .prbs_errors(prbs_errors)
  );

  seq sequencer (
    .clk(clk), .rst_n(rst_clk_n), .start(start), .restart(restart), .skip(skip),
    .vref_wait(vref_wait), .timeout_offset(timeout_offset), .timeout_gate(timeout_gate),
    .timeout_centre(timeout_centre),
    .clear(clear), .offset_start(offset_start), .gate_start(gate_start), .centre_start(centre_start),
    .offset_done(oc_done), .offset_fail(offset_fail), .gate_done(gt_done), .gate_fail(gate_fail),
    .centre_done(ct_done), .centre_fail(centre_fail),
    .step(step), .ready(ready), .slice_hold(slice_hold), .timeout(timeout)
  );

  assign offset_fail = |oc_failed || oc_short;
  assign gate_fail   = gt_absent || gt_short || gt_no_window;
  assign centre_fail = ct_no_window;

  // FLAGS
  assign set_errors = {ct_done && ct_mask != '0, ct_done && ct_no_window,
                       gt_done && gt_no_window, gt_done && gt_short, gt_done && gt_absent,
                       oc_done && oc_short, oc_done && oc_failed != '0, timeout};
  assign set_alarms = {ct_done && ct_at_end, gt_done && gt_isolated, gt_done && gt_false};

  // TRAINERS
  offset_cal #(.PINS(PINS)) offset (
    .clk(clk), .rst_n(rst_clk_n), .clear(clear), .start(offset_start), .done(oc_done),
    .burst_start(oc_burst), .burst_done(burst_done && step == STEP_OFFSET),
    .beat_take(take_held), .rx_beat(rx_held), .beats(beats),
    .sweep_code(oc_sweep), .codes(oc_codes), .failed(oc_failed), .short_burst(oc_short)
  );

  gate_train gate (
    .clk(clk), .rst_n(rst_clk_n), .clear(clear), .start(gate_start), .first(scan_first), .hold(train_hold),
    .done(gt_done),
    .burst_start(gt_burst), .position(gt_position), .burst_hold(gt_hold),
    .burst_done(burst_done && step == STEP_GATE), .edges(edges_taken), .lvl(lvl_taken),
    .trained(gt_trained), .taken(gt_taken), .run_first(gt_run_first), .run_last(gt_run_last),
    .runs(gt_runs), .low_openings(gt_low), .absent(gt_absent), .preamble_short(gt_short),
    .no_window(gt_no_window), .false_window(gt_false), .isolated(gt_isolated),
    .curve_index(curve_index), .curve_word(curve_word)
  );

  centre_train #(.PINS(PINS)) centre (
    .clk(clk), .rst_n(rst_clk_n), .clear(clear), .start(centre_start), .done(ct_done),
    .prbs_load(ct_load), .burst_start(ct_burst), .burst_write(ct_write),
    .burst_done(burst_done && step == STEP_CENTRE), .read_clean(read_clean), .sweep_code(ct_sweep),
    .trained(ct_trained), .run_first(ct_run_first), .run_last(ct_run_last), .at_end(ct_at_end),
    .mask(ct_mask), .no_window(ct_no_window),
    .table_index(table_index), .table_word(table_word)
  );

  mission host (
    .clk(clk), .rst_n(rst_clk_n), .clear(clear), .enable(ready),
    .host_write(host_write), .host_read(host_read), .host_ready(host_ready), .prbs_run(prbs_run),
    .burst_start(ms_burst), .burst_write(ms_write), .engine_busy(burst_busy),
    .burst_done(burst_done && step == STEP_DONE),
    .host_burst(ms_host), .prbs_data(ms_prbs), .prbs_begin(ms_begin), .prbs_count(ms_count)
  );

  // CODES IN USE
  assign gate_position = gate_override ? gate_value : gt_trained;
  assign delay_code    = delay_override ? delay_value : ct_trained;
  assign sel_code      = step == STEP_CENTRE ? ct_sweep : delay_code;

  always_comb
    for (int s = 0; s < 2*PINS; s++) begin
      logic signed [4:0] code;
      if (step == STEP_OFFSET)    code = oc_sweep;
      else if (trim_override[s])  code = trim_value[5*s +: 5];
      else                        code = oc_codes[5*s +: 5];
      trim_codes[5*s +: 5] = code < 0 ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
    end

  dline_code thermometer (.code(sel_code), .sel(sel_next));

  // STATIC OUTPUTS
  // Codes reach the slices only while no burst is in flight.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      sel    <= '0;
      trim_r <= '0;
      trim_f <= '0;
      cal    <= 1'b0;
    end else if (!burst_busy) begin
      sel    <= sel_next;
      trim_r <= trim_codes[0 +: 5*PINS];
      trim_f <= trim_codes[5*PINS +: 5*PINS];
      cal    <= step == STEP_OFFSET;
    end

  // The slices are cleared while rst_n is low, while the sequencer holds
  // them and after every read.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) slice_rstn <= 1'b0;
    else            slice_rstn <= !(slice_hold || slice_reset);

  // BURST REQUESTS
  always_comb begin
    burst_start    = 1'b0;
    burst_kind     = READ;
    burst_position = gate_position;
    burst_hold     = {1'b0, mission_hold};
    burst_flush    = 1'b1;
    case (step)
      STEP_OFFSET: begin
        burst_start = oc_burst;
        burst_kind  = CAL;
      end
      STEP_GATE: begin
        burst_start    = gt_burst;
        burst_position = gt_position;
        burst_hold     = gt_hold;
      end
      STEP_CENTRE: begin
        burst_start = ct_burst;
        burst_kind  = ct_write ? WRITE : READ;
      end
      STEP_DONE: begin
        burst_start = ms_burst;
        burst_kind  = ms_write ? WRITE : READ;
        burst_flush = 1'b0;
      end
      default: ;
    endcase
  end

  bit_sync #(.WIDTH(8)) slice_sync (.clk(clk), .rst_n(rst_clk_n), .d({lvl, edges}), .q({lvl_seen, edges_seen}));

  burst #(.PINS(PINS)) engine (
    .clk(clk), .rst_n(rst_clk_n), .clear(clear),
    .start(burst_start), .kind(burst_kind), .position(burst_position), .hold(burst_hold),
    .flush_after(burst_flush), .read_gap(read_gap), .settle(settle),
    .write_beat(write_beat), .write_take(write_take), .write_index(write_index),
    .busy(burst_busy), .done(burst_done),
    .edges_seen(edges_seen), .lvl_seen(lvl_seen), .edges(edges_taken), .lvl(lvl_taken),
    .rx_valid(rx_valid), .beat_take(beat_take), .beats(beats),
    .tx_beat(tx_beat), .tx_gate(tx_gate), .tx_oe_dq(tx_oe_dq), .tx_oe_dqs(tx_oe_dqs),
    .mem_read(mem_read), .mem_write(mem_write), .slice_reset(slice_reset), .flush(flush)
  );

  // HELD BEAT
  // A read beat changes on the clk2x edge in the middle of a clk cycle, half
  // a cycle before clk takes it. The counts and the PRBS check need more
  // than that, so they work on a copy held for one cycle, and the generators
  // step for a read beat when its copy is checked. The check's mismatches are
  // held for one more cycle before their errors are summed. The last beat is
  // summed well before burst_done, which follows the settle and slice reset.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      rx_held       <= '0;
      take_held     <= 1'b0;
      check_held    <= 1'b0;
      mismatch_held <= '0;
      counting      <= 1'b0;
    end else begin
      if (beat_take)  rx_held       <= rx_beat;
      if (check_held) mismatch_held <= mismatch;
      take_held  <= beat_take && !clear;
      check_held <= prbs_mode && beat_take && !clear;
      counting   <= check_held;
    end

  always_comb
    for (int p = 0; p < PINS; p++) begin
      beat_errors[p] = 5'd0;
      for (int k = 0; k < 16; k++) beat_errors[p] = beat_errors[p] + {4'd0, mismatch_held[16*p + k]};
    end

  // PRBS, CENTRING AND MISSION LOOP
  // Training and the PRBS loop send PRBS on all nine pins, DBI pin included,
  // so that every pin is centred on a busy pattern.
  assign prbs_mode = step == STEP_CENTRE || (step == STEP_DONE && ms_prbs);
  assign prbs_load = ct_load || ms_begin;

  // The generators' own error counts are left open (lint waived): the sums
  // are taken from the held mismatches above.
  /* verilator lint_off PINCONNECTEMPTY */
  for (genvar p = 0; p < PINS; p++) begin : pin
    prbs generator (
      .clk(clk), .rst_n(rst_clk_n),
      .select(step == STEP_CENTRE ? 2'd0 : prbs_select),
      .seed({27'h7ff_ffff, 4'hf ^ 4'(p)}),
      .load(prbs_load),
      .mark(prbs_mode && write_take && write_index == 2'd0),
      .restore(prbs_mode && burst_start && burst_kind == READ && !burst_busy),
      .advance((prbs_mode && write_take) || check_held),
      .bits(prbs_beat[16*p +: 16]),
      .check(check_held),
      .received(rx_held[16*p +: 16]),
      .mismatch(mismatch[16*p +: 16]),
      .errors()
    );
  end
  /* verilator lint_on PINCONNECTEMPTY */

  // Per read: pins clean in every beat, and their error sums.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      clean     <= '0;
      error_sum <= '0;
    end else if (burst_start && !burst_busy) begin
      clean     <= '1;
      error_sum <= '0;
    end else if (counting) begin
      for (int p = 0; p < PINS; p++) begin
        clean[p]            <= clean[p] && mismatch_held[16*p +: 16] == 16'd0;
        error_sum[7*p +: 7] <= error_sum[7*p +: 7] + {2'd0, beat_errors[p]};
      end
    end

  // A beat that never came counts 16 errors on every pin.
  assign missing = beats >= 3'd4 ? 3'd0 : 3'd4 - beats;

  always_comb
    for (int p = 0; p < PINS; p++) begin
      read_clean[p]         = clean[p] && missing == 3'd0;
      prbs_errors[7*p +: 7] = error_sum[7*p +: 7] + {missing, 4'd0};
    end

  // DATA PATH
  dbi #(.UIS(16)) inversion (
    .enable(dbi_enable), .write_data(host_wdata), .write_wire(host_wire),
    .read_wire(rx_beat), .read_data(host_data)
  );

  assign write_beat = prbs_mode ? prbs_beat : host_wire;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      host_rdata  <= '0;
      host_rvalid <= 1'b0;
    end else begin
      host_rvalid <= step == STEP_DONE && ms_host && beat_take;
      if (step == STEP_DONE && ms_host && beat_take) host_rdata <= host_data;
    end

  // SLICE SIDE
  assign fifo_flush = flush || clear;

  // The flush reaches the gearbox and the FIFO's read side from a clk2x
  // flop, a clk2x edge after the clk edge that raised it, rather than in half
  // a clk cycle across the two clock trees. It lasts at least four clk
  // cycles and ends long before the next read's words arrive.
  always_ff @(posedge clk2x or negedge rst_2x_n)
    if (!rst_2x_n) flush_2x <= 1'b1;
    else           flush_2x <= fifo_flush;

  gearbox #(.PINS(PINS)) words (
    .clk2x(clk2x), .rst_n(rst_2x_n), .clk_toggle(clk_toggle),
    .tx_beat(tx_beat), .tx_gate(tx_gate), .tx_oe_dq(tx_oe_dq), .tx_oe_dqs(tx_oe_dqs),
    .w(w), .g(g), .oe_dq(oe_dq), .oe_dqs(oe_dqs),
    .flush(flush_2x), .fifo_empty(fifo_empty), .fifo_word(fifo_word), .fifo_read(fifo_read),
    .rx_beat(rx_beat), .rx_valid(rx_valid)
  );

  // The FIFO holds two bursts. Its write side sees the read pointer only on
  // wclk edges, so the pointer is stale when a burst starts, and a second
  // burst of room keeps the full flag from refusing a word. The flag is left
  // open here (lint waived) because nothing in clk2x could act on it.
  /* verilator lint_off PINCONNECTEMPTY */
  rdfifo #(.WIDTH(8*PINS), .DEPTH(16)) fifo (
    .rst_n(rst_n), .clk2x(clk2x), .read_rst_n(rst_2x_n), .flush(flush_2x),
    .wclk(wclk), .write(1'b1), .wdata(word), .full(),
    .read(fifo_read), .rdata(fifo_word), .empty(fifo_empty)
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
