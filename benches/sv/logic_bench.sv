`timescale 1ps/1fs

// A Verilator build copies a called task or function into every call site. The bench's pure functions are
// kept out of line and each heavy task is called from one place, which keeps the build small. The functions
// write no state that an event control waits on.
/* verilator lint_off IMPURE */

module logic_bench;
  import lane_pkg::*;

  localparam real CLK2X_PS  = 4000.0;
  localparam int  POSITIONS = 32;
  localparam int  CODES_ALL = 49;
  localparam int  MAX_DRIVES = 200;
  localparam real GUARD_PS  = 10.0;         // eye edge to a code judged sure to pass or fail
  localparam real NOISE_SIGMAS = 2.5;       // trim thresholds this close to zero may win either way
  localparam real SATURATION_SIGMAS = 1.2;  // beyond this a count of 32 reads all ones or none in 2 % of bursts

  // REGISTER ADDRESSES
  localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, ERRORS = 8'h02, ALARMS = 8'h03, CAL_FAIL = 8'h04,
                         GATE_RESULT = 8'h05, GATE_COUNTS = 8'h06, CENTRE_RESULT = 8'h07, PIN_MASK = 8'h08,
                         CODES = 8'h09, TRIMS = 8'h10, SCAN_FIRST = 8'h40, PRBS_BITS = 8'h50,
                         PRBS_ERRORS = 8'h51, CURVE = 8'h60;

  // Bits of ERRORS and ALARMS
  localparam int E_CALIBRATION = 3, E_ABSENT = 5, E_SHORT = 6, E_NO_CENTRE = 8, E_MASKED = 9;
  localparam int A_FALSE = 0, A_ISOLATED = 1, A_AT_END = 2;

  localparam logic [7:0] RESULTS [9] = '{GATE_RESULT, GATE_COUNTS, CENTRE_RESULT, PIN_MASK, CAL_FAIL, ERRORS, ALARMS,
                                         CODES, PRBS_BITS};

  localparam logic [2:0] STEP_RESET = 3'd0, STEP_IDLE = 3'd1, STEP_GATE = 3'd4, STEP_CENTRE = 3'd5, STEP_ERROR = 3'd7;

  // CONTROLLER, MODEL AND MEMORY DIE
  logic         clk, clk2x, rst_n;
  logic [7:0]   reg_addr = '0;
  logic         reg_write = 0;
  logic [31:0]  reg_wdata = '0, reg_rdata;
  logic         host_write = 0, host_read = 0;
  logic [127:0] host_wdata = '0, host_rdata;
  logic         host_ready, host_rvalid, ready, error, alarm;
  logic         mem_read, mem_write;
  logic [71:0]  w, word;
  logic [7:0]   g;
  logic         oe_dq, oe_dqs, cal, slice_rstn, wclk, lvl;
  logic [47:0]  sel;
  logic [44:0]  trim_r, trim_f;
  logic [6:0]   edges;
  logic [8:0]   far_dq, die_dq, mem_dq;
  logic         far_dqs, far_dqs_oe;
  logic         die_dq_oe, die_dqs, die_dqs_oe;
  logic         mem_dq_oe, mem_dqs, mem_dqs_oe;
  bit           answer = 1;                 // the memory die answers reads

  aargate_ctrl dut (.*);

  lane_model model (
    .clk2x, .w, .g, .oe_dq, .oe_dqs, .sel, .trim_r, .trim_f, .cal, .rstn(slice_rstn),
    .word, .wclk, .edges, .lvl, .mem_dq, .mem_dq_oe, .mem_dqs, .mem_dqs_oe, .far_dq, .far_dqs, .far_dqs_oe
  );

  mem_die die (
    .clk, .mem_write, .mem_read, .far_dq, .far_dqs, .far_dqs_oe,
    .mem_dq(die_dq), .mem_dq_oe(die_dq_oe), .mem_dqs(die_dqs), .mem_dqs_oe(die_dqs_oe)
  );

  // The die's outputs reach the model together, as the die sets them, so that the model sees each change whole.
  always @(die_dq, die_dq_oe, die_dqs, die_dqs_oe, answer) begin
    mem_dq     = die_dq;
    mem_dq_oe  = die_dq_oe && answer;
    mem_dqs    = die_dqs;
    mem_dqs_oe = die_dqs_oe && answer;
  end

  // CLOCKS
  // clk and clk2x rise in the same time step, set by one process.
  initial begin
    clk   = 0;
    clk2x = 0;
    forever begin
      #(CLK2X_PS / 2);
      clk2x = ~clk2x;
      if (clk2x) clk = ~clk;
    end
  end

  // CHECKS
  string name;
  int    checks = 0, failures = 0;

  function automatic void check(input bit condition, input string what);
    /*verilator no_inline_task*/
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endfunction

  // CYCLE BOUND
  int limit_cycles = 60000;
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > limit_cycles) $fatal(1, "logic_bench: case %s ran past %0d clk cycles", name, limit_cycles);
  end

  // MONITORS
  // Every read must find the gate closed and the edge count cleared by the slice reset after the read before.
  int reads_seen = 0, dirty_reads = 0;

  always @(posedge clk)
    if (mem_read === 1'b1) begin
      reads_seen++;
      if (model.gated !== 1'b0 || model.latched !== 1'b0 || edges !== 7'd0) begin
        dirty_reads++;
        if (dirty_reads <= 3)
          $display("logic_bench: read at %0.1f ps found gate %0d latch %0d edges %0d", $realtime, model.gated,
                   model.latched, edges);
      end
    end

  // REGISTER AND HOST ACCESS
  `include "register_access.svh"

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Waits for bring-up to end in DONE or ERROR.
  task automatic bring_up();
    int waited;
    clear_table();
    write_register(CONTROL, 32'h21);
    waited = 0;
    while (!(ready === 1'b1 || dut.step == STEP_ERROR) && waited < 40000) begin
      @(negedge clk);
      waited++;
    end
    check(waited < 40000, "bring-up did not end within 40000 cycles");
    wait_cycles(4);
  endtask

  // The logic takes the four beats in the four cycles after the one that carries host_write.
  task automatic host_write_burst(input logic [127:0] beats [4]);
    wait (host_ready === 1'b1);
    @(negedge clk);
    host_write = 1;
    @(negedge clk);
    host_write = 0;
    for (int b = 0; b < 4; b++) begin
      host_wdata = beats[b];
      @(negedge clk);
    end
    wait (host_ready === 1'b1);
  endtask

  task automatic host_read_burst(output logic [127:0] beats [4], output int count);
    int waited;
    wait (host_ready === 1'b1);
    @(negedge clk);
    host_read = 1;
    @(negedge clk);
    host_read = 0;
    count = 0;
    waited = 0;
    while (count < 4 && waited < 200) begin
      @(posedge clk);
      #(1000.0);
      if (host_rvalid === 1'b1) begin
        beats[count] = host_rdata;
        count++;
      end
      waited++;
    end
    wait (host_ready === 1'b1);
  endtask

  // CASE SETTINGS
  int  preamble = 4;
  int  beats = 0;
  int  glitches = 0;                        // at most two, the second after the first
  real glitch_from_ui [2] = '{0.0, 0.0};
  real glitch_to_ui [2] = '{0.0, 0.0};
  real latency = 20000.0;                   // clk edge that carries mem_read to the preamble's start (die)
  int  failing_pin = -1, failing_mode = 0;
  int  scan_first = 24;
  int  hold = 65;

  function automatic real pad_release_ps();
    return 0.5 * (model.dqs_pad_rise_ps + model.dqs_pad_fall_ps);
  endfunction

  // Released from a driven low, the strobe crosses back to its idle high this long after the pads release.
  function automatic real return_ps();
    return model.idle_tau_ps * $ln((model.idle_mv + model.dqs_swing_mv) / model.idle_mv);
  endfunction

  // Bit 0's rise and the preamble's fall at the gate's ck, from the clk edge that carries mem_read.
  function automatic real first_rise();
    return latency + preamble * UI_PS + model.dqs_pad_rise_ps + model.strx_rise_ps;
  endfunction

  function automatic real preamble_fall();
    return latency + model.dqs_pad_fall_ps + model.strx_fall_ps;
  endfunction

  // The enable of gate position p at the gate, from the same edge.
  function automatic real opening(int position);
    return LAUNCH_PS + model.enable_ps + position * UI_PS;
  endfunction

  // The latency that opens position p exactly ahead ps before bit 0's rise at the gate's ck.
  function automatic real anchored(int position, real ahead);
    return opening(position) + ahead - preamble * UI_PS - model.dqs_pad_rise_ps - model.strx_rise_ps;
  endfunction

  // Glitches driven low for 0.3 UI each, 3 UI apart. The last one's return to the idle high reaches the gate's
  // ck at a given time; the ones before it end while the strobe is still low, so they leave no edge of their own.
  function automatic void glitches_returning_at(input real at, input int count);
    glitches = count;
    for (int k = 0; k < count; k++) begin
      glitch_to_ui[k] = (at - model.strx_rise_ps - return_ps() - pad_release_ps() - latency) / UI_PS - 3.0 * (count - 1 - k);
      glitch_from_ui[k] = glitch_to_ui[k] - 0.3;
    end
  endfunction

  function automatic void glitch_returning_at(input real at);
    glitches_returning_at(at, 1);
  endfunction

  // A glitch driven low for 0.3 UI whose fall reaches the gate's ck at a given time.
  function automatic void glitch_falling_at(input real at);
    glitches = 1;
    glitch_from_ui[0] = (at - model.strx_fall_ps - model.dqs_pad_fall_ps - latency) / UI_PS;
    glitch_to_ui[0] = glitch_from_ui[0] + 0.3;
  endfunction

  // STROBE AT THE GATE
  // The gate's ck for one read, worked out from the die's settings and the model's delays as the model's
  // equations give them, noise left out. Times are from the clk edge that carries mem_read.
  real drive_at [MAX_DRIVES];
  int  drive_state [MAX_DRIVES];
  int  drives;
  real ck_at [MAX_DRIVES];
  bit  ck_high [MAX_DRIVES];
  int  cks;
  real noisy_from, noisy_to;                // ck times that the idle noise can move

  function automatic void drive(input real at, input int state);
    if (drives > 0 && at < drive_at[drives - 1]) $fatal(1, "logic_bench: strobe drives out of order");
    if ((drives == 0 && state == 0) || (drives > 0 && drive_state[drives - 1] == state)) return;
    drive_at[drives] = at;
    drive_state[drives] = state;
    drives++;
  endfunction

  function automatic void strx_edge(input real at, input bit high, inout real last);
    real arrival;
    arrival = at + (high ? model.strx_rise_ps : model.strx_fall_ps);
    last = arrival > last ? arrival : last;
    ck_at[cks] = last;
    ck_high[cks] = high;
    cks++;
  endfunction

  function automatic void strobe_at_gate(input real noise_mv);
    /*verilator no_inline_task*/
    real pad_last, strx_last, level, at, crossing, delay, early, late;
    bit  high, released, pending;
    drives = 0;
    cks = 0;
    noisy_from = 1.0e12;
    noisy_to = -1.0e12;
    if (!answer) return;

    // Memory driver, as the die drives it
    for (int k = 0; k < glitches; k++) begin
      drive(latency + glitch_from_ui[k] * UI_PS, -1);
      drive(latency + glitch_to_ui[k] * UI_PS, 0);
    end
    if (beats > 0) begin
      drive(latency - beats * UI_PS, -1);
      for (int b = 1; b < beats; b++) drive(latency - (beats - b) * UI_PS, b % 2 == 1 ? 1 : -1);
    end
    if (preamble > 0) drive(latency, -1);
    for (int k = 0; k < BURST; k++) drive(latency + (preamble + k) * UI_PS, k % 2 == 0 ? 1 : -1);
    drive(latency + (preamble + BURST) * UI_PS, -1);
    drive(latency + (preamble + BURST) * UI_PS + 1000.0, 0);

    // Pads and strx
    pad_last = -1.0e12;
    strx_last = -1.0e12;
    level = model.idle_mv;
    high = 1;
    released = 1;
    pending = 0;
    crossing = 0.0;
    for (int i = 0; i < drives; i++) begin
      delay = drive_state[i] > 0 ? model.dqs_pad_rise_ps
              : drive_state[i] < 0 ? model.dqs_pad_fall_ps : pad_release_ps();
      at = drive_at[i] + delay > pad_last ? drive_at[i] + delay : pad_last;
      pad_last = at;
      if (pending && crossing < at) begin
        high = 1;
        strx_edge(crossing, 1, strx_last);
      end
      pending = 0;
      if (drive_state[i] != 0) begin
        level = drive_state[i] * model.dqs_swing_mv;
        released = 0;
        if ((drive_state[i] > 0) != high) begin
          high = drive_state[i] > 0;
          strx_edge(at, high, strx_last);
        end
      end else if (!released) begin
        released = 1;
        if (level < 0.0) begin
          pending = 1;
          crossing = at + model.idle_tau_ps * $ln((model.idle_mv - level) / model.idle_mv);
          if (noise_mv > 0.0) begin
            early = at + model.idle_tau_ps * $ln((model.idle_mv - level) / (model.idle_mv + noise_mv));
            late = at + model.idle_tau_ps * $ln((model.idle_mv - level) / (model.idle_mv - noise_mv))
                   + 2.0 * IDLE_STEP_PS + model.strx_rise_ps;
            noisy_from = early < noisy_from ? early : noisy_from;
            noisy_to = late > noisy_to ? late : noisy_to;
          end
        end
      end
    end
    if (pending) strx_edge(crossing, 1, strx_last);
  endfunction

  // The latch takes the enable gate_setup_ps before each rising ck edge that ends a low of at least
  // gate_low_ps, and holds it through a shorter low; out is ck and the latch.
  function automatic int gated_edges(input real open_at, input int hold_ui);
    /*verilator no_inline_task*/
    int  count;
    bit  held, latched;
    real taken, fell;
    count = 0;
    held = 0;
    latched = 0;
    fell = -1.0e12;
    for (int i = 0; i < cks; i++)
      if (ck_high[i]) begin
        taken = ck_at[i] - model.gate_setup_ps;
        if (ck_at[i] - fell >= model.gate_low_ps) held = open_at <= taken && taken < open_at + hold_ui * UI_PS;
        latched = held;
        if (latched) count++;
      end else begin
        if (latched) count++;
        latched = 0;
        fell = ck_at[i];
      end
    return count;
  endfunction

  function automatic bit level_at(input real open_at);
    /*verilator no_inline_task*/
    bit value;
    value = 1;
    for (int i = 0; i < cks; i++) if (ck_at[i] <= open_at - model.lvl_setup_ps) value = ck_high[i];
    return value;
  endfunction

  function automatic bit noisy(input real from, input real to);
    return from < noisy_to && to > noisy_from;
  endfunction

  // EXPECTED TRAINING
  // Per position from the strobe at the gate; the result from the training rules as the logic description
  // gives them. The edge counts no longer reach the curve, but they still decide pass and, without a run, the
  // class. The low openings of a run are counted from the start of its stretch to the first position after it.
  bit  want_lvl [POSITIONS];
  int  want_edges [POSITIONS];              // -1 where the idle noise decides
  int  want_reread [POSITIONS];             // held 2 UI longer; the re-read before it repeats want_edges
  bit  want_pass [POSITIONS];
  int  want_class [POSITIONS];              // -1 where the idle noise decides
  int  want_runs, want_first, want_last, want_low, want_gate;
  bit  want_taken, want_absent, want_short, want_false, want_isolated;

  function automatic void expect_training(input real noise_mv);
    /*verilator no_inline_task*/
    int run_start [POSITIONS];
    int run_length [POSITIONS];
    int stretch_start, stretch_end, taken, length;
    real open_at;

    strobe_at_gate(noise_mv);
    for (int i = 0; i < POSITIONS; i++) begin
      open_at = opening(scan_first + i);
      want_lvl[i] = level_at(open_at);
      want_edges[i] = noisy(open_at + model.gate_setup_ps, open_at + hold * UI_PS + model.gate_setup_ps)
                      ? -1 : gated_edges(open_at, hold);
      want_reread[i] = noisy(open_at + model.gate_setup_ps, open_at + (hold + 2) * UI_PS + model.gate_setup_ps)
                       ? -1 : gated_edges(open_at, hold + 2);
      if (noisy(open_at - model.lvl_setup_ps, open_at - model.lvl_setup_ps))
        $fatal(1, "logic_bench: an opening samples lvl in the idle noise");
      want_pass[i] = !want_lvl[i] && want_edges[i] == BURST;
    end

    // Runs
    want_runs = 0;
    for (int i = 0; i < POSITIONS; i++)
      if (want_pass[i]) begin
        if (i == 0 || !want_pass[i - 1]) begin
          run_start[want_runs] = i;
          run_length[want_runs] = 0;
          want_runs++;
        end
        run_length[want_runs - 1]++;
      end

    // Rules
    // The last run is taken and the gate opens one position before its last, or at it for a run of one.
    want_taken = want_runs > 0;
    want_absent = want_runs == 0;
    want_short = 0;
    want_false = 0;
    want_isolated = 0;
    want_first = 0;
    want_last = 0;
    want_low = 0;
    want_gate = 0;
    if (want_taken) begin
      taken = want_runs - 1;
      length = run_length[taken];
      stretch_start = run_start[taken];
      while (stretch_start > 0 && !want_lvl[stretch_start - 1]) stretch_start--;
      stretch_end = run_start[taken];
      while (stretch_end < run_start[taken] + length && stretch_end < POSITIONS - 1 && !want_lvl[stretch_end + 1])
        stretch_end++;
      want_first = scan_first + run_start[taken];
      want_last = want_first + length - 1;
      want_gate = length == 1 ? want_last : want_last - 1;
      want_low = stretch_end - stretch_start + 1;
      want_short = want_low < 3;
      want_false = want_runs > 1 || length >= 5 || want_low > 5;
      want_isolated = length == 1;
    end

    // Classes: 1 pass, 2 early, 3 late
    for (int i = 0; i < POSITIONS; i++)
      if (want_pass[i]) want_class[i] = 1;
      else if (want_taken) want_class[i] = scan_first + i < want_first ? 2 : 3;
      else if (want_edges[i] < 0 || want_reread[i] < 0) want_class[i] = -1;
      else want_class[i] = want_reread[i] == want_edges[i] + 2 ? 2 : 3;
  endfunction

  // EXPECTED TRIMS
  // With cal closed each sampler sees only its noise, so its ones cross 16 where the trim threshold plus the
  // die offset crosses zero. Either code about that crossing may win when its threshold lies within
  // NOISE_SIGMAS of zero; the nearer one always may. No crossing in range is a calibration failure.
  function automatic real threshold(input int pin, input bit rising, input int code);
    /*verilator no_inline_task*/
    int number;
    number = code < 0 ? 16 - code : code;
    return rising ? model.trim_r_mv[number] + model.offset_r_mv[pin]
                  : model.trim_f_mv[number] + model.offset_f_mv[pin];
  endfunction

  function automatic bit trim_allowed(input int pin, input bit rising, input int code);
    /*verilator no_inline_task*/
    real low, high;
    for (int c = -15; c < 15; c++) begin
      low = threshold(pin, rising, c);
      high = threshold(pin, rising, c + 1);
      // When both codes about the crossing can give a full or an empty count, the counts tie and either code
      // may be kept, so the residual is then bounded by the whole step.
      if ((low > 0.0) != (high > 0.0)) begin
        if (code == c)
          return abs_real(low) <= abs_real(high) || abs_real(low) <= NOISE_SIGMAS * model.sampler_noise_mv
                 || abs_real(high) >= SATURATION_SIGMAS * model.sampler_noise_mv;
        if (code == c + 1)
          return abs_real(high) <= abs_real(low) || abs_real(high) <= NOISE_SIGMAS * model.sampler_noise_mv
                 || abs_real(low) >= SATURATION_SIGMAS * model.sampler_noise_mv;
        return 0;
      end
    end
    return 0;
  endfunction

  function automatic bit trim_reachable(input int pin, input bit rising);
    /*verilator no_inline_task*/
    for (int c = -15; c < 15; c++)
      if ((threshold(pin, rising, c) > 0.0) != (threshold(pin, rising, c + 1) > 0.0)) return 1;
    return 0;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int signed_field(input logic [7:0] field);
    return int'($signed(field));
  endfunction

  // CALIBRATION CHECK
  logic [17:0] want_cal_fail;

  task automatic check_trims();
    logic [31:0] value;
    int code;
    want_cal_fail = '0;
    for (int p = 0; p < PINS; p++) begin
      want_cal_fail[p] = !trim_reachable(p, 1);
      want_cal_fail[PINS + p] = !trim_reachable(p, 0);
    end
    read_register(CAL_FAIL, value);
    check(value[17:0] == want_cal_fail, $sformatf("CAL_FAIL %05h, expected %05h", value[17:0], want_cal_fail));
    for (int p = 0; p < PINS; p++) begin
      read_register(TRIMS + 8'(p), value);
      for (int s = 0; s < 2; s++) begin
        code = signed_field(s == 0 ? value[7:0] : value[15:8]);
        if (want_cal_fail[s * PINS + p])
          check(code == 0, $sformatf("pin %0d %s: trim %0d kept by a sampler without a crossing", p, s == 0 ? "R" : "F", code));
        else
          check(trim_allowed(p, s == 0, code), $sformatf("pin %0d %s: trim %0d, threshold there %0.2f mV with the die offset",
                                                         p, s == 0 ? "R" : "F", code, threshold(p, s == 0, code)));
        check((s == 0 ? value[20:16] : value[28:24]) == (code < 0 ? {1'b1, 4'(-code)} : {1'b0, 4'(code)}),
              $sformatf("pin %0d %s: trim %0d not the code driven", p, s == 0 ? "R" : "F", code));
      end
      check(trim_r[5 * p +: 5] == value[20:16] && trim_f[5 * p +: 5] == value[28:24],
            $sformatf("pin %0d: trim outputs %02h %02h, register says %02h %02h", p, trim_r[5 * p +: 5], trim_f[5 * p +: 5],
                      value[20:16], value[28:24]));
    end
  endtask

  // TRAINING CHECK
  task automatic check_training(input bit ran);
    logic [31:0] value;
    int class_now;
    read_register(GATE_RESULT, value);
    if (!ran) begin
      check(value == 32'd0, $sformatf("gate result %08h without gate training", value));
      for (int i = 0; i < POSITIONS; i++) begin
        read_register(CURVE + 8'(i), value);
        check(value == 32'd0, $sformatf("curve word %0d %08h without gate training", i, value));
      end
      return;
    end
    check(value[24] == want_taken, $sformatf("run taken %0d, expected %0d", value[24], want_taken));
    check(value[7:0] == 8'(want_gate), $sformatf("gate position %0d, expected %0d", value[7:0], want_gate));
    check(value[15:8] == 8'(want_first) && value[23:16] == 8'(want_last),
          $sformatf("run %0d to %0d, expected %0d to %0d", value[15:8], value[23:16], want_first, want_last));
    read_register(GATE_COUNTS, value);
    check(value[5:0] == 6'(want_runs), $sformatf("%0d runs, expected %0d", value[5:0], want_runs));
    check(value[13:8] == 6'(want_low), $sformatf("%0d low openings, expected %0d", value[13:8], want_low));
    for (int i = 0; i < POSITIONS; i++) begin
      read_register(CURVE + 8'(i), value);
      class_now = int'(value[10:9]);
      check(value[11] == 1'b1, $sformatf("position %0d not scanned", scan_first + i));
      check(value[31:12] == '0 && value[6:0] == '0, $sformatf("position %0d: curve word %08h has bits outside its fields",
                                                              scan_first + i, value));
      check(value[7] == want_lvl[i], $sformatf("position %0d: lvl %0d, expected %0d", scan_first + i, value[7], want_lvl[i]));
      check(value[8] == want_pass[i], $sformatf("position %0d: pass %0d, expected %0d", scan_first + i, value[8], want_pass[i]));
      if (want_class[i] >= 0)
        check(class_now == want_class[i], $sformatf("position %0d: class %0d, expected %0d", scan_first + i, class_now, want_class[i]));
      else
        check(class_now == 3 || class_now == 2, $sformatf("position %0d: class %0d, not early or late", scan_first + i, class_now));
    end
  endtask

  // CENTRING TABLE
  // The logic keeps no table, so the bench builds one from each centring read's verdict as the trainer takes it:
  // at every burst_done of the centring step after its write, the pins clean with all four beats, filed under
  // the sweep code.
  logic [8:0] table_word [CODES_ALL];
  int  table_reads [CODES_ALL];
  int  centre_bursts = 0;

  always @(negedge clk)
    if (dut.step != STEP_CENTRE) begin
      centre_bursts = 0;
    end else if (dut.burst_done === 1'b1) begin
      if (centre_bursts > 0 && dut.centre.code < 6'(CODES_ALL)) begin
        table_word[dut.centre.code] = dut.prbs_clean & {PINS{dut.beats == 3'd4}};
        table_reads[dut.centre.code]++;
      end
      centre_bursts++;
    end

  function automatic void clear_table();
    for (int c = 0; c < CODES_ALL; c++) begin
      table_word[c] = '0;
      table_reads[c] = 0;
    end
  endfunction

  // CENTRING CHECK
  // The logic's choice must follow the centring rules on the bench's table; the table itself is held against
  // the model's eye after the first mission read.
  int  want_code, want_code_first, want_code_last;
  bit  want_at_end, want_no_centre;
  logic [8:0] want_mask;

  task automatic check_centring(input bit ran);
    logic [31:0] value;
    logic [8:0] ever;
    int start, length, best_start, best_length, reads, unread;
    bit passing;
    ever = '0;
    reads = 0;
    unread = 0;
    for (int c = 0; c < CODES_ALL; c++) begin
      ever |= table_word[c];
      reads += table_reads[c];
      unread += table_reads[c] == 1 ? 0 : 1;
    end
    if (!ran) begin
      check(reads == 0, $sformatf("%0d centring reads without centring", reads));
      read_register(CENTRE_RESULT, value);
      check(value == 32'd0, $sformatf("centre result %08h without centring", value));
      want_mask = '0;
      want_at_end = 0;
      want_no_centre = 0;
      return;
    end
    check(unread == 0, $sformatf("%0d delay codes not read exactly once in centring", unread));
    want_mask = ~ever;
    best_start = 0;
    best_length = 0;
    length = 0;
    start = 0;
    for (int c = 0; c < CODES_ALL; c++) begin
      passing = want_mask != 9'h1ff && (table_word[c] | want_mask) == 9'h1ff;
      if (passing) begin
        if (length == 0) start = c;
        length++;
        if (length > best_length) begin
          best_length = length;
          best_start = start;
        end
      end else begin
        length = 0;
      end
    end
    want_no_centre = best_length == 0;
    want_code = best_length == 0 ? 0 : best_start + (best_length - 1) / 2;
    want_code_first = best_length == 0 ? 0 : best_start;
    want_code_last = best_length == 0 ? 0 : best_start + best_length - 1;
    want_at_end = best_length != 0 && (want_code_first == 0 || want_code_last == CODES_ALL - 1);

    read_register(CENTRE_RESULT, value);
    check(value[5:0] == 6'(want_code) && value[13:8] == 6'(want_code_first) && value[21:16] == 6'(want_code_last),
          $sformatf("delay code %0d, run %0d to %0d; the table gives %0d, %0d to %0d", value[5:0], value[13:8],
                    value[21:16], want_code, want_code_first, want_code_last));
    check(value[24] == want_at_end, $sformatf("run at an end %0d, expected %0d", value[24], want_at_end));
    read_register(PIN_MASK, value);
    check(value[8:0] == want_mask, $sformatf("pin mask %03h, the table gives %03h", value[8:0], want_mask));
    check(value[8:0] == (failing_pin >= 0 ? 9'(1 << failing_pin) : 9'd0),
          $sformatf("pin mask %03h, the failing pin is %0d", value[8:0], failing_pin));
    read_register(CODES, value);
    check(value[13:8] == 6'(want_code), $sformatf("delay code in use %0d, expected %0d", value[13:8], want_code));
    check(sel == 48'((64'd1 << want_code) - 1), $sformatf("sel %012h does not carry code %0d", sel, want_code));
  endtask

  // Codes well inside every sampler's eye must pass on every pin and codes well outside must fail. The eye
  // edges come from the model for the mission read just made at the trained code.
  task automatic check_table_against_eye();
    real left [PINS][2];
    real right [PINS][2];
    real shift;
    int  trained;
    bit  sure_pass, sure_fail;
    int  passing, failing;
    trained = model.code;
    passing = 0;
    failing = 0;
    for (int p = 0; p < PINS; p++)
      for (int s = 0; s < 2; s++) begin
        left[p][s] = model.eye_edge(p, s == 0, -1);
        right[p][s] = model.eye_edge(p, s == 0, 1);
      end
    for (int c = 0; c < CODES_ALL; c++)
      for (int p = 0; p < PINS; p++) begin
        sure_pass = 1;
        sure_fail = 0;
        for (int s = 0; s < 2; s++) begin
          shift = s == 0 ? model.dline_rise_ps[c] - model.dline_rise_ps[trained] : model.dline_fall_ps[c] - model.dline_fall_ps[trained];
          sure_pass &= shift > left[p][s] + GUARD_PS && shift < right[p][s] - GUARD_PS;
          sure_fail |= shift < left[p][s] - GUARD_PS || shift > right[p][s] + GUARD_PS;
        end
        passing += sure_pass && p != failing_pin ? 1 : 0;
        failing += sure_fail && p != failing_pin ? 1 : 0;
        if (p == failing_pin)
          check(!table_word[c][p], $sformatf("code %0d passes on the failing pin %0d", c, p));
        else if (sure_pass)
          check(table_word[c][p], $sformatf("code %0d fails on pin %0d inside its eye", c, p));
        else if (sure_fail)
          check(!table_word[c][p], $sformatf("code %0d passes on pin %0d outside its eye", c, p));
      end
    $display("logic_bench: case %s eye at code %0d: %0d pin codes sure to pass and %0d sure to fail of %0d; pin 0 R eye %0.1f to %0.1f ps",
             name, trained, passing, failing, PINS * CODES_ALL, left[0][0], right[0][0]);
  endtask

  // FLAGS AND SEQUENCE
  task automatic check_outcome(input bit want_ready, input logic [9:0] want_errors, input logic [3:0] want_alarms);
    logic [31:0] value;
    read_register(ERRORS, value);
    check(value[9:0] == want_errors, $sformatf("errors %03h, expected %03h", value[9:0], want_errors));
    read_register(ALARMS, value);
    check(value[3:0] == want_alarms, $sformatf("alarms %01h, expected %01h", value[3:0], want_alarms));
    check(ready === want_ready && error === (want_errors != '0) && alarm === (want_alarms != '0),
          $sformatf("ready %0d error %0d alarm %0d, expected %0d %0d %0d", ready, error, alarm, want_ready,
                    want_errors != '0, want_alarms != '0));
    check(want_ready || dut.step == STEP_ERROR, $sformatf("step %0d, expected ERROR", dut.step));
    check(cal === 1'b0 && slice_rstn === 1'b1, "cal or the slice reset left on after bring-up");
  endtask

  // DATA
  // DBI-DC on the eight DQ pins of one UI, pin 8 low when they are sent inverted. With DBI off, pin 8 stays
  // high and nothing is inverted.
  bit dbi = 1;

  function automatic logic [8:0] encoded(input logic [7:0] value);
    /*verilator no_inline_task*/
    int zeros;
    if (!dbi) return {1'b1, value};
    zeros = 0;
    for (int p = 0; p < 8; p++) zeros += value[p] ? 0 : 1;
    return zeros > 4 ? {1'b0, ~value} : {1'b1, value};
  endfunction

  function automatic logic [7:0] byte_of(input logic [127:0] beats [4], input int ui);
    /*verilator no_inline_task*/
    logic [7:0] value;
    for (int p = 0; p < 8; p++) value[p] = beats[ui / 16][16 * p + ui % 16];
    return value;
  endfunction

  // What the host should read back from the bits the die sent, after DBI decoding.
  function automatic logic [127:0] decoded_sent(input int beat);
    /*verilator no_inline_task*/
    logic [127:0] value;
    logic invert;
    for (int u = 0; u < 16; u++) begin
      invert = dbi && !die.sent[8][16 * beat + u];
      for (int p = 0; p < 8; p++) value[16 * p + u] = die.sent[p][16 * beat + u] ^ invert;
    end
    return value;
  endfunction

  // Known beats: a seeded pattern with whole-UI bytes that DBI must invert (more than four zeros) and some that
  // it must not.
  function automatic void known_beats(input int seed, output logic [127:0] beats [4]);
    /*verilator no_inline_task*/
    logic [7:0] value;
    int state;
    state = seed;
    for (int u = 0; u < BURST; u++) begin
      state = (state * 1103515245 + 12345) & 32'h7fff_ffff;
      value = 8'(state >> 16);
      case (u % 8)
        0: value = 8'h00;
        3: value = 8'h07;
        5: value = 8'h0f;
        6: value = 8'hfe;
        default: ;
      endcase
      for (int p = 0; p < 8; p++) beats[u / 16][16 * p + u % 16] = value[p];
    end
  endfunction

  // A write and a read of known beats, checked on the wire at the die and as read back. A failing pin is left
  // out of the comparison with the data written, and all pins are held to what the die sent.
  task automatic host_data(input int seed);
    logic [127:0] sent [4];
    logic [127:0] back [4];
    logic [127:0] compared;
    logic [8:0] wire_bits, want_bits;
    int count, wrong_wire, wrong_back, wrong_sent, inverted;
    known_beats(seed, sent);
    host_write_burst(sent);
    wrong_wire = 0;
    inverted = 0;
    for (int u = 0; u < BURST; u++) begin
      want_bits = encoded(byte_of(sent, u));
      for (int p = 0; p < PINS; p++) wire_bits[p] = die.stored[p][u];
      if (wire_bits !== want_bits) wrong_wire++;
      if (!want_bits[8]) inverted++;
    end
    check(wrong_wire == 0, $sformatf("%0d of 64 UI written to the die were not the DBI-DC code of the data", wrong_wire));
    if (dbi) check(inverted >= 8 && inverted <= 56, $sformatf("the known data sent %0d inverted UI", inverted));

    host_read_burst(back, count);
    check(count == 4, $sformatf("%0d read beats", count));
    compared = '1;
    if (failing_pin >= 0 && failing_pin < 8) compared[16 * failing_pin +: 16] = '0;
    wrong_back = 0;
    wrong_sent = 0;
    for (int b = 0; b < count; b++)
      for (int i = 0; i < 128; i++) begin
        if (compared[i] && back[b][i] !== sent[b][i]) wrong_back++;
        if (back[b][i] !== decoded_sent(b)[i]) wrong_sent++;
      end
    check(wrong_back == 0, $sformatf("%0d host bits read back wrong", wrong_back));
    check(wrong_sent == 0, $sformatf("%0d host bits differ from what the die sent", wrong_sent));
  endtask

  // The first mission read returns the PRBS burst that centring wrote; it must come back as the die sent it,
  // with bit 0 sampled inside bit 0, and it gives the eye for the table check.
  task automatic first_mission_read();
    logic [127:0] back [4];
    int count, wrong, failures_before, closed_before;
    failures_before = model.r1_failures;
    closed_before = model.reads_done;
    host_read_burst(back, count);
    wait_cycles(4);
    check(count == 4, $sformatf("%0d beats in the first mission read", count));
    wrong = 0;
    for (int b = 0; b < count; b++) wrong += $countones(back[b] ^ decoded_sent(b));
    check(wrong == 0, $sformatf("%0d bits of the first mission read differ from what the die sent", wrong));
    check(model.reads_done > closed_before, "the model closed no mission read");
    check(model.r1_failures == failures_before, "the first mission read sampled bit 0 outside bit 0");
    check_table_against_eye();
  endtask

  // CASE STEPS
  task automatic reset_controller();
    rst_n = 0;
    wait_cycles(1);
    model_errors_before = model.model_errors;
    wait_cycles(3);
    rst_n = 1;
    wait_cycles(8);
  endtask

  task automatic apply_settings();
    die.clear_knobs();
    die.set_preamble(preamble);
    die.set_extra_beats(beats);
    if (glitches > 0) die.set_glitch(glitch_from_ui[0], glitch_to_ui[0]);
    if (glitches > 1) die.set_second_glitch(glitch_from_ui[1], glitch_to_ui[1]);
    if (failing_pin >= 0) die.set_failing_pin(failing_pin, failing_mode);
    die.set_latency(latency);
    $display("logic_bench: case %s latency %0.3f ps preamble %0d UI beats %0d glitch %0d (%0.3f to %0.3f UI%s) answer %0d",
             name, latency, preamble, beats, glitches, glitch_from_ui[0], glitch_to_ui[0],
             glitches > 1 ? $sformatf(", %0.3f to %0.3f UI", glitch_from_ui[1], glitch_to_ui[1]) : "", answer);
  endtask

  // A whole bring-up from its start, every result checked, then mission reads and writes when it is ready.
  task automatic bring_up_and_check(input real noise_mv);
    bit offset_ok, gate_ok;
    logic [9:0] want_errors;
    logic [3:0] want_alarms;
    expect_training(noise_mv);
    bring_up();
    check_trims();
    offset_ok = want_cal_fail == '0;
    check_training(offset_ok);
    gate_ok = offset_ok && !want_absent && !want_short;
    check_centring(gate_ok);

    want_errors = '0;
    want_errors[E_CALIBRATION] = !offset_ok;
    if (offset_ok) begin
      want_errors[E_ABSENT] = want_absent;
      want_errors[E_SHORT] = want_short;
    end
    want_errors[E_NO_CENTRE] = gate_ok && want_no_centre;
    want_errors[E_MASKED] = gate_ok && want_mask != '0;
    want_alarms = '0;
    if (offset_ok) begin
      want_alarms[A_FALSE] = want_false;
      want_alarms[A_ISOLATED] = want_isolated;
    end
    want_alarms[A_AT_END] = gate_ok && want_at_end;
    check_outcome(gate_ok && !want_no_centre, want_errors, want_alarms);
    print_result();

    if (ready === 1'b1) begin
      first_mission_read();
      host_data(7);
    end else begin
      check(host_ready === 1'b0, "host_ready high after a failed bring-up");
    end
  endtask

  // The controller's outputs are random until its reset is applied, so model errors are counted from then on.
  int model_errors_before = 0;

  task automatic finish_case();
    check(dirty_reads == 0, $sformatf("%0d of %0d reads found the gate open or edges left from the read before",
                                      dirty_reads, reads_seen));
    check(model.model_errors == model_errors_before, $sformatf("%0d model errors", model.model_errors - model_errors_before));
    check(die.overlaps == 0, $sformatf("%0d overlapping reads at the die", die.overlaps));
    $display("logic_bench: case %s cycles %0d", name, cycles);
    $display("logic_bench: case %s checks %0d failures %0d", name, checks, failures);
    $display("logic_bench: done");
    $finish;
  endtask

  // What the logic found, for the case table.
  task automatic print_result();
    logic [31:0] gate_result, counts, centre, errors_now, alarms_now;
    read_register(GATE_RESULT, gate_result);
    read_register(GATE_COUNTS, counts);
    read_register(CENTRE_RESULT, centre);
    read_register(ERRORS, errors_now);
    read_register(ALARMS, alarms_now);
    $display("logic_bench: case %s gave step %0d gate %0d run %0d to %0d runs %0d low %0d delay %0d run %0d to %0d errors %03h alarms %01h",
             name, dut.step, gate_result[7:0], gate_result[15:8], gate_result[23:16], counts[5:0], counts[13:8], centre[5:0],
             centre[13:8], centre[21:16], errors_now[9:0], alarms_now[3:0]);
  endtask

  // Every training result the scan gives, for the case table.
  task automatic print_training();
    string lvl_text, pass_text, class_text;
    lvl_text = "";
    pass_text = "";
    class_text = "";
    for (int i = 0; i < POSITIONS; i++) begin
      lvl_text = {lvl_text, want_lvl[i] ? "1" : "0"};
      pass_text = {pass_text, want_pass[i] ? "1" : "0"};
      class_text = {class_text, want_class[i] < 0 ? "x" : $sformatf("%0d", want_class[i])};
    end
    $display("logic_bench: case %s expects runs %0d taken %0d run %0d to %0d gate %0d low %0d absent %0d short %0d false %0d isolated %0d",
             name, want_runs, want_taken, want_first, want_last, want_gate, want_low, want_absent, want_short,
             want_false, want_isolated);
    $display("logic_bench: case %s expects lvl %s pass %s class %s", name, lvl_text, pass_text, class_text);
  endtask

  // Checks that a case sets up the scan it is meant to, from the expected training alone.
  function automatic void intend(input bit condition, input string what);
    check(condition, {"the case does not set up ", what});
  endfunction

  function automatic int count_class(input int wanted);
    int count;
    count = 0;
    for (int i = 0; i < POSITIONS; i++) count += want_class[i] == wanted ? 1 : 0;
    return count;
  endfunction

  function automatic bit low_through(input int last);
    for (int i = 0; i <= last; i++) if (want_lvl[i]) return 0;
    return 1;
  endfunction

  function automatic bit early_ahead_of_run();
    for (int i = 0; i < POSITIONS; i++) if (scan_first + i < want_first && want_class[i] != 2) return 0;
    return 1;
  endfunction

  // On the grid the run must be 2 to 4 positions with 3 to 5 low openings, no preamble error and no
  // false-window alarm, whichever way each tie goes.
  task automatic check_grid_window();
    logic [31:0] result, counts, errors_now, alarms_now;
    int length;
    read_register(GATE_RESULT, result);
    read_register(GATE_COUNTS, counts);
    read_register(ERRORS, errors_now);
    read_register(ALARMS, alarms_now);
    length = int'(result[23:16]) - int'(result[15:8]) + 1;
    check(result[24] && length >= 2 && length <= 4, $sformatf("on the grid: a run of %0d", length));
    check(counts[13:8] >= 6'd3 && counts[13:8] <= 6'd5, $sformatf("on the grid: %0d low openings", counts[13:8]));
    check(!errors_now[E_SHORT] && !alarms_now[A_FALSE], "on the grid: a preamble error or a false-window alarm");
  endtask

  // PRBS LOOP
  task automatic prbs_loop(input int polynomial, input int run_cycles);
    logic [31:0] value, control;
    int reads_before, reads, errors_sum;
    control = 32'h20 | (polynomial << 6);
    reads_before = reads_seen;
    write_register(CONTROL, control | 32'h100);
    wait_cycles(run_cycles);
    write_register(CONTROL, control);
    wait (host_ready === 1'b1);
    wait_cycles(4);
    reads = reads_seen - reads_before;
    read_register(PRBS_BITS, value);
    check(value == 32'(64 * reads), $sformatf("PRBS%0d: %0d bits counted for %0d reads", polynomial == 0 ? 7 : polynomial == 1 ? 15 : 31,
                                             value, reads));
    check(reads >= 20, $sformatf("PRBS loop made only %0d reads", reads));
    errors_sum = 0;
    for (int p = 0; p < PINS; p++) begin
      read_register(PRBS_ERRORS + 8'(p), value);
      errors_sum += value;
    end
    check(errors_sum == 0, $sformatf("PRBS%0d: %0d bit errors", polynomial == 0 ? 7 : polynomial == 1 ? 15 : 31, errors_sum));
    $display("logic_bench: case %s PRBS select %0d reads %0d bits %0d errors %0d", name, polynomial, reads, 64 * reads, errors_sum);
  endtask

  // More host bursts, one with DBI off, then the PRBS loop with PRBS7 and PRBS31.
  task automatic mission_traffic();
    for (int burst = 0; burst < 4; burst++) begin
      dbi = burst != 2;
      write_register(CONTROL, dbi ? 32'h20 : 32'h00);
      host_data(11 + 12 * burst);
    end
    for (int polynomial = 0; polynomial <= 2; polynomial += 2) prbs_loop(polynomial, 2500);
  endtask

  // RESET IN THE MIDDLE OF GATE TRAINING
  task automatic reset_mid_scan();
    logic [31:0] value;
    bit kept;
    write_register(CONTROL, 32'h21);
    wait (dut.step == STEP_GATE);
    wait (dut.gate.index >= 6'd10);
    @(posedge mem_read);
    wait_cycles(3);
    rst_n = 0;
    #(100.0);
    check(slice_rstn === 1'b0, "slice_rstn not low at once");
    check(mem_read === 1'b0 && mem_write === 1'b0 && g === 8'd0 && oe_dq === 1'b0 && oe_dqs === 1'b0 && cal === 1'b0,
          "a command, the enable or a driver left on in reset");
    check(ready === 1'b0 && host_ready === 1'b0 && error === 1'b0 && alarm === 1'b0, "status left on in reset");
    check(dut.sequencer.state == STEP_RESET && dut.gate.state == 0 && dut.offset.state == 0 && dut.centre.state == 0
          && dut.engine.state == 0 && dut.host.state == 0, "a trainer, the engine or the sequencer not idle in reset");
    kept = 0;
    for (int i = 0; i < POSITIONS; i++) begin
      read_register(CURVE + 8'(i), value);
      kept |= value != 32'd0;
    end
    for (int a = 0; a < $size(RESULTS); a++) begin
      read_register(RESULTS[a], value);
      kept |= value != 32'd0;
    end
    for (int p = 0; p < PINS; p++) begin
      read_register(TRIMS + 8'(p), value);
      kept |= value != 32'd0;
    end
    check(!kept, "a result kept through the reset");
    wait_cycles(4);
    rst_n = 1;
    wait_cycles(10);
    check(dut.step == STEP_IDLE && slice_rstn === 1'b1, $sformatf("step %0d slice_rstn %0d after the reset", dut.step, slice_rstn));
    wait_cycles(200);
  endtask

  // CASES
  // A case named with the suffix _ss is the case of the plain name run on the ss parameter file.
  string setup;
  real noise_mv;
  real gap;                                 // low period at the gate less the preamble, of either sign

  initial begin
    rst_n = 0;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_bench: no +case=NAME given");
    setup = name.len() > 3 && name.substr(name.len() - 3, name.len() - 1) == "_ss" ? name.substr(0, name.len() - 4) : name;
    void'($value$plusargs("limit_cycles=%d", limit_cycles));
    #(1000.0);

    // The write side of the read buffer is cleared by a falling edge of its reset, which a reset held from time zero
    // does not give in a two-state simulation. The controller is let out of reset until its sequencer idles, so
    // that the case's own reset makes that edge.
    rst_n = 1;
    wait_cycles(16);
    noise_mv = model.idle_noise_mv;

    // Off the grid, the middle of the three passing positions opens in the middle of the pass window, 750 ps
    // clear of both setup ties, and the lvl ties lie at least 160 ps from any opening.
    latency = anchored(40, model.gate_setup_ps + 750.0);
    case (setup)
      "bringup", "dbi_prbs", "reset_mid_scan", "calfail": ;
      "failing_bit": begin
        failing_pin = 3;
        failing_mode = 1;
      end
      "stuck_bit": begin
        failing_pin = 6;
        failing_mode = 3;
      end
      "no_preamble": begin
        preamble = 0;
        latency = anchored(40, model.gate_setup_ps + 750.0);
      end
      "no_strobe": answer = 0;
      "beats_2", "beats_4", "beats_6": beats = setup.substr(6, 6).atoi();

      // A 2 UI preamble leaves two openings on the low strobe, both passing.
      "preamble_2": begin
        preamble = 2;
        latency = anchored(40, model.gate_setup_ps + 750.0);
      end

      // A 1 UI preamble: one opening in the middle of what is left of the pass window, the setup before bit 0's
      // rise to the end of the low period at the gate.
      "one_point": begin
        preamble = 1;
        latency = anchored(40, 0.5 * (model.gate_setup_ps + first_rise() - preamble_fall() - model.lvl_setup_ps));
      end

      // A 1 UI preamble on the grid, the opening at the preamble's fall half the gap after it, where it passes.
      // With a low period longer than 1 UI the one at bit 0's rise also sees the low strobe but misses the setup,
      // so two openings see the preamble; with a shorter one it sees the high strobe.
      "preamble_1": begin
        preamble = 1;
        gap = first_rise() - preamble_fall() - preamble * UI_PS;
        latency = anchored(41, -model.lvl_setup_ps + gap - 0.5 * (gap < 0.0 ? -gap : gap));
      end

      // A 1 UI preamble with no passing opening: the one at bit 0's rise misses the setup, the one before it
      // opens on the idle high.
      "reread": begin
        preamble = 1;
        latency = anchored(41, model.gate_setup_ps - 50.0);
      end

      // On the grid: an opening samples lvl half the gap ahead of bit 0's rise at the gate, and the one four
      // positions earlier half the gap after the preamble's fall. Both ties fall low where the low period is
      // a little longer than 4 UI, and high where it is a little shorter.
      "step_boundary": begin
        gap = first_rise() - preamble_fall() - preamble * UI_PS;
        latency = anchored(41, -model.lvl_setup_ps + 0.5 * gap);
      end
      // One tie 2 ps on its high side and the other on its low side, whichever sign the gap has.
      "tie_rise_high": begin
        gap = first_rise() - preamble_fall() - preamble * UI_PS;
        latency = anchored(41, -model.lvl_setup_ps - 2.0 - (gap < 0.0 ? -gap : 0.0));
      end
      "tie_fall_high": begin
        gap = first_rise() - preamble_fall() - preamble * UI_PS;
        latency = anchored(41, -model.lvl_setup_ps + 2.0 + (gap > 0.0 ? gap : 0.0));
      end
      "tie_setup_pass": latency = anchored(41, model.gate_setup_ps + 2.0);
      "tie_setup_fail": latency = anchored(41, model.gate_setup_ps - 2.0);

      // The glitch run and the preamble's run in one low stretch: position 37 opens in the glitch's low early
      // enough to latch its return, and position 38 opens after the preamble's fall.
      "false_window": begin
        latency = anchored(37, first_rise() - preamble_fall() + 400.0);
        glitch_returning_at(0.5 * (opening(37) + model.gate_setup_ps + preamble_fall()));
      end

      // The glitch run stands alone: position 38 samples lvl between the glitch's return and the preamble's
      // fall, and position 37 opens in the glitch's low and keeps exactly BL edges.
      "glitch_alone": begin
        latency = anchored(37, 0.5 * (first_rise() - preamble_fall() + UI_PS - model.lvl_setup_ps
                                      + (hold - 60) * UI_PS + model.gate_setup_ps));
        glitch_returning_at(opening(37) + 0.5 * (model.gate_setup_ps + UI_PS - model.lvl_setup_ps));
      end

      // Two glitches 3 UI apart. Their low lasts about 15 UI at the gate, more than the span from the first scan
      // position to the preamble's fall, so it covers the first scan position whenever it ends ahead of the
      // preamble. Apart: the pair returns where glitch_alone's glitch does, and the opening at 38 on the idle
      // high parts its stretch from the preamble's.
      "pair_apart": begin
        latency = anchored(37, 0.5 * (first_rise() - preamble_fall() + UI_PS - model.lvl_setup_ps
                                      + (hold - 60) * UI_PS + model.gate_setup_ps));
        glitches_returning_at(opening(37) + 0.5 * (model.gate_setup_ps + UI_PS - model.lvl_setup_ps), 2);
      end

      // First: the pair returns where false_window's glitch does, after the opening at 37 and before the
      // preamble's fall. No opening sees the strobe high in between, so one low stretch runs from the first scan
      // position through the preamble.
      "pair_first": begin
        latency = anchored(37, first_rise() - preamble_fall() + 400.0);
        glitches_returning_at(0.5 * (opening(37) + model.gate_setup_ps + preamble_fall()), 2);
      end

      // One glitch whose fall reaches the gate half a UI after the opening at 34 samples lvl. The strobe is still
      // low when the preamble starts, so the glitch's low runs into the preamble's without an edge, and the run
      // of 39 to 41 counts its low openings from 35.
      "glitch_merged": glitch_falling_at(opening(34) - model.lvl_setup_ps + 0.5 * UI_PS);

      // The run early in the scan, so that the late positions hold the gate open into the strobe's return to
      // its idle high.
      "late_open", "idle_noise": latency = anchored(33, model.gate_setup_ps + 750.0);
      default: $fatal(1, "logic_bench: no case %s", name);
    endcase

    apply_settings();
    reset_controller();
    expect_training(noise_mv);
    print_training();

    case (setup)
      "bringup", "dbi_prbs", "reset_mid_scan", "failing_bit", "stuck_bit":
        intend(want_runs == 1 && want_last - want_first == 2 && want_low == 4 && want_gate == 40,
               "one run of 3 about position 40 with 4 low openings");
      "no_preamble", "reread":
        intend(want_runs == 0 && count_class(2) > 0 && count_class(3) > 0, "early and late positions without a run");
      "no_strobe":
        intend(want_runs == 0 && count_class(3) == POSITIONS, "no run, every position late");
      "beats_2", "beats_4", "beats_6":
        intend(want_runs == 1 && want_last - want_first == 2 && early_ahead_of_run(), "one run of 3 with every position ahead of it early");
      "preamble_2":
        intend(want_runs == 1 && want_last - want_first == 1 && want_low == 2 && want_short, "a run of 2 with 2 low openings");
      "one_point":
        intend(want_runs == 1 && want_first == want_last && want_low == 1 && want_isolated && want_short, "a one-point window");
      "preamble_1":
        intend(want_runs == 1 && want_first == want_last && want_low == (gap >= 0.0 ? 2 : 1) && want_short
               && want_isolated, "one pass and the low openings of the gap's sign");
      "step_boundary":
        intend(want_lvl[37 - scan_first] == (gap < 0.0) && want_lvl[41 - scan_first] == (gap < 0.0),
               "both lvl ties on the side of the gap's sign");
      "tie_rise_high": intend(!want_lvl[37 - scan_first] && want_lvl[41 - scan_first], "the tie at bit 0's rise high");
      "tie_fall_high": intend(want_lvl[37 - scan_first] && !want_lvl[41 - scan_first], "the tie at the preamble's fall high");
      "tie_setup_pass": intend(want_pass[41 - scan_first] && !want_pass[38 - scan_first], "the opening at the setup tie passing");
      "tie_setup_fail": intend(!want_pass[41 - scan_first] && want_pass[38 - scan_first], "the opening at the setup tie failing");
      "false_window", "glitch_alone": begin
        intend(want_runs == 2 && want_taken && want_last - want_first == 2 && want_first == 39 && want_false && !want_isolated,
               "a one-point glitch run ahead of the preamble's run of 3");
        intend(want_pass[37 - scan_first] && want_lvl[38 - scan_first] == (setup == "glitch_alone"),
               setup == "glitch_alone" ? "the glitch run between two openings on the idle high" : "both runs in one low stretch");
      end
      "pair_apart", "pair_first": begin
        intend(want_runs == 2 && want_pass[37 - scan_first] && want_first == 39 && want_last == 41 && want_gate == 40
               && want_false && !want_isolated && !want_short, "a one-point run of the pair ahead of the preamble's run of 3");
        intend(!want_lvl[0], "the pair's low at the first scan position");
        if (setup == "pair_apart")
          intend(want_lvl[38 - scan_first] && want_low == 4, "an opening on the idle high between the pair's stretch and the preamble's");
        else
          intend(low_through(want_last - scan_first), "one low stretch from the first scan position through the preamble");
      end
      "glitch_merged":
        intend(want_runs == 1 && want_first == 39 && want_last == 41 && want_gate == 40 && want_low > 5 && want_false
               && !want_isolated && !want_short && want_lvl[34 - scan_first] && !want_lvl[35 - scan_first],
               "one run of 3 with more than five low openings from 35");
      "late_open", "idle_noise": begin
        int open_late, noisy_late;
        open_late = 0;
        noisy_late = 0;
        for (int i = 0; i < POSITIONS; i++) begin
          open_late += want_edges[i] > 0 && want_edges[i] % 2 == 1 ? 1 : 0;
          noisy_late += want_edges[i] < 0 ? 1 : 0;
        end
        intend(want_runs == 1 && want_last - want_first == 2 && want_gate == 33, "one run of 3 about position 33");
        if (setup == "late_open") intend(open_late >= 3, "late positions that hold the gate open into the idle high");
        else intend(noisy_late >= 3, "late positions that hold the gate open into the noisy return");
      end
      default: ;
    endcase

    if (setup == "reset_mid_scan") reset_mid_scan();
    bring_up_and_check(noise_mv);
    if (setup == "step_boundary" || setup.substr(0, 3) == "tie_") check_grid_window();
    if (setup == "calfail") intend(want_cal_fail == 18'(1 << 3), "one sampler (R of pin 3) out of the trim range");
    if (setup == "dbi_prbs" && ready === 1'b1) mission_traffic();
    finish_case();
  end

endmodule
