`timescale 1ps/1fs

// A build inlines each call of a function by default, which turns the eye scans into many megabytes of C++.
// The heavy functions are kept out of line, and they write only state that no event control waits on.
/* verilator lint_off IMPURE */

module lane_model
  import lane_pkg::*;
(
  input  logic        clk2x,
  input  logic [71:0] w,
  input  logic [7:0]  g,
  input  logic        oe_dq,
  input  logic        oe_dqs,
  input  logic [47:0] sel,
  input  logic [44:0] trim_r,
  input  logic [44:0] trim_f,
  input  logic        cal,
  input  logic        rstn,
  output logic [71:0] word,
  output logic        wclk,
  output logic [6:0]  edges,
  output logic        lvl,
  input  logic [8:0]  mem_dq,
  input  logic        mem_dq_oe,
  input  logic        mem_dqs,
  input  logic        mem_dqs_oe,
  output logic [8:0]  far_dq,
  output logic        far_dqs,
  output logic        far_dqs_oe
);
  /*verilator no_inline_module*/

  localparam real FAILED = -1.0e9;          // returned by a report that cannot be made
  localparam real IDLE_TAG = -1.0;          // strobe edges that no memory edge launched
  localparam real OWN_TAG = -2.0;
  localparam int  MEMORY = 0;
  localparam int  OWN = 1;
  localparam int  NOISE = 0;                // random streams
  localparam int  SAMPLER = 1;
  localparam int  JITTER = 2;
  localparam int  HISTORY = 1024;           // DQ transitions kept per pin
  localparam int  STROBE_HISTORY = 1024;
  localparam int  ENABLE_HISTORY = 64;
  localparam int  MEMORY_EDGES = 256;
  localparam int  LOG = 512;                // gated edges kept per read
  localparam int  DECISIONS = 256;
  localparam int  SLOTS = 27 + 2 * CODES + 2 * TRIMS + 4 * MAX_POINTS + 2 * PINS;

  // PARAMETERS
  real vdd_v, vddq_v, temp_c;
  real write_ps, enable_ps;
  real oe_dq_on_ps, oe_dq_off_ps, oe_dqs_on_ps, oe_dqs_off_ps;
  real dqs_pad_rise_ps, dqs_pad_fall_ps, dqs_swing_mv, idle_mv, idle_tau_ps;
  real strx_rise_ps, strx_fall_ps;
  real gate_rise_ps, gate_fall_ps, gate_setup_ps, gate_low_ps, lvl_setup_ps;
  real dline_rise_ps [0:CODES-1];
  real dline_fall_ps [0:CODES-1];
  real aperture_r_ps, aperture_f_ps;
  real trim_r_mv [0:TRIMS-1];
  real trim_f_mv [0:TRIMS-1];
  real word_ps, dq_rest_mv, step_dt_ps;
  int  step_points;
  real dq_rise_mv [0:MAX_POINTS-1];
  real dq_fall_mv [0:MAX_POINTS-1];
  real xt_rise_mv [0:MAX_POINTS-1];
  real xt_fall_mv [0:MAX_POINTS-1];
  real offset_r_mv [0:PINS-1];
  real offset_f_mv [0:PINS-1];

  real dq_mid_ps;                           // age at which the rising step passes half its final value
  real finish_ps;                           // strobe release to the last sampler clock of its read
  int  seen_line [0:SLOTS-1];

  // RUN SETTINGS
  string params_file = "";
  string die_file = "";
  real idle_noise_mv = 0.0;                 // peak at the strx pins
  real sampler_noise_mv = 1.0;              // rms, input referred
  real jitter_ps = 1.5;                     // rms, each sampling instant
  int  seed = 1;
  bit  ready = 0;
  int  model_errors = 0;
  longint unsigned random_state [0:2];

  // STATE
  int   code = 0;
  logic enable_next = 0;
  logic [8:0] far_data_next = '0;
  logic [8:0] far_data = '0;                // write data at the far pad, driven or not
  logic dq_next = 0, dq_driven = 0;         // oe_dq of the last word taken, and the DQ drivers
  logic own_next = 0, own_driven = 0;       // the same for oe_dqs and the strobe drivers
  logic own_level = 0;                      // write strobe serialiser output, driven or not
  logic own_tail = 0;                       // the last word was taken with oe_dqs high
  logic die_dqs = 0, die_oe = 0;
  int   die_state = 0, mem_pad = 0, own_pad = 0;
  int   edges_since_drive = 0;
  real  pad_level, release_time, release_level;
  logic pad_high = 1, released = 1;
  int   relax_epoch = 0;
  real  noise_time, noise_from, noise_to;
  logic strobe = 1;                         // strx out, the gate's ck
  logic held = 0, latched = 0, gated = 0;  // the latch's enable, out following ck, out
  real  strobe_fall = -1.0e9;
  int   edge_count = 0, demux_epoch = 0;
  real  pad_last [0:1];
  real  strx_last = 0.0, gate_last = 0.0, clock_last = 0.0;
  logic [PINS-1:0] decision [0:DECISIONS-1];

  // HISTORIES
  real  dq_time [0:PINS-1][0:HISTORY-1];
  logic dq_level [0:PINS-1][0:HISTORY-1];
  int   dq_count [0:PINS-1];
  logic [PINS-1:0] dq_state = '0;
  real  strobe_time [0:STROBE_HISTORY-1];
  logic strobe_value [0:STROBE_HISTORY-1];
  int   strobe_count = 0;
  real  enable_time [0:ENABLE_HISTORY-1];
  logic enable_value [0:ENABLE_HISTORY-1];
  int   enable_count = 0;
  real  memory_edge [0:MEMORY_EDGES-1];
  int   memory_edges = 0;
  real  driver_time [0:MEMORY_EDGES-1];    // memory strobe driver changes and the state they set
  int   driver_state [0:MEMORY_EDGES-1];
  int   driver_changes = 0;
  real  pending_burst [0:BURST-1];
  real  log_tag [0:LOG-1];
  logic log_rising [0:LOG-1];
  real  log_instant [0:LOG-1];
  real  log_ck [0:LOG-1];
  int   log_count = 0;

  // LAST READ
  real  read_launch [0:BURST-1];            // launch of each bit at the memory
  logic read_bit [0:PINS-1][0:BURST-1];
  logic read_gated [0:BURST-1];
  logic read_rising [0:BURST-1];
  real  read_instant [0:BURST-1];           // nominal sampling instant, jitter left out
  real  read_ck [0:BURST-1];
  real  read_enable_ps, read_preamble_ps, read_first_rise_ps, read_position;
  bit   read_has_preamble = 0, read_bit0_gated = 0;
  int   reads_done = 0, r1_checks = 0, r1_failures = 0;

  // ERRORS
  function automatic void model_error(string message);
    /*verilator no_inline_task*/
    model_errors++;
    if (model_errors <= 20) $display("lane_model: error at %0.1f ps: %s", $realtime, message);
  endfunction

  // PARAMETER FILES
  task automatic store(input string family, input int index, input real value);
    /*verilator no_inline_task*/
    if (family == "vdd_v") vdd_v = value;
    else if (family == "vddq_v") vddq_v = value;
    else if (family == "temp_c") temp_c = value;
    else if (family == "write_ps") write_ps = value;
    else if (family == "enable_ps") enable_ps = value;
    else if (family == "oe_dq_on_ps") oe_dq_on_ps = value;
    else if (family == "oe_dq_off_ps") oe_dq_off_ps = value;
    else if (family == "oe_dqs_on_ps") oe_dqs_on_ps = value;
    else if (family == "oe_dqs_off_ps") oe_dqs_off_ps = value;
    else if (family == "dqs_pad_rise_ps") dqs_pad_rise_ps = value;
    else if (family == "dqs_pad_fall_ps") dqs_pad_fall_ps = value;
    else if (family == "dqs_swing_mv") dqs_swing_mv = value;
    else if (family == "idle_mv") idle_mv = value;
    else if (family == "idle_tau_ps") idle_tau_ps = value;
    else if (family == "strx_rise_ps") strx_rise_ps = value;
    else if (family == "strx_fall_ps") strx_fall_ps = value;
    else if (family == "gate_rise_ps") gate_rise_ps = value;
    else if (family == "gate_fall_ps") gate_fall_ps = value;
    else if (family == "gate_setup_ps") gate_setup_ps = value;
    else if (family == "gate_low_ps") gate_low_ps = value;
    else if (family == "lvl_setup_ps") lvl_setup_ps = value;
    else if (family == "dline_rise_ps") dline_rise_ps[index] = value;
    else if (family == "dline_fall_ps") dline_fall_ps[index] = value;
    else if (family == "aperture_r_ps") aperture_r_ps = value;
    else if (family == "aperture_f_ps") aperture_f_ps = value;
    else if (family == "trim_r_mv") trim_r_mv[index] = value;
    else if (family == "trim_f_mv") trim_f_mv[index] = value;
    else if (family == "word_ps") word_ps = value;
    else if (family == "dq_rest_mv") dq_rest_mv = value;
    else if (family == "step_dt_ps") step_dt_ps = value;
    else if (family == "step_points") step_points = $rtoi(value);
    else if (family == "dq_rise_mv") dq_rise_mv[index] = value;
    else if (family == "dq_fall_mv") dq_fall_mv[index] = value;
    else if (family == "xt_rise_mv") xt_rise_mv[index] = value;
    else if (family == "xt_fall_mv") xt_fall_mv[index] = value;
    else if (family == "offset_r_mv") offset_r_mv[index] = value;
    else if (family == "offset_f_mv") offset_f_mv[index] = value;
    else $fatal(1, "lane_model: no storage for parameter %s", family);
  endtask

  task automatic read_file(input string path, input int first_family, input int last_family);
    /*verilator no_inline_task*/
    int fd, line_number, words, index, count, base, found, found_base, found_count, size;
    string line, name, text, family, entry;
    real value, low, high, found_low, found_high;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_model: %s: cannot open the file", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split_line(line, name, text, words);
      if (words == 0) continue;
      if (words == 1) $fatal(1, "lane_model: %s line %0d: parameter %s has no value", path, line_number, name);
      if (words > 2) $fatal(1, "lane_model: %s line %0d: parameter %s is garbled: more than one value", path, line_number, name);

      // Look the name up, whole as a plain name or split as a family element.
      split_name(name, family, index);
      found = -1;
      base = 0;
      for (int i = 0; i < FAMILIES; i++) begin
        table_entry(i, entry, count, low, high);
        size = (count == 0) ? MAX_POINTS : count;
        if (i >= first_family && i <= last_family && found < 0 &&
            ((count == 1 && entry == name) || (count != 1 && entry == family && index >= 0 && index < size))) begin
          found = i;
          found_base = base + ((count == 1) ? 0 : index);
          found_count = count;
          found_low = low;
          found_high = high;
        end
        base += size;
      end
      if (found < 0) $fatal(1, "lane_model: %s line %0d: unknown parameter %s", path, line_number, name);

      if (!is_number(text)) $fatal(1, "lane_model: %s line %0d: parameter %s is garbled: '%s' is not a number", path, line_number, name, text);
      value = text.atoreal();
      if (value < found_low || value > found_high)
        $fatal(1, "lane_model: %s line %0d: parameter %s = %s lies outside its range %0g to %0g", path, line_number, name, text, found_low, found_high);
      if (name == "step_points" && value != $floor(value))
        $fatal(1, "lane_model: %s line %0d: parameter %s = %s is not a whole number", path, line_number, name, text);
      if (seen_line[found_base] != 0)
        $fatal(1, "lane_model: %s line %0d: parameter %s is repeated (first on line %0d)", path, line_number, name, seen_line[found_base]);
      seen_line[found_base] = line_number;
      if (found_count == 1) store(name, 0, value);
      else store(family, index, value);
    end
    $fclose(fd);

    // Every name once, step tables no longer than step_points.
    base = 0;
    for (int i = 0; i < FAMILIES; i++) begin
      table_entry(i, entry, count, low, high);
      size = (count == 0) ? MAX_POINTS : count;
      if (i >= first_family && i <= last_family) begin
        for (int k = 0; k < size; k++) begin
          if (count == 1 && seen_line[base] == 0) $fatal(1, "lane_model: %s: parameter %s is missing", path, entry);
          if (count > 1 && seen_line[base + k] == 0) $fatal(1, "lane_model: %s: parameter %s_%0d is missing", path, entry, k);
          if (count == 0 && k < step_points && seen_line[base + k] == 0)
            $fatal(1, "lane_model: %s: parameter %s_%0d is missing", path, entry, k);
          if (count == 0 && k >= step_points && seen_line[base + k] != 0)
            $fatal(1, "lane_model: %s line %0d: parameter %s_%0d lies beyond step_points = %0d", path, seen_line[base + k], entry, k, step_points);
        end
      end
      base += size;
    end
  endtask

  task automatic check_physics();
    /*verilator no_inline_task*/
    real rise_end, fall_end;
    rise_end = dq_rise_mv[step_points - 1];
    fall_end = dq_fall_mv[step_points - 1];
    if (rise_end <= 0.0)
      $fatal(1, "lane_model: %s: parameter dq_rise_mv_%0d = %0g is out of range: a rising step must settle above its start", params_file, step_points - 1, rise_end);
    if (fall_end >= 0.0)
      $fatal(1, "lane_model: %s: parameter dq_fall_mv_%0d = %0g is out of range: a falling step must settle below its start", params_file, step_points - 1, fall_end);
  endtask

  task automatic real_plusarg(input string name, inout real value, input real low, input real high);
    string text;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_number(text)) $fatal(1, "lane_model: +%s=%s is not a number", name, text);
      value = text.atoreal();
      if (value < low || value > high) $fatal(1, "lane_model: +%s=%s lies outside %0g to %0g", name, text, low, high);
    end
  endtask

  task automatic seed_plusarg();
    string text;
    if ($value$plusargs("seed=%s", text)) begin
      if (text.len() == 0 || text.len() > 9) $fatal(1, "lane_model: +seed=%s is not a seed of 1 to 9 digits", text);
      for (int i = 0; i < text.len(); i++) if (!is_digit(text[i])) $fatal(1, "lane_model: +seed=%s is not a seed of 1 to 9 digits", text);
      seed = text.atoi();
    end
  endtask

  // DERIVED FIGURES
  task automatic derive();
    /*verilator no_inline_task*/
    real half, slowest, latest;
    half = 0.5 * dq_rise_mv[step_points - 1];
    dq_mid_ps = (step_points - 1) * step_dt_ps;
    for (int k = step_points - 1; k > 0; k--)
      if (dq_rise_mv[k] >= half && dq_rise_mv[k - 1] < half)
        dq_mid_ps = step_dt_ps * (k - 1 + (half - dq_rise_mv[k - 1]) / (dq_rise_mv[k] - dq_rise_mv[k - 1]));
    slowest = 0.0;
    for (int c = 0; c < CODES; c++) begin
      if (dline_rise_ps[c] > slowest) slowest = dline_rise_ps[c];
      if (dline_fall_ps[c] > slowest) slowest = dline_fall_ps[c];
    end
    latest = aperture_r_ps > aperture_f_ps ? aperture_r_ps : aperture_f_ps;
    if (latest < 0.0) latest = 0.0;
    finish_ps = max2(dqs_pad_rise_ps, dqs_pad_fall_ps) + max2(strx_rise_ps, strx_fall_ps) + max2(gate_rise_ps, gate_fall_ps)
                + slowest + latest + 10.0 * jitter_ps + 500.0;
  endtask

  function automatic real max2(real a, real b);
    return a > b ? a : b;
  endfunction

  function automatic real min2(real a, real b);
    return a < b ? a : b;
  endfunction

  function automatic real abs_real(real a);
    return a < 0.0 ? -a : a;
  endfunction

  // START
  initial begin
    word = '0;
    wclk = 0;
    edges = '0;
    lvl = 0;
    far_dq = '0;
    far_dqs = 0;
    far_dqs_oe = 0;
    for (int p = 0; p < PINS; p++) begin
      dq_count[p] = 0;
      offset_r_mv[p] = 0.0;
      offset_f_mv[p] = 0.0;
    end
    for (int i = 0; i < SLOTS; i++) seen_line[i] = 0;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "lane_model: no parameter file given (+params=FILE)");
    read_file(params_file, 0, FIRST_DIE_FAMILY - 1);
    check_physics();
    if ($value$plusargs("die=%s", die_file)) read_file(die_file, FIRST_DIE_FAMILY, FAMILIES - 1);
    else die_file = "none";
    real_plusarg("idle_noise_mv", idle_noise_mv, 0.0, 1000.0);
    real_plusarg("sampler_noise_mv", sampler_noise_mv, 0.0, 100.0);
    real_plusarg("jitter_ps", jitter_ps, 0.0, 100.0);
    seed_plusarg();
    for (int s = 0; s < 3; s++) random_state[s] = splitmix(64'(seed) + 64'(s + 1) * 64'h632BE59BD9B4E019);
    derive();
    $display("lane_model: parameters %s (%0.2f V, %0.2f V, %0.0f C), die offsets %s, idle noise %0.1f mV peak, sampler noise %0.2f mV rms, jitter %0.2f ps rms, seed %0d",
             params_file, vdd_v, vddq_v, temp_c, die_file, idle_noise_mv, sampler_noise_mv, jitter_ps, seed);

    pad_level = idle_mv;
    pad_last[MEMORY] = 0.0;
    pad_last[OWN] = 0.0;
    select_code();
    ready = 1;
    release_time = $realtime;
    release_level = idle_mv;
    start_relax(relax_epoch);
  end

  // RANDOM NUMBERS
  function automatic real gaussian(int stream);
    /*verilator no_inline_task*/
    real u1, u2;
    random_state[stream] = xorshift(random_state[stream]);
    u1 = uniform(random_state[stream]);
    random_state[stream] = xorshift(random_state[stream]);
    u2 = uniform(random_state[stream]);
    return box_muller(u1, u2);
  endfunction

  // TIMING
  // A forked task takes its arguments only when it starts, so each fork is followed by #0 to let it start
  // before the caller goes on; otherwise Icarus gives every fork of one time step the caller's last values.
  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // CONTROLLER SERIALISERS
  // A word taken at a clk2x edge leaves bit by bit on the UI grid; every change is scheduled at its arrival.
  always begin
    @(posedge clk2x);
    if (ready) send_word($realtime, w, g, oe_dq === 1'b1, oe_dqs === 1'b1);
  end

  task automatic send_word(input real taken, input logic [71:0] data, input logic [7:0] gate_bits, input logic drive_dq,
                           input logic drive_dqs);
    real launch;
    logic [8:0] bits;

    // DRIVER ENABLES
    // A driver turns on or off at bit 0 of the first word taken with its enable changed, moved by its turn-on or
    // turn-off at the driver gates against the data there.
    launch = taken + LAUNCH_PS;
    if (drive_dq != dq_next) begin
      dq_next = drive_dq;
      schedule_dq_driver(launch + write_ps + (drive_dq ? oe_dq_on_ps : oe_dq_off_ps), drive_dq);
    end
    if (drive_dqs != own_next) begin
      own_next = drive_dqs;
      schedule_write_strobe(launch + write_ps + (drive_dqs ? oe_dqs_on_ps : oe_dqs_off_ps), drive_dqs,
                            serial_strobe_high(oe_dqs_on_ps));
    end

    for (int m = 0; m < 8; m++) begin
      launch = taken + LAUNCH_PS + m * UI_PS;
      if ((gate_bits[m] === 1'b1) != enable_next) begin
        enable_next = gate_bits[m] === 1'b1;
        schedule_enable(launch + enable_ps, enable_next);
      end
      for (int p = 0; p < PINS; p++) bits[p] = data[8 * p + m] === 1'b1;
      if (bits != far_data_next) begin
        far_data_next = bits;
        schedule_far_dq(launch + write_ps, bits);
      end

      // The strobe serialiser rises in the middle of even bits and falls in the middle of odd ones. Its toggles
      // are scheduled in the words taken with oe_dqs high and in the word after them.
      if (drive_dqs || own_tail) schedule_strobe_toggle(launch + QUARTER_PS + write_ps, m % 2 == 0);
    end
    own_tail = drive_dqs;
  endtask

  // The strobe serialiser's level at shift ps from the launch of an even bit, which a driver takes as it turns on.
  function automatic logic serial_strobe_high(real shift);
    real phase;
    phase = shift - QUARTER_PS;
    phase = phase - 2.0 * UI_PS * $floor(phase / (2.0 * UI_PS));
    return phase < UI_PS;
  endfunction

  task automatic schedule_enable(input real at, input logic value);
    fork enable_at(at, value); join_none
    #0;
  endtask

  task automatic enable_at(input real at, input logic value);
    wait_until(at);
    enable_time[enable_count % ENABLE_HISTORY] = at;
    enable_value[enable_count % ENABLE_HISTORY] = value;
    enable_count++;
    if (value && rstn === 1'b1) begin
      if (lvl_setup_ps < 0.0) schedule_lvl(at - lvl_setup_ps, demux_epoch);
      else lvl = strobe_at(at - lvl_setup_ps);
    end
  endtask

  // A negative lvl_setup_ps takes the strobe after en's rise, so the level is taken once that time has come and
  // every strobe edge up to it is in the history; a slice reset in between cancels it.
  task automatic schedule_lvl(input real at, input int epoch);
    fork lvl_at(at, epoch); join_none
    #0;
  endtask

  task automatic lvl_at(input real at, input int epoch);
    wait_until(at);
    if (epoch == demux_epoch && rstn === 1'b1) lvl = strobe_at(at);
  endtask

  // WRITE DATA AT THE FAR PAD
  // far_dq holds the data while the DQ drivers are on and reads low while they are off.
  task automatic schedule_far_dq(input real at, input logic [8:0] bits);
    fork far_dq_at(at, bits); join_none
    #0;
  endtask

  task automatic far_dq_at(input real at, input logic [8:0] bits);
    wait_until(at);
    far_data = bits;
    far_dq = dq_driven ? far_data : '0;
  endtask

  task automatic schedule_dq_driver(input real at, input logic drive);
    fork dq_driver_at(at, drive); join_none
    #0;
  endtask

  task automatic dq_driver_at(input real at, input logic drive);
    wait_until(at);
    dq_driven = drive;
    far_dq = dq_driven ? far_data : '0;
  endtask

  // OWN WRITE STROBE
  // The controller's own strobe reaches its own pads at the far-pad time; the 4 mm flight is left out. A driver
  // that turns on takes the serialiser's level at that time.
  task automatic schedule_write_strobe(input real at, input logic drive, input logic level);
    fork write_strobe_at(at, drive, level); join_none
    #0;
  endtask

  task automatic write_strobe_at(input real at, input logic drive, input logic level);
    wait_until(at);
    own_driven = drive;
    if (drive) own_level = level;
    own_strobe(at);
  endtask

  task automatic schedule_strobe_toggle(input real at, input logic level);
    fork strobe_toggle_at(at, level); join_none
    #0;
  endtask

  task automatic strobe_toggle_at(input real at, input logic level);
    wait_until(at);
    own_level = level;
    if (own_driven) own_strobe(at);
  endtask

  task automatic own_strobe(input real at);
    far_dqs_oe = own_driven;
    far_dqs = own_driven && own_level;
    pad_at(at, OWN, !own_driven ? 0 : own_level ? 1 : -1, OWN_TAG);
  endtask

  function automatic logic enable_at_time(real at);
    /*verilator no_inline_task*/
    for (int i = enable_count - 1; i >= 0 && i >= enable_count - ENABLE_HISTORY; i--)
      if (enable_time[i % ENABLE_HISTORY] <= at) return enable_value[i % ENABLE_HISTORY];
    return 1'b0;
  endfunction

  function automatic real last_enable_rise(real at);
    /*verilator no_inline_task*/
    for (int i = enable_count - 1; i >= 0 && i >= enable_count - ENABLE_HISTORY; i--)
      if (enable_time[i % ENABLE_HISTORY] <= at && enable_value[i % ENABLE_HISTORY]) return enable_time[i % ENABLE_HISTORY];
    return FAILED;
  endfunction

  // MEMORY STROBE DRIVER
  always begin
    @(mem_dqs, mem_dqs_oe);
    if (ready) memory_strobe($realtime);
  end

  task automatic memory_strobe(input real now);
    logic dqs, oe;
    int state;
    real delay;
    dqs = mem_dqs === 1'b1;
    oe = mem_dqs_oe === 1'b1;
    if (oe && !die_oe) begin
      die_oe = 1;
      edges_since_drive = 0;
    end
    if (dqs != die_dqs) begin
      die_dqs = dqs;
      memory_edge[memory_edges % MEMORY_EDGES] = now;
      memory_edges++;
      edges_since_drive++;
    end
    if (!oe && die_oe) begin
      die_oe = 0;
      if (edges_since_drive >= BURST) burst_released(now);
    end

    state = !die_oe ? 0 : die_dqs ? 1 : -1;
    if (state != die_state) begin
      die_state = state;
      driver_time[driver_changes % MEMORY_EDGES] = now;
      driver_state[driver_changes % MEMORY_EDGES] = state;
      driver_changes++;
      delay = state > 0 ? dqs_pad_rise_ps : state < 0 ? dqs_pad_fall_ps : 0.5 * (dqs_pad_rise_ps + dqs_pad_fall_ps);
      schedule_pad(now + delay, MEMORY, state, now);
    end
  endtask

  // STROBE PADS
  // Edges keep their order through every stage: an edge is never scheduled ahead of the one before it.
  task automatic schedule_pad(input real at, input int source, input int state, input real tag);
    at = max2(at, pad_last[source]);
    pad_last[source] = at;
    fork pad_at(at, source, state, tag); join_none
    #0;
  endtask

  task automatic pad_at(input real at, input int source, input int state, input real tag);
    int driver;
    wait_until(at);
    if (source == MEMORY) mem_pad = state;
    else own_pad = state;
    if (mem_pad != 0 && own_pad != 0) model_error("the strobe is driven from both ends");
    driver = mem_pad != 0 ? mem_pad : own_pad;
    if (driver != 0) begin
      if (released) begin
        released = 0;
        relax_epoch++;
      end
      pad_level = driver * dqs_swing_mv;
      pad_sign(driver > 0, tag, at);
    end else if (!released) begin
      released = 1;
      release_time = at;
      release_level = pad_level;
      relax_epoch++;
      start_relax(relax_epoch);
    end
  endtask

  task automatic pad_sign(input logic high, input real tag, input real at);
    real arrival;
    if (high == pad_high) return;
    pad_high = high;
    arrival = max2(at + (high ? strx_rise_ps : strx_fall_ps), strx_last);
    strx_last = arrival;
    fork strx_at(arrival, high, tag); join_none
    #0;
  endtask

  // RELEASED STROBE
  // The differential relaxes from its last driven level to idle_mv. Without noise its zero crossing is solved
  // directly; with noise it is stepped, and the stepping stops once the relaxed level clears the noise peak.
  task automatic start_relax(input int epoch);
    fork relax(epoch); join_none
    #0;
  endtask

  function automatic real relaxed(real at);
    /*verilator no_inline_task*/
    return idle_mv + (release_level - idle_mv) * $exp(-(at - release_time) / idle_tau_ps);
  endfunction

  function automatic real idle_noise_point();
    /*verilator no_inline_task*/
    real value;
    value = gaussian(NOISE) * idle_noise_mv / NOISE_PEAK_SIGMAS;
    return value > idle_noise_mv ? idle_noise_mv : value < -idle_noise_mv ? -idle_noise_mv : value;
  endfunction

  function automatic real idle_noise(real at);
    /*verilator no_inline_task*/
    while (at > noise_time + NOISE_POINT_PS) begin
      noise_time += NOISE_POINT_PS;
      noise_from = noise_to;
      noise_to = idle_noise_point();
    end
    return noise_from + (noise_to - noise_from) * (at - noise_time) / NOISE_POINT_PS;
  endfunction

  task automatic relax(input int epoch);
    real now, level, next, next_level, crossing;
    if (idle_noise_mv <= 0.0) begin
      if (release_level < 0.0) begin
        crossing = release_time + idle_tau_ps * $ln((idle_mv - release_level) / idle_mv);
        wait_until(crossing);
        if (epoch == relax_epoch) pad_sign(1'b1, IDLE_TAG, crossing);
      end
      return;
    end

    noise_time = release_time;
    noise_from = 0.0;
    noise_to = idle_noise_point();
    now = release_time;
    level = release_level;
    while (!(pad_high && min2(relaxed(now), idle_mv) > idle_noise_mv)) begin
      next = now + IDLE_STEP_PS;
      next_level = relaxed(next) + idle_noise(next);
      if ((next_level > 0.0) != pad_high) begin
        crossing = (level != next_level) ? now + IDLE_STEP_PS * level / (level - next_level) : now;
        crossing = min2(max2(crossing, now), next);
        wait_until(crossing);
        if (epoch != relax_epoch) return;
        pad_sign(next_level > 0.0, IDLE_TAG, crossing);
      end
      wait_until(next);
      if (epoch != relax_epoch) return;
      now = next;
      level = next_level;
    end
  endtask

  // STROBE RECEIVER
  task automatic strx_at(input real at, input logic value, input real tag);
    wait_until(at);
    if (value == strobe) return;
    strobe = value;
    strobe_time[strobe_count % STROBE_HISTORY] = at;
    strobe_value[strobe_count % STROBE_HISTORY] = value;
    strobe_count++;
    gate_clock(at, value, tag);
  endtask

  function automatic logic strobe_at(real at);
    /*verilator no_inline_task*/
    for (int i = strobe_count - 1; i >= 0 && i >= strobe_count - STROBE_HISTORY; i--)
      if (strobe_time[i % STROBE_HISTORY] <= at) return strobe_value[i % STROBE_HISTORY];
    return 1'b1;
  endfunction

  // GATE
  // The latch is transparent while ck is low and closes on ck rising with the enable of gate_setup_ps before;
  // out is ck and the latch. An enable that falls while ck is high holds the gate until ck falls. The latch
  // opens only once ck has been low for gate_low_ps, so a shorter low leaves it holding its last enable.
  task automatic gate_clock(input real at, input logic value, input real tag);
    if (value) begin
      if (rstn !== 1'b1) held = 0;
      else if (at - strobe_fall >= gate_low_ps) held = enable_at_time(at - gate_setup_ps);
      latched = held;
      if (latched) schedule_gate(at + gate_rise_ps, 1'b1, tag, at);
    end else begin
      if (latched) schedule_gate(at + gate_fall_ps, 1'b0, tag, at);
      latched = 0;
      strobe_fall = at;
    end
  endtask

  task automatic schedule_gate(input real at, input logic value, input real tag, input real ck_at);
    at = max2(at, gate_last);
    gate_last = at;
    fork gate_at(at, value, tag, ck_at); join_none
    #0;
  endtask

  task automatic gate_at(input real at, input logic value, input real tag, input real ck_at);
    real arrival;
    wait_until(at);
    if (value == gated) return;
    gated = value;
    arrival = max2(at + (value ? dline_rise_ps[code] : dline_fall_ps[code]), clock_last);
    clock_last = arrival;
    fork clock_at(arrival, value, tag, ck_at); join_none
    #0;
  endtask

  // SLICE RESET
  always begin
    @(rstn);
    if (ready && rstn !== 1'b1) clear_slice($realtime);
  end

  task automatic clear_slice(input real now);
    if (latched) schedule_gate(now + gate_fall_ps, 1'b0, IDLE_TAG, now);
    latched = 0;
    held = 0;
    lvl = 0;
    edge_count = 0;
    edges = '0;
    wclk = 0;
    demux_epoch++;
  endtask

  // DELAY LINE
  always begin
    @(sel);
    if (ready) select_code();
  end

  task automatic select_code();
    /*verilator no_inline_task*/
    int ones;
    bit known, thermometer;
    ones = 0;
    known = 1;
    thermometer = 1;
    for (int i = 0; i < 48; i++) begin
      if (sel[i] !== 1'b0 && sel[i] !== 1'b1) known = 0;
      if (sel[i] === 1'b1) begin
        if (ones != i) thermometer = 0;
        ones++;
      end
    end
    if (!known) return;
    if (!thermometer) model_error($sformatf("sel %012h is not a thermometer code; %0d units taken", sel, ones));
    code = ones;
  endtask

  // SAMPLER CLOCK AND DEMUX
  // Every gated edge is counted; R decides on rising and F on falling edges. A group of eight decisions is
  // written word_ps after its fourth falling edge, so a partial last group is never written.
  task automatic clock_at(input real at, input logic value, input real tag, input real ck_at);
    int index;
    wait_until(at);
    if (rstn !== 1'b1) return;
    index = edge_count;
    edge_count++;
    edges = edge_count[6:0];
    if (log_count < LOG) begin
      log_tag[log_count] = tag;
      log_rising[log_count] = value;
      log_instant[log_count] = at + (value ? aperture_r_ps : aperture_f_ps);
      log_ck[log_count] = ck_at;
      log_count++;
    end
    fork decide_at(at, value, index); join_none
    #0;
    if (index % 8 == 7) schedule_word(at + word_ps, index - 7, demux_epoch);
  endtask

  task automatic decide_at(input real at, input logic rising, input int index);
    real instant [0:PINS-1];
    real latest;
    latest = at;
    for (int p = 0; p < PINS; p++) begin
      instant[p] = at + (rising ? aperture_r_ps : aperture_f_ps);
      if (jitter_ps > 0.0) instant[p] += jitter_ps * gaussian(JITTER);
      latest = max2(latest, instant[p]);
    end
    wait_until(latest);
    for (int p = 0; p < PINS; p++) decision[index % DECISIONS][p] = decide(p, rising, instant[p]);
  endtask

  task automatic schedule_word(input real at, input int first, input int epoch);
    fork word_at(at, first, epoch); join_none
    #0;
  endtask

  task automatic word_at(input real at, input int first, input int epoch);
    wait_until(at - WORD_SETUP_PS);
    if (epoch != demux_epoch) return;
    for (int p = 0; p < PINS; p++)
      for (int j = 0; j < 8; j++) word[8 * p + j] = decision[(first + j) % DECISIONS][p];
    wait_until(at);
    if (epoch != demux_epoch) return;
    wclk = 1;
    wait_until(at + WCLK_HIGH_PS);
    if (epoch == demux_epoch) wclk = 0;
  endtask

  // SAMPLERS
  function automatic int trim_number(logic [44:0] trims, int pin);
    /*verilator no_inline_task*/
    int number;
    number = 0;
    for (int b = 0; b < 5; b++) if (trims[5 * pin + b] === 1'b1) number += 1 << b;
    return number;
  endfunction

  function automatic real threshold(int pin, logic rising);
    /*verilator no_inline_task*/
    if (rising) return trim_r_mv[trim_number(trim_r, pin)] + offset_r_mv[pin];
    return trim_f_mv[trim_number(trim_f, pin)] + offset_f_mv[pin];
  endfunction

  function automatic logic decide(int pin, logic rising, real instant);
    /*verilator no_inline_task*/
    real value;
    value = (cal === 1'b1) ? 0.0 : dq_at(pin, instant);
    if (sampler_noise_mv > 0.0) value += sampler_noise_mv * gaussian(SAMPLER);
    return value > threshold(pin, rising);
  endfunction

  // DQ AT THE SAMPLER INPUT
  always begin
    @(mem_dq, mem_dq_oe);
    if (ready) memory_data($realtime);
  end

  function automatic void memory_data(real now);
    /*verilator no_inline_task*/
    logic level;
    for (int p = 0; p < PINS; p++) begin
      level = mem_dq_oe === 1'b1 && mem_dq[p] === 1'b1;
      if (level != dq_state[p]) begin
        dq_state[p] = level;
        dq_time[p][dq_count[p] % HISTORY] = now;
        dq_level[p][dq_count[p] % HISTORY] = level;
        dq_count[p]++;
      end
    end
  endfunction

  function automatic real step_value(logic own, logic rising, real age);
    /*verilator no_inline_task*/
    real position, fraction;
    int k;
    position = age / step_dt_ps;
    k = $rtoi(position);
    if (k >= step_points - 1) k = step_points - 1;
    fraction = (k == step_points - 1) ? 0.0 : position - k;
    case ({own, rising})
      2'b11:   return dq_rise_mv[k] + fraction * (dq_rise_mv[k + 1] - dq_rise_mv[k]);
      2'b10:   return dq_fall_mv[k] + fraction * (dq_fall_mv[k + 1] - dq_fall_mv[k]);
      2'b01:   return xt_rise_mv[k] + fraction * (xt_rise_mv[k + 1] - xt_rise_mv[k]);
      default: return xt_fall_mv[k] + fraction * (xt_fall_mv[k + 1] - xt_fall_mv[k]);
    endcase
  endfunction

  // A transition older than the tables is folded into the settled level of the state it left, so tables whose
  // final values differ slightly never drift over a long stream.
  function automatic real pin_response(int pin, real at, logic own);
    /*verilator no_inline_task*/
    real span, sum, age;
    int oldest, slot;
    logic settled_high, found;
    span = (step_points - 1) * step_dt_ps;
    sum = 0.0;
    settled_high = 0;
    found = 0;
    oldest = dq_count[pin] > HISTORY ? dq_count[pin] - HISTORY : 0;
    for (int i = dq_count[pin] - 1; i >= oldest && !found; i--) begin
      slot = i % HISTORY;
      age = at - dq_time[pin][slot];
      if (age >= span) begin
        settled_high = dq_level[pin][slot];
        found = 1;
      end else if (age >= 0.0) begin
        sum += step_value(own, dq_level[pin][slot], age);
      end
    end
    if (!found && oldest > 0) model_error($sformatf("DQ history of pin %0d no longer reaches %0.1f ps", pin, at));
    if (settled_high) sum += own ? dq_rise_mv[step_points - 1] : xt_rise_mv[step_points - 1];
    return sum;
  endfunction

  function automatic real dq_at(int pin, real at);
    /*verilator no_inline_task*/
    real value;
    value = dq_rest_mv + pin_response(pin, at, 1'b1);
    if (pin > 0) value += pin_response(pin - 1, at, 1'b0);
    if (pin < PINS - 1) value += pin_response(pin + 1, at, 1'b0);
    return value;
  endfunction

  function automatic logic dq_level_at(int pin, real at);
    /*verilator no_inline_task*/
    for (int i = dq_count[pin] - 1; i >= 0 && i >= dq_count[pin] - HISTORY; i--)
      if (dq_time[pin][i % HISTORY] <= at) return dq_level[pin][i % HISTORY];
    return 1'b0;
  endfunction

  // READ RECORD
  // A read is the last BL edges of the memory strobe before its release. It is closed once its last edge can
  // have reached the samplers, and the reports below describe the last closed read.
  task automatic burst_released(input real now);
    for (int k = 0; k < BURST; k++) pending_burst[k] = memory_edge[(memory_edges - BURST + k) % MEMORY_EDGES];
    fork finish_at(now + finish_ps); join_none
    #0;
  endtask

  task automatic finish_at(input real at);
    wait_until(at);
    close_read();
    reads_done++;
  endtask

  function automatic void close_read();
    /*verilator no_inline_task*/
    real first_ck;
    int i;
    for (int k = 0; k < BURST; k++) begin
      read_launch[k] = pending_burst[k];
      read_gated[k] = 0;
    end
    for (int p = 0; p < PINS; p++)
      for (int k = 0; k < BURST; k++) read_bit[p][k] = dq_level_at(p, read_launch[k] + 1.0);

    for (int e = 0; e < log_count; e++)
      for (int k = 0; k < BURST; k++)
        if (log_tag[e] == read_launch[k]) begin
          read_gated[k] = 1;
          read_rising[k] = log_rising[e];
          read_instant[k] = log_instant[e];
          read_ck[k] = log_ck[e];
        end

    // Enable and preamble at the gate
    first_ck = $realtime;
    for (int k = BURST - 1; k >= 0; k--) if (read_gated[k]) first_ck = read_ck[k];
    read_enable_ps = last_enable_rise(first_ck);

    // The preamble runs from the memory driving the strobe low to bit 0's rise, both taken to the gate's ck.
    read_has_preamble = 0;
    i = driver_changes - 1;
    while (i > 0 && i > driver_changes - MEMORY_EDGES && driver_time[i % MEMORY_EDGES] != read_launch[0]) i--;
    if (i > 0 && driver_time[i % MEMORY_EDGES] == read_launch[0] && driver_state[(i - 1) % MEMORY_EDGES] < 0) begin
      read_preamble_ps = driver_time[(i - 1) % MEMORY_EDGES] + dqs_pad_fall_ps + strx_fall_ps;
      read_first_rise_ps = read_launch[0] + dqs_pad_rise_ps + strx_rise_ps;
      read_has_preamble = 1;
    end

    // R1: the strobe edge launched with bit 0 must sample bit 0
    read_bit0_gated = read_gated[0] && read_rising[0];
    if (read_bit0_gated) begin
      read_position = (read_instant[0] - read_launch[0] - dq_mid_ps) / (read_launch[1] - read_launch[0]);
      r1_checks++;
      if (read_position <= 0.0 || read_position >= 1.0) begin
        r1_failures++;
        $display("lane_model: R1 assertion failed at %0.1f ps: the first gated rising edge samples at %0.3f of bit 0 (%0d failures)",
                 $realtime, read_position, r1_failures);
      end
    end
    log_count = 0;
  endfunction

  // REPORTS FOR THE BENCHES
  function automatic bit report_ready(string what);
    /*verilator no_inline_task*/
    if (reads_done == 0) begin
      model_error($sformatf("%s asked for before any read was closed", what));
      return 0;
    end
    return 1;
  endfunction

  function automatic int bits_of(int pin, logic rising, logic value);
    /*verilator no_inline_task*/
    int count;
    count = 0;
    for (int k = 0; k < BURST; k++) if (read_gated[k] && read_rising[k] == rising && read_bit[pin][k] == value) count++;
    return count;
  endfunction

  // Least distance of the enable's rise at the gate from either end of the preamble low period at the gate's ck.
  function automatic real gate_margin_ps();
    if (!report_ready("the gate margin")) return FAILED;
    if (!read_has_preamble) begin
      model_error("the gate margin: the last read shows no preamble at the gate's ck");
      return FAILED;
    end
    return min2(read_enable_ps - read_preamble_ps, read_first_rise_ps - read_enable_ps);
  endfunction

  // Lowest one less highest zero of the burst's bits, each at its own sampler's instant.
  function automatic real read_eye_mv(int pin);
    real value, lowest_one, highest_zero;
    if (!report_ready("the read eye")) return FAILED;
    lowest_one = 1.0e9;
    highest_zero = -1.0e9;
    for (int k = 0; k < BURST; k++)
      if (read_gated[k]) begin
        value = dq_at(pin, read_instant[k]);
        if (read_bit[pin][k]) lowest_one = min2(lowest_one, value);
        else highest_zero = max2(highest_zero, value);
      end
    if (lowest_one > 1.0e8 || highest_zero < -1.0e8) begin
      model_error($sformatf("the read eye of pin %0d: the gated bits are not both ones and zeros", pin));
      return FAILED;
    end
    return lowest_one - highest_zero;
  endfunction

  function automatic bit eye_open(int pin, logic rising, real shift, real band);
    /*verilator no_inline_task*/
    real value, level;
    level = threshold(pin, rising);
    for (int k = 0; k < BURST; k++)
      if (read_gated[k] && read_rising[k] == rising) begin
        value = dq_at(pin, read_instant[k] + shift) - level;
        if (read_bit[pin][k] ? value <= band : value >= -band) return 0;
      end
    return 1;
  endfunction

  // Shift from the sampling instants to one edge of the eye at the threshold (direction +1 right, -1 left):
  // a scan in SCAN_STEP_PS, then bisection. The eye must be open at zero shift.
  function automatic real eye_edge(int pin, logic rising, int direction);
    /*verilator no_inline_task*/
    real open_shift, closed_shift, middle;
    open_shift = 0.0;
    while (open_shift < UI_PS && eye_open(pin, rising, direction * (open_shift + SCAN_STEP_PS), 0.0)) open_shift += SCAN_STEP_PS;
    if (open_shift >= UI_PS) return direction * UI_PS;
    closed_shift = open_shift + SCAN_STEP_PS;
    for (int n = 0; n < 16; n++) begin
      middle = 0.5 * (open_shift + closed_shift);
      if (eye_open(pin, rising, direction * middle, 0.0)) open_shift = middle;
      else closed_shift = middle;
    end
    return direction * 0.5 * (open_shift + closed_shift);
  endfunction

  function automatic bit sampler_usable(int pin, logic rising, string what);
    /*verilator no_inline_task*/
    if (bits_of(pin, rising, 1'b1) == 0 || bits_of(pin, rising, 1'b0) == 0) begin
      model_error($sformatf("%s of pin %0d: sampler %s saw no ones or no zeros", what, pin, rising ? "R" : "F"));
      return 0;
    end
    return 1;
  endfunction

  // Distance to the nearer edge; negative, the distance to the nearest open shift, when closed at the instants.
  function automatic real sampler_margin(int pin, logic rising);
    /*verilator no_inline_task*/
    if (!eye_open(pin, rising, 0.0, 0.0)) begin
      for (int n = 1; n * SCAN_STEP_PS <= UI_PS; n++)
        if (eye_open(pin, rising, n * SCAN_STEP_PS, 0.0) || eye_open(pin, rising, -n * SCAN_STEP_PS, 0.0)) return -n * SCAN_STEP_PS;
      return -UI_PS;
    end
    return min2(-eye_edge(pin, rising, -1), eye_edge(pin, rising, 1));
  endfunction

  function automatic real sampling_margin_ps(int pin);
    if (!report_ready("the sampling margin")) return FAILED;
    if (!sampler_usable(pin, 1'b1, "the sampling margin") || !sampler_usable(pin, 1'b0, "the sampling margin")) return FAILED;
    return min2(sampler_margin(pin, 1'b1), sampler_margin(pin, 1'b0));
  endfunction

  // Larger over R and F of the distance of the sampling instants from the centre of that sampler's eye.
  function automatic real centring_error_ps(int pin);
    real worst, centre;
    if (!report_ready("the centring error")) return FAILED;
    worst = 0.0;
    for (int s = 0; s < 2; s++) begin
      if (!sampler_usable(pin, s == 0, "the centring error")) return FAILED;
      if (!eye_open(pin, s == 0, 0.0, 0.0)) begin
        model_error($sformatf("the centring error of pin %0d: the eye of sampler %s is closed at its instants", pin, s == 0 ? "R" : "F"));
        return FAILED;
      end
      centre = 0.5 * (eye_edge(pin, s == 0, -1) + eye_edge(pin, s == 0, 1));
      worst = max2(worst, abs_real(centre));
    end
    return worst;
  endfunction

  // Position of the first gated rising edge's sampling instant in bit 0, 0 at its start and 1 at its end.
  function automatic real first_bit_position();
    if (!report_ready("the first bit position")) return FAILED;
    if (!read_bit0_gated) begin
      model_error("the first bit position: bit 0's strobe edge was not gated in the last read");
      return FAILED;
    end
    return read_position;
  endfunction

  function automatic real duty_cycle_error_ps();
    /*verilator no_inline_task*/
    return abs_real(dqs_pad_rise_ps - dqs_pad_fall_ps + strx_rise_ps - strx_fall_ps + gate_rise_ps - gate_fall_ps
                    + dline_rise_ps[code] - dline_fall_ps[code]);
  endfunction

  // Read timing window at 1e-12: the narrower sampler's deterministic eye width at its threshold, less the
  // strobe duty-cycle error, the aperture allowance and 14 sigma of random jitter.
  function automatic real read_window_ps(int pin);
    real width, left, right, dcd, window;
    if (!report_ready("the read window")) return FAILED;
    width = UI_PS;
    for (int s = 0; s < 2; s++) begin
      if (!sampler_usable(pin, s == 0, "the read window")) return FAILED;
      if (!eye_open(pin, s == 0, 0.0, 0.0)) begin
        model_error($sformatf("the read window of pin %0d: the eye of sampler %s is closed at its instants", pin, s == 0 ? "R" : "F"));
        return FAILED;
      end
      left = eye_edge(pin, s == 0, -1);
      right = eye_edge(pin, s == 0, 1);
      width = min2(width, right - left);
    end
    dcd = duty_cycle_error_ps();
    window = width - dcd - APERTURE_ALLOWANCE_PS - 14.0 * jitter_ps;
    $display("lane_model: read window at 1e-12, pin %0d: eye width %0.1f ps at the threshold, less duty-cycle error %0.1f ps, aperture %0.0f ps and 14 sigma of jitter %0.1f ps: %0.1f ps (%0.3f UI)",
             pin, width, dcd, APERTURE_ALLOWANCE_PS, 14.0 * jitter_ps, window, window / UI_PS);
    $display("lane_model: the estimate assumes jitter %0.2f ps rms, sampler noise %0.2f mV rms (in the decisions, not the width), idle noise %0.1f mV peak, seed %0d; parameters %s, die offsets %s",
             jitter_ps, sampler_noise_mv, idle_noise_mv, seed, params_file, die_file);
    return window;
  endfunction

endmodule
