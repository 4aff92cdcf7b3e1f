`timescale 1ps/1fs

module model_check;
  import lane_pkg::*;

  localparam real CLK2X_PS = 4000.0;
  localparam int  ANCHOR_UI = 40;           // bit 0 rises at the gate's ck half a UI after this enable position
  localparam int  OPPOSITE = 2;

  // CLOCKS AND BOUNDARY
  logic clk, clk2x;
  logic [71:0] w = '0;
  logic [7:0]  g = '0;
  logic        oe_dq = 0, oe_dqs = 0;
  logic [47:0] sel = '0;
  logic [44:0] trim_r = '0, trim_f = '0;
  logic        cal = 0, rstn = 0;
  logic [71:0] word;
  logic        wclk;
  logic [6:0]  edges;
  logic        lvl;
  logic [8:0]  mem_dq, far_dq;
  logic        mem_dq_oe, mem_dqs, mem_dqs_oe, far_dqs, far_dqs_oe;
  logic        mem_read = 0, mem_write = 0;

  lane_model model (.*);
  mem_die die (.*);

  initial begin
    clk = 1;
    clk2x = 1;
  end
  always #(CLK2X_PS / 2) clk2x = ~clk2x;
  always #(CLK2X_PS) clk = ~clk;

  // WATCHDOG
  int limit_cycles = 200000;
  int cycles = 0;
  always begin
    @(posedge clk2x);
    cycles++;
    if (cycles > limit_cycles) $fatal(1, "model_check: no end after %0d clk2x cycles", limit_cycles);
  end

  // CONTROLLER STAND-IN
  // Gate and write streams are counted in UI from the clk2x edge origin; each word is set half a cycle ahead
  // of the edge that takes it.
  real  gate_origin = 1.0e12, write_origin = 1.0e12, cal_origin = 1.0e12;
  int   gate_open = 0, gate_hold = 0;
  bit   gate_always = 0;
  logic [71:0] write_word [0:7];
  bit   strobe_always = 0;

  always begin
    @(negedge clk2x);
    set_words($realtime + CLK2X_PS / 2);
  end

  // A calibration burst sends the gate enable with eight words and oe_dqs with the word before them too, as the
  // logic does, or with the same eight words where cal_lead is 0.
  int   cal_lead = 1;

  task automatic set_words(input real edge_at);
    int first, j;
    logic [7:0] bits;
    bit calibrating, strobing;
    calibrating = edge_at >= cal_origin - 1.0 && $rtoi((edge_at - cal_origin) / CLK2X_PS + 0.5) < 8;
    strobing = edge_at >= cal_origin - cal_lead * CLK2X_PS - 1.0 && $rtoi((edge_at - cal_origin) / CLK2X_PS + 0.5) < 8;
    for (int m = 0; m < 8; m++) begin
      first = $rtoi((edge_at - gate_origin) / UI_PS + 0.5) + m;
      bits[m] = gate_always || calibrating || (edge_at >= gate_origin && first >= gate_open && first < gate_open + gate_hold);
    end
    g <= bits;
    j = $rtoi((edge_at - write_origin) / CLK2X_PS + 0.5);
    if (edge_at >= write_origin - 1.0 && j < 8) begin
      w <= write_word[j];
      oe_dq <= 1;
      oe_dqs <= 1;
    end else begin
      w <= '0;
      oe_dq <= 0;
      oe_dqs <= strobe_always || strobing;
    end
  endtask

  task automatic set_code(input int number);
    for (int i = 0; i < 48; i++) sel[i] = i < number;
  endtask

  task automatic set_trims(input int number);
    for (int p = 0; p < PINS; p++) begin
      trim_r[5 * p +: 5] = 5'(number);
      trim_f[5 * p +: 5] = 5'(number);
    end
  endtask

  task automatic pulse_rstn();
    #(2000.0);
    rstn = 0;
    #(8000.0);
    rstn = 1;
    #(2000.0);
  endtask

  // The latency that puts bit 0's rising edge at the gate's ck half a UI after enable position ANCHOR_UI.
  function automatic real anchored_latency();
    return LAUNCH_PS + model.enable_ps + (ANCHOR_UI + 0.5) * UI_PS - die.preamble_ui * UI_PS
           - model.dqs_pad_rise_ps - model.strx_rise_ps;
  endfunction

  // WORDS
  logic [71:0] words [0:63];
  int word_count = 0;
  always begin
    @(posedge wclk);
    if (word_count < 64) words[word_count] = word;
    word_count++;
  end

  // One read: mem_read across a clk edge, the gate open from position open_ui for hold_ui, and a wait until
  // the model has closed the read and written its last word.
  task automatic read_burst(input int open_ui, input int hold_ui);
    int done;
    done = model.reads_done;
    word_count = 0;
    @(negedge clk);
    mem_read = 1;
    gate_origin = $realtime + CLK2X_PS;
    gate_open = open_ui;
    gate_hold = hold_ui;
    @(negedge clk);
    mem_read = 0;
    wait (model.reads_done != done);
    #(4000.0);
    gate_hold = 0;
  endtask

  task automatic write_burst();
    @(negedge clk);
    mem_write = 1;
    write_origin = $realtime + 2.0 * CLK2X_PS;
    @(negedge clk);
    mem_write = 0;
    #(12 * CLK2X_PS);
    write_origin = 1.0e12;
  endtask

  // A missing or extra word counts as 72 wrong bits.
  function automatic int word_errors(int count);
    int errors;
    errors = count > 8 ? 72 * (count - 8) : 72 * (8 - count);
    for (int k = 0; k < count && k < 8; k++)
      for (int p = 0; p < PINS; p++)
        for (int j = 0; j < 8; j++) if (words[k][8 * p + j] !== die.sent[p][8 * k + j]) errors++;
    return errors;
  endfunction

  task automatic print_reports(input int pin);
    $display("report pin %0d eye_mv %0.4f margin_ps %0.4f centre_ps %0.4f window_ps %0.4f", pin, model.read_eye_mv(pin),
             model.sampling_margin_ps(pin), model.centring_error_ps(pin), model.read_window_ps(pin));
  endtask

  task automatic print_read_figures();
    $display("report gate_margin_ps %0.4f first_bit %0.6f r1_checks %0d r1_failures %0d", model.gate_margin_ps(),
             model.first_bit_position(), model.r1_checks, model.r1_failures);
  endtask

  // CASES
  string name;
  int code_number = 0;
  int reads = 10;

  initial begin
    void'($value$plusargs("limit_cycles=%d", limit_cycles));
    void'($value$plusargs("code=%d", code_number));
    void'($value$plusargs("reads=%d", reads));
    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_check: no +case=NAME given");
    for (int j = 0; j < 8; j++) write_word[j] = '0;
    #(1.0);
    set_code(code_number);
    set_trims(0);
    die.set_latency(anchored_latency());
    #(20000.0);
    rstn = 1;
    #(8000.0);

    // Openings from 5.5 UI ahead of bit 0's rise to 2.5 UI after it, each held 65 UI
    if (name == "gate") begin
      for (int x = -5; x <= 3; x++) begin
        read_burst(ANCHOR_UI + x, 65);
        $display("gate offset_ui %0.1f edges %0d lvl %0d margin_ps %0.4f", x - 0.5, edges, lvl, model.gate_margin_ps());
        pulse_rstn();
      end
      read_burst(ANCHOR_UI - 1, 65);
      $display("rstn before edges %0d lvl %0d", edges, lvl);
      pulse_rstn();
      $display("rstn after edges %0d lvl %0d", edges, lvl);

    // Openings after the postamble, before and after the strobe's return to its idle high
    end else if (name == "idle") begin
      for (int x = 68; x <= 84; x += 16) begin
        read_burst(ANCHOR_UI + x, 40);
        #(30000.0);
        $display("idle offset_ui %0.1f edges %0d lvl %0d", x - 0.5, edges, lvl);
        pulse_rstn();
      end

    end else if (name == "noise") begin
      read_burst(ANCHOR_UI - 14, 84);
      $display("noise edges %0d", edges);

    end else if (name == "words") begin
      read_burst(ANCHOR_UI - 1, 66);
      $display("words read %0d errors %0d of %0d", word_count, word_errors(word_count), 576);
      print_read_figures();
      for (int p = 0; p < PINS; p++) print_reports(p);
      pulse_rstn();

      for (int j = 0; j < 8; j++)
        for (int p = 0; p < PINS; p++) write_word[j][8 * p +: 8] = 8'(37 * j + 11 * p + 5) ^ 8'h5A;
      write_burst();
      $display("write captured %0d", die.writes);
      read_burst(ANCHOR_UI - 1, 66);
      $display("readback read %0d errors %0d of %0d", word_count, word_errors(word_count), 576);
      for (int k = 0; k < 8; k++)
        for (int p = 0; p < PINS; p++)
          if (die.sent[p][8 * k +: 8] !== write_word[k][8 * p +: 8]) $display("readback: pin %0d word %0d was not the word written", p, k);

    end else if (name == "eye") begin
      die.set_neighbours(0, OPPOSITE);
      die.set_neighbours(4, OPPOSITE);
      read_burst(ANCHOR_UI - 1, 66);
      $display("words read %0d errors %0d of %0d", word_count, word_errors(word_count), 576);
      print_read_figures();
      print_reports(0);
      print_reports(4);

    // One calibration burst as the logic sends it, and one with the strobe and the enable on the same words
    end else if (name == "calburst" || name == "calburst_together") begin
      cal = 1;
      cal_lead = name == "calburst";
      pulse_rstn();
      word_count = 0;
      @(negedge clk);
      cal_origin = $realtime + 2.0 * CLK2X_PS;
      #(14 * CLK2X_PS);
      cal_origin = 1.0e12;
      $display("calburst edges %0d words %0d", edges, word_count);

    // Offset calibration's view: cal closed, the own strobe toggling and the gate open
    end else if (name == "cal") begin
      cal = 1;
      strobe_always = 1;
      gate_always = 1;
      #(20000.0);
      for (int number = 0; number < 18; number++) if (number % 16 < 2) count_ones(number);
      gate_always = 0;
      strobe_always = 0;

    end else if (name == "sel") begin
      sel = 48'h5;
      #(1000.0);
      $display("sel errors %0d code %0d", model.model_errors, model.code);
      set_code(30);
      #(1000.0);
      $display("sel errors %0d code %0d", model.model_errors, model.code);

    end else if (name == "reads") begin
      int errors;
      errors = 0;
      for (int r = 0; r < reads; r++) begin
        read_burst(ANCHOR_UI - 1, 66);
        errors += word_errors(word_count);
        pulse_rstn();
      end
      $display("reads %0d errors %0d r1_checks %0d r1_failures %0d", reads, errors, model.r1_checks, model.r1_failures);

    // Memory die settings, each read with the gate held preamble + BL - 3 UI
    end else if (name == "knobs") begin
      die.set_preamble(2);
      die.set_latency(anchored_latency());
      for (int x = -3; x <= 0; x++) begin
        read_burst(ANCHOR_UI + x, 65);
        $display("knob preamble 2 offset_ui %0.1f edges %0d lvl %0d", x - 0.5, edges, lvl);
        pulse_rstn();
      end
      die.set_preamble(0);
      die.set_latency(anchored_latency());
      read_burst(ANCHOR_UI, 61);
      $display("knob preamble 0 offset_ui -0.5 edges %0d lvl %0d", edges, lvl);
      pulse_rstn();

      die.clear_knobs();
      die.set_latency(anchored_latency());
      die.set_extra_beats(2);
      read_burst(ANCHOR_UI - 8, 74);
      $display("knob beats 2 offset_ui -8.5 edges %0d lvl %0d", edges, lvl);
      pulse_rstn();

      die.clear_knobs();
      die.set_glitch(-1.6, -1.3);
      read_burst(ANCHOR_UI - 5, 65);
      $display("knob glitch offset_ui -5.5 edges %0d lvl %0d margin_ps %0.4f", edges, lvl, model.gate_margin_ps());
      pulse_rstn();

      die.clear_knobs();
      die.set_failing_pin(3, 1);
      die.set_pattern(6, 64'h0123_4567_89AB_CDEF);
      read_burst(ANCHOR_UI - 1, 66);
      $display("knob failing words %0d errors %0d inverted %0d pattern %0d", word_count, word_errors(word_count),
               die.sent[3] === ~die.prbs7(die.prbs_seed[3]), die.sent[6] === 64'h0123_4567_89AB_CDEF);
      pulse_rstn();
      die.set_failing_pin(5, 3);
      read_burst(ANCHOR_UI - 1, 66);
      $display("knob stuck words %0d errors %0d high %0d", word_count, word_errors(word_count), die.sent[5] === '1);

    end else if (name != "start") begin
      $fatal(1, "model_check: no case %s", name);
    end
    $display("model_check: done, model errors %0d", model.model_errors);
    $finish;
  end

  // Ones among 32 decisions of each sampler of every pin, cal closed, at one trim code.
  task automatic count_ones(input int number);
    int ones_r, ones_f, decisions;
    set_trims(number);
    pulse_rstn();
    word_count = 0;
    wait (word_count == 8);
    ones_r = 0;
    ones_f = 0;
    for (int k = 0; k < 8; k++)
      for (int p = 0; p < PINS; p++)
        for (int j = 0; j < 8; j += 2) begin
          ones_r += words[k][8 * p + j];
          ones_f += words[k][8 * p + j + 1];
        end
    decisions = 32 * PINS;
    $display("cal code %0d ones_r %0d ones_f %0d of %0d", number, ones_r, ones_f, decisions);
  endtask

endmodule
