// Top testbench of aargate_ctrl around a behavioural stand-in of the nine slices and the memory die.
module aargate_ctrl_tb;

  localparam int  PINS     = 9;
  localparam real UI       = 0.5;       // ns
  localparam real LAUNCH   = 1.6;       // clk2x edge to bit 0 of the word it takes
  localparam real ENABLE   = 0.2;       // launch to the enable at the gate
  localparam real OWN      = 0.4;       // launch to the controller's own strobe at the gate
  localparam real SETTLE   = 8.0;       // released strobe back at the idle high
  localparam real WORD_CLK = 1.0;       // last edge of a word to wclk

  // CONTROLLER
  logic         clk, clk2x, rst_n;
  logic [7:0]   reg_addr;
  logic         reg_write;
  logic [31:0]  reg_wdata, reg_rdata;
  logic         host_write, host_read;
  logic [127:0] host_wdata, host_rdata;
  logic         host_ready, host_rvalid, ready, error, alarm;
  logic         mem_read, mem_write;
  logic [71:0]  w, word;
  logic [7:0]   g;
  logic         oe_dq, oe_dqs, cal, slice_rstn, wclk, lvl;
  logic [47:0]  sel;
  logic [44:0]  trim_r, trim_f;
  logic [6:0]   edges;

  aargate_ctrl dut (.*);

  int failures = 0;
  int checks = 0;
  int cases = 0;

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s", $time, what);
    end
  endtask

  // WATCHDOG
  // A hung handshake ends the run as a failure instead of holding make.
  initial begin
    #3_000_000;
    failures++;
    $display("FAIL the run did not finish within 3 ms");
    $display("aargate_ctrl_tb: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    $fatal(1, "aargate_ctrl_tb failed");
  end

  // CLOCKS
  // clk rises on every second clk2x rise, in the same time step.
  initial begin
    clk   = 1'b0;
    clk2x = 1'b0;
    forever begin
      #2;
      clk2x = ~clk2x;
      if (clk2x) clk = ~clk;
    end
  end

  // STAND-IN SETTINGS
  real arrival;                         // preamble start in UI positions after the read's reference edge
  int  preamble;                        // UI
  bit  strobe_returns;                  // the memory answers reads
  real offset_mv [2*PINS];              // sampler offsets, R of pin p at p, F at PINS + p
  int  eye_low [PINS], eye_high [PINS]; // delay codes that sample each pin's bits right

  // SLICE STATE
  logic       enable_line = 1'b0;
  logic       strobe_line = 1'b1;
  int         strobe_tag  = -1;         // memory bit of the last strobe change, -1 for none
  logic       latch = 1'b0, gated = 1'b0;
  int         decision_count = 0;
  logic [71:0] assembling;
  logic       own_driving = 1'b0;
  logic       memory [PINS][64];
  int         capture_left = 0;
  int         edge_total = 0;

  initial begin
    wclk  = 1'b0;
    word  = '0;
    lvl   = 1'b0;
    edges = '0;
  end

  function automatic int trim_code(input logic [4:0] field);
    return field[4] ? -int'(field[3:0]) : int'(field[3:0]);
  endfunction

  function automatic int delay_code();
    int count;
    count = 0;
    for (int i = 0; i < 48; i++) count += sel[i] ? 1 : 0;
    return count;
  endfunction

  // SERIALISERS AND MEMORY WRITE CAPTURE
  // Every change is forked with its own copies of the time and value, which
  // a forked task would otherwise take only when it starts.
  always @(posedge clk2x) begin
    real taken;
    taken = $realtime;
    for (int m = 0; m < 8; m++) begin
      automatic real  launch = taken + LAUNCH + m * UI;
      automatic logic enable_bit = g[m];
      automatic logic level = m % 2 == 0;
      fork schedule_enable(launch + ENABLE, enable_bit); join_none
      if (oe_dqs) begin
        if (m == 0 && !own_driving) fork schedule_strobe(launch + OWN, 1'b0, -2); join_none
        fork schedule_strobe(launch + 0.25 + OWN, level, -2); join_none
      end else if (m == 0 && own_driving) begin
        fork schedule_strobe(launch + OWN + SETTLE, 1'b1, -1); join_none
      end
    end
    own_driving = oe_dqs;
    if (oe_dq && capture_left == 64)
      expect_true($realtime == write_edge, $sformatf("write burst taken %.1f ns after the edge that samples mem_write",
                                                     $realtime - write_edge));
    if (oe_dq && capture_left > 0) begin
      for (int m = 0; m < 8; m++)
        for (int p = 0; p < PINS; p++) memory[p][64 - capture_left + m] = w[8*p + m];
      capture_left -= 8;
    end
  end

  task automatic schedule_enable(input real at, input logic value);
    if (at < $realtime) $fatal(1, "enable change scheduled in the past");
    #(at - $realtime);
    enable_line = value;
  endtask

  task automatic schedule_strobe(input real at, input logic value, input int tag);
    if (at < $realtime) $fatal(1, "strobe change scheduled in the past");
    #(at - $realtime);
    strobe_line = value;
    strobe_tag  = tag;
  endtask

  // MEMORY DIE
  // Bit 0 of a write leaves LAUNCH after the clk edge that samples
  // mem_write, and the enable one of position p LAUNCH + p UI after the
  // edge that samples mem_read.
  real write_edge = 0.0, opening_due = 0.0, closing_due = 0.0;
  bit  opening_armed = 0;

  always @(posedge enable_line)
    if (opening_armed) begin
      expect_true($realtime == opening_due, $sformatf("enable opened at %.2f ns, due at %.2f ns", $realtime, opening_due));
      opening_armed = 0;
    end

  always @(negedge enable_line)
    if (closing_due != 0.0) begin
      expect_true($realtime == closing_due, $sformatf("enable closed at %.2f ns, due at %.2f ns", $realtime, closing_due));
      closing_due = 0.0;
    end

  always @(posedge clk) begin
    if (mem_write) begin
      capture_left = 64;
      write_edge   = $realtime;
    end
    if (mem_read) begin
      opening_due   = $realtime + LAUNCH + ENABLE + dut.engine.position_held * UI;
      closing_due   = opening_due + (dut.engine.stop - dut.engine.position_held) * UI;
      opening_armed = 1;
    end
    if (mem_read && strobe_returns) begin
      automatic real start = $realtime + LAUNCH + ENABLE + arrival * UI;
      fork schedule_strobe(start, 1'b0, -1); join_none
      for (int k = 0; k < 64; k++) begin
        automatic real  at = start + (preamble + k) * UI;
        automatic logic level = k % 2 == 0;
        automatic int   tag = k;
        fork schedule_strobe(at, level, tag); join_none
      end
      fork schedule_strobe(start + (preamble + 66) * UI + SETTLE, 1'b1, -1); join_none
    end
  end

  // GATE, LVL, EDGE COUNT AND DEMUX
  always @(posedge enable_line)
    if (slice_rstn) lvl = strobe_line;

  always @(strobe_line or enable_line or slice_rstn) begin
    logic next;
    if (!slice_rstn)       latch = 1'b0;
    else if (!strobe_line) latch = enable_line;
    next = strobe_line & latch;
    if (next != gated) begin
      gated = next;
      if (slice_rstn) take_edge(gated);
    end
  end

  always @(negedge slice_rstn) begin
    edges          = '0;
    lvl            = 1'b0;
    decision_count = 0;
  end

  task automatic take_edge(input logic rising);
    int slot, code;
    slot = decision_count % 8;
    code = delay_code();
    edges = edges + 7'd1;
    edge_total++;
    for (int p = 0; p < PINS; p++) begin
      logic bit_now;
      if (cal) begin
        real threshold, noise;
        int  sampler;
        sampler   = rising ? p : PINS + p;
        threshold = 3.3 * trim_code(rising ? trim_r[5*p +: 5] : trim_f[5*p +: 5]) + offset_mv[sampler];
        noise     = 0.0;
        for (int n = 0; n < 12; n++) noise += $urandom_range(0, 1000000) / 1.0e6;
        noise     = 2.0 * (noise - 6.0);      // about 2 mV rms
        bit_now   = noise > threshold;
      end else if (strobe_tag >= 0) begin
        bit_now = memory[p][strobe_tag] ^ !(code >= eye_low[p] && code <= eye_high[p]);
      end else begin
        bit_now = $urandom_range(0, 1) == 1;
      end
      assembling[8*p + slot] = bit_now;
    end
    decision_count++;
    if (slot == 7) begin
      automatic logic [71:0] value = assembling;
      fork write_word(value); join_none
    end
  endtask

  task automatic write_word(input logic [71:0] value);
    #WORD_CLK;
    word = value;
    wclk = 1'b1;
    #1.5;
    wclk = 1'b0;
  endtask

  // HOST ACCESS
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  task automatic bring_up(input string name, input int limit);
    cases++;
    write_register(8'h00, 32'h21);      // start, DBI on
    fork
      begin
        wait (ready || dut.step == 3'd7);
      end
      begin
        repeat (limit) @(negedge clk);
        expect_true(0, {name, ": bring-up did not end"});
      end
    join_any
    disable fork;
    repeat (2) @(negedge clk);
  endtask

  // A restart runs the whole bring-up again from the vref wait.
  task automatic restart(input logic [31:0] control, input int limit);
    write_register(8'h00, control | 32'h2);
    wait (dut.step == 3'd0);
    fork
      wait (ready || dut.step == 3'd7);
      begin
        repeat (limit) @(negedge clk);
        expect_true(0, "restart: bring-up did not end");
      end
    join_any
    disable fork;
    repeat (2) @(negedge clk);
  endtask

  // Host write then read of one burst, compared after DBI decoding.
  task automatic host_burst(input string name);
    logic [127:0] sent [4];
    logic [127:0] back [$];
    for (int b = 0; b < 4; b++) sent[b] = {$urandom, $urandom, $urandom, $urandom};
    sent[1][15:0]   = 16'h0000;            // DBI inverts these UIs
    sent[2][127:112] = 16'hffff;
    wait (host_ready);
    @(negedge clk);
    host_write = 1'b1;
    for (int b = 0; b < 4; b++) begin
      host_wdata = sent[b];
      @(negedge clk);
      host_write = 1'b0;
    end
    wait (host_ready);
    @(negedge clk);
    host_read = 1'b1;
    @(negedge clk);
    host_read = 1'b0;
    fork
      begin
        int gaps;
        gaps = 0;
        while (back.size() < 4) begin
          @(posedge clk);
          #0.1;
          if (host_rvalid) back.push_back(host_rdata);
          else if (back.size() != 0) gaps++;
        end
        expect_true(gaps == 0, $sformatf("%s: read beats not on consecutive cycles", name));
      end
      begin
        repeat (200) @(negedge clk);
      end
    join_any
    disable fork;
    expect_true(back.size() == 4, $sformatf("%s: %0d read beats", name, back.size()));
    for (int b = 0; b < back.size(); b++)
      expect_true(back[b] == sent[b], $sformatf("%s: beat %0d %h, sent %h", name, b, back[b], sent[b]));
    wait (host_ready);
  endtask

  // MONITORS
  // Reads are read_gap + 5 cycles apart, the slices are reset after every
  // read, and static outputs never change while a burst is in flight.
  longint last_read = -1000;
  int     resets_since_read = 1;
  int     reads_total = 0;
  int     clk_count = 0;
  logic   busy_before = 1'b0;

  always @(posedge clk) begin
    clk_count++;
    if (mem_read) begin
      expect_true(clk_count - last_read >= 10, $sformatf("reads %0d cycles apart", clk_count - last_read));
      expect_true(resets_since_read >= 1, "no slice reset after a read");
      last_read = clk_count;
      resets_since_read = 0;
      reads_total++;
    end
  end

  always @(negedge slice_rstn) resets_since_read++;

  always @(negedge clk) busy_before = dut.burst_busy;

  always @(sel or trim_r or trim_f or cal)
    if (rst_n && $time > 0) expect_true(!busy_before, "a static output changed during a burst");

  task automatic standard_lane();
    arrival        = 40.3;
    preamble       = 4;
    strobe_returns = 1;
    for (int s = 0; s < 2*PINS; s++) offset_mv[s] = $urandom_range(0, 400) / 10.0 - 20.0;
    for (int p = 0; p < PINS; p++) begin
      eye_low[p]  = 10 + p;
      eye_high[p] = 30 + p;
    end
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  initial begin
    logic [31:0] value;
    rst_n      = 1'b0;
    reg_addr   = '0;
    reg_write  = 1'b0;
    reg_wdata  = '0;
    host_write = 1'b0;
    host_read  = 1'b0;
    host_wdata = '0;
    for (int p = 0; p < PINS; p++)
      for (int k = 0; k < 64; k++) memory[p][k] = $urandom_range(0, 1) == 1;
    standard_lane();
    #1;
    expect_true(slice_rstn == 1'b0, "slice_rstn high during reset");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    write_register(8'h40, 32'd30);      // first scan position

    // NORMAL BRING-UP
    // Arrival 40.3: openings 41 to 44 see the preamble low, 42 to 44 pass,
    // the gate opens at 43. The common eye is codes 18 to 30, centred at 24.
    bring_up("bring-up", 200000);
    expect_true(ready && !error && !alarm, $sformatf("bring-up: ready %0d error %0d alarm %0d", ready, error, alarm));
    read_register(8'h05, value);
    expect_true(value[7:0] == 8'd43 && value[15:8] == 8'd42 && value[23:16] == 8'd44 && value[24],
                $sformatf("bring-up: gate result %h", value));
    read_register(8'h06, value);
    expect_true(value[5:0] == 6'd1 && value[13:8] == 6'd4, $sformatf("bring-up: gate counts %h", value));
    read_register(8'h07, value);
    expect_true(value[5:0] == 6'd24 && value[13:8] == 6'd18 && value[21:16] == 6'd30 && !value[24],
                $sformatf("bring-up: centre result %h", value));
    expect_true(delay_code() == 24, $sformatf("bring-up: sel carries code %0d", delay_code()));
    for (int s = 0; s < 2*PINS; s++) begin
      int code, want;
      code = trim_code(s < PINS ? trim_r[5*s +: 5] : trim_f[5*(s - PINS) +: 5]);
      want = $rtoi(-offset_mv[s] / 3.3 + (offset_mv[s] < 0 ? 0.5 : -0.5));
      expect_true(code - want <= 1 && want - code <= 1, $sformatf("bring-up: sampler %0d trim %0d, offset %.1f mV", s, code, offset_mv[s]));
    end
    for (int i = 0; i < 32; i++) begin
      read_register(8'h60 + 8'(i), value);
      expect_true(value[10:9] == (i + 30 < 42 ? 2'd2 : i + 30 <= 44 ? 2'd1 : 2'd3),
                  $sformatf("bring-up: class %0d at position %0d", value[10:9], i + 30));
    end
    expect_true(cal == 1'b0 && slice_rstn == 1'b1, "bring-up: cal or slice reset left on");

    // MISSION: DBI HOST BURSTS AND THE PRBS LOOP
    cases++;
    host_burst("host burst");
    host_burst("second host burst");
    for (int kind = 0; kind < 3; kind++) begin
      int bits, errors_sum;
      cases++;
      write_register(8'h00, 32'h20 | (kind << 6) | 32'h100);
      repeat (3000) @(negedge clk);
      write_register(8'h00, 32'h20 | (kind << 6));
      repeat (200) @(negedge clk);
      read_register(8'h50, value);
      bits = value;
      errors_sum = 0;
      for (int p = 0; p < PINS; p++) begin
        read_register(8'h51 + 8'(p), value);
        errors_sum += value;
      end
      expect_true(bits >= 64 * 20 && bits % 64 == 0 && errors_sum == 0,
                  $sformatf("PRBS kind %0d: %0d bits, %0d errors", kind, bits, errors_sum));
    end

    // PRBS ERRORS ARE COUNTED
    cases++;
    eye_high[3] = 20;
    write_register(8'h00, 32'h120);
    repeat (1000) @(negedge clk);
    write_register(8'h00, 32'h20);
    repeat (200) @(negedge clk);
    read_register(8'h54, value);
    expect_true(value > 0, "PRBS with a closed eye on pin 3 counts no error");
    read_register(8'h53, value);
    expect_true(value == 0, "PRBS errors on pin 2 with its eye open");
    eye_high[3] = 33;

    // RANGE OF CODE WRITES
    cases++;
    write_register(8'h21, 32'h8000_0031);         // delay code 49
    read_register(8'h03, value);
    expect_true(value[3], "delay code 49 not refused");
    read_register(8'h21, value);
    expect_true(value == 32'd0, "refused delay code kept");
    write_register(8'h03, 32'h8);
    write_register(8'h22, 32'h8000_00f0);         // trim -16
    read_register(8'h03, value);
    expect_true(value[3], "trim -16 not refused");
    write_register(8'h03, 32'h8);
    write_register(8'h20, 32'h8000_0000 | 32'd62);   // past the scan
    read_register(8'h03, value);
    expect_true(value[3], "gate position 62 not refused");
    write_register(8'h03, 32'h8);
    write_register(8'h22, 32'h8000_00f4);         // trim -12 on R of pin 0
    write_register(8'h2b, 32'h8000_000b);         // trim +11 on F of pin 0
    write_register(8'h21, 32'h8000_0014);         // delay code 20
    read_register(8'h03, value);
    expect_true(!value[3], "an in-range override refused");
    repeat (4) @(negedge clk);
    expect_true(trim_code(trim_r[4:0]) == -12 && trim_code(trim_f[4:0]) == 11 && delay_code() == 20,
                "overrides not on the outputs");
    write_register(8'h22, 32'h0);
    write_register(8'h2b, 32'h0);
    write_register(8'h21, 32'h0);
    host_burst("host burst after overrides");

    // RESET MID-SCAN, THEN A RESTART BY START
    cases++;
    reset_pulse();
    write_register(8'h40, 32'd30);
    write_register(8'h00, 32'h21);
    wait (dut.step == 3'd4);
    repeat (400) @(negedge clk);
    rst_n = 1'b0;
    #1;
    expect_true(slice_rstn == 1'b0 && !ready && !mem_read && g == 8'd0, "reset mid-scan: outputs");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    read_register(8'h05, value);
    expect_true(value == 32'd0, "reset mid-scan: gate result kept");
    read_register(8'h60 + 8'd5, value);
    expect_true(value == 32'd0, "reset mid-scan: curve kept");
    expect_true(dut.step == 3'd1, "reset mid-scan: sequencer not idle");
    write_register(8'h40, 32'd30);
    bring_up("bring-up after a reset", 200000);
    expect_true(ready && !error, "bring-up after a reset");

    // ONE DEAD PIN
    cases++;
    eye_low[5]  = 60;
    eye_high[5] = 70;
    restart(32'h20, 200000);
    read_register(8'h08, value);
    expect_true(ready && error && value[8:0] == 9'h020, $sformatf("dead pin: ready %0d error %0d mask %h", ready, error, value));
    read_register(8'h02, value);
    expect_true(value == 32'h200, $sformatf("dead pin: errors %h", value));
    eye_low[5]  = 15;
    eye_high[5] = 35;

    // FAILED CALIBRATION
    cases++;
    offset_mv[4] = 80.0;
    restart(32'h20, 200000);
    read_register(8'h02, value);
    expect_true(!ready && error && dut.step == 3'd7 && value == 32'h8, $sformatf("failed calibration: errors %h", value));
    read_register(8'h04, value);
    expect_true(value == 32'h10, $sformatf("failed calibration: samplers %h", value));
    offset_mv[4] = 5.0;

    // NO STROBE, THEN A GATE TIME-OUT
    cases++;
    strobe_returns = 0;
    restart(32'h20, 200000);
    read_register(8'h02, value);
    expect_true(value == 32'h20, $sformatf("no strobe: errors %h", value));
    write_register(8'h46, 32'd500);
    restart(32'h20, 200000);
    read_register(8'h02, value);
    expect_true(value == 32'h2, $sformatf("gate time-out: errors %h", value));
    write_register(8'h46, 32'd32768);
    strobe_returns = 1;

    // DBI OFF
    cases++;
    restart(32'h00, 200000);
    expect_true(ready && !error, "bring-up with DBI off");
    host_burst("host burst, DBI off");

    $display("aargate_ctrl_tb: %0d cases, %0d checks, %0d failures, %0d reads, %0d gated edges",
             cases, checks, failures, reads_total, edge_total);
    if (failures != 0) $fatal(1, "aargate_ctrl_tb failed");
    $finish;
  end

endmodule
