// Unit testbench of gate_train around a behavioural strobe, gate latch, lvl flop and edge counter.
module gate_train_tb;

  logic        clk, rst_n, clear, start;
  logic [7:0]  first, hold;
  logic        done;
  logic        burst_start;
  logic [7:0]  position;
  logic [8:0]  burst_hold;
  logic        burst_done;
  logic [6:0]  edges;
  logic        lvl;
  logic [7:0]  trained, run_first, run_last;
  logic        taken;
  logic [5:0]  runs, low_openings;
  logic        absent, preamble_short, no_window, false_window, isolated;
  logic [4:0]  curve_index;
  logic [31:0] curve_word;

  int failures = 0;
  int checks = 0;
  int cases = 0;

  gate_train dut (.*);

  initial begin
    clk = 1'b0;
    forever #4 clk = ~clk;
  end

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // STROBE STAND-IN
  // Times are in hundredths of a UI from the opening of scan position 0.
  // The strobe idles high, drives a low preamble of `preamble` UI from
  // `arrival`, toggles for 64 bits (high in even bits), holds a 2 UI low
  // postamble and then returns to the idle high after `release_delay`, with
  // `return_pulses` extra pulses on the way when the return is noisy.
  int  arrival, preamble;
  bit  present;
  int  glitch_from, glitch_to;          // a low glitch in the idle, empty when equal
  int  tie_mode;                        // on the grid: 0 random, 1 enable early, 2 enable late
  bit  on_grid;
  bit  noisy_return;
  int  drop_index [$];                  // positions that lose one edge in their third read
  int  release_delay, return_pulses;
  bit  from_table;                      // a curve given position by position
  bit  table_lvl [32];
  int  table_edges [32];

  function automatic bit strobe(input int t);
    int burst_start_time, k;
    if (t >= glitch_from && t < glitch_to) return 1'b0;
    if (!present || t < arrival) return 1'b1;
    burst_start_time = arrival + 100 * preamble;
    if (t < burst_start_time) return 1'b0;
    k = (t - burst_start_time) / 100;
    if (k < 64) return k % 2 == 0;
    if (t < burst_start_time + 6600 + release_delay) return 1'b0;
    if (t < burst_start_time + 6600 + release_delay + 40 * return_pulses)
      return ((t - burst_start_time - 6600 - release_delay) / 20) % 2 == 0;
    return 1'b1;
  endfunction

  // One read: the enable is high from `opening` for `length` UI. The latch
  // follows the enable while the strobe is low, the gate passes the strobe
  // while the latch is set, and lvl is the strobe just before the opening.
  task automatic one_read(input int index, input int length, input int read_number,
                          output int edge_count, output bit level);
    int  opening, closing, jitter_open, jitter_close;
    bit  latch, gated, previous;
    jitter_open  = 0;
    jitter_close = 0;
    if (on_grid) begin
      jitter_open  = tie_mode == 1 ? -1 : tie_mode == 2 ? 1 : ($urandom_range(0, 1) == 1 ? 1 : -1);
      jitter_close = tie_mode == 1 ? -1 : tie_mode == 2 ? 1 : ($urandom_range(0, 1) == 1 ? 1 : -1);
    end
    if (noisy_return) begin
      release_delay = $urandom_range(1200, 1800);
      return_pulses = $urandom_range(0, 2);
    end
    if (from_table) begin
      edge_count = table_edges[index];
      level      = table_lvl[index];
      return;
    end
    opening    = 100 * index + jitter_open;
    closing    = 100 * (index + length) + jitter_close;
    level      = strobe(opening - 1);
    latch      = 1'b0;
    previous   = 1'b0;
    edge_count = 0;
    for (int t = opening - 300; t < closing + 4000; t++) begin
      bit enable, level_now;
      enable    = t >= opening && t < closing;
      level_now = strobe(t);
      if (!level_now) latch = enable;
      gated = level_now & latch;
      if (gated != previous) edge_count++;
      previous = gated;
    end
    foreach (drop_index[n])
      if (drop_index[n] == index && read_number == 2) edge_count--;
  endtask

  // BURST STAND-IN
  int reads, rereads;
  int read_number [32];

  always @(posedge clk)
    if (burst_start) begin
      automatic int  index  = position - first;
      automatic int  length = burst_hold;
      automatic int  count;
      automatic bit  level;
      expect_true(index >= 0 && index < 32, $sformatf("read at position %0d outside the scan", position));
      if (length == hold) reads++;
      else begin
        rereads++;
        expect_true(length == hold + 2, $sformatf("re-read held %0d UI", length));
      end
      one_read(index, length, read_number[index], count, level);
      read_number[index]++;
      repeat (5) @(posedge clk);
      edges      <= 7'(count);
      lvl        <= level;
      burst_done <= 1'b1;
      @(posedge clk);
      burst_done <= 1'b0;
      edges      <= 7'h55;
      lvl        <= 1'bx;
    end

  // SCENARIOS
  task automatic scenario(input int arrival_at, input int preamble_ui, input bit strobe_on);
    arrival      = arrival_at;
    preamble     = preamble_ui;
    present      = strobe_on;
    glitch_from  = 0;
    glitch_to    = 0;
    on_grid      = arrival_at % 100 == 0;
    tie_mode     = 0;
    noisy_return = 0;
    release_delay = 1500;
    return_pulses = 0;
    from_table    = 0;
    drop_index.delete();
  endtask

  // A curve of runs given as [first, last] pairs, lvl 0 only inside them.
  task automatic table_runs(input int bounds [$]);
    scenario(1030, 4, 1);
    from_table = 1;
    for (int i = 0; i < 32; i++) begin
      table_lvl[i]   = 1'b1;
      table_edges[i] = 62;
    end
    for (int n = 0; n < bounds.size(); n += 2)
      for (int i = bounds[n]; i <= bounds[n + 1]; i++) begin
        table_lvl[i]   = 1'b0;
        table_edges[i] = 64;
      end
  endtask

  task automatic run(input string name);
    cases++;
    reads   = 0;
    rereads = 0;
    foreach (read_number[i]) read_number[i] = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin
        wait (done);
        @(negedge clk);
      end
      begin
        repeat (200000) @(negedge clk);
        expect_true(0, {name, ": no done"});
      end
    join_any
    disable fork;
    expect_true(reads == 128, $sformatf("%s: %0d training reads", name, reads));
  endtask

  task automatic expect_outcome(input string name, input bit want_taken, input int want_trained,
                                input bit want_absent, input bit want_short, input bit want_none,
                                input bit want_false, input bit want_isolated);
    expect_true(taken == want_taken, $sformatf("%s: taken %0d", name, taken));
    if (want_taken) expect_true(trained == 8'(want_trained), $sformatf("%s: trained %0d, want %0d", name, trained, want_trained));
    expect_true(absent == want_absent, $sformatf("%s: absent %0d", name, absent));
    expect_true(preamble_short == want_short, $sformatf("%s: short preamble %0d", name, preamble_short));
    expect_true(no_window == want_none, $sformatf("%s: no window %0d", name, no_window));
    expect_true(false_window == want_false, $sformatf("%s: false window %0d", name, false_window));
    expect_true(isolated == want_isolated, $sformatf("%s: isolated point %0d", name, isolated));
  endtask

  // Classes against the taken run, or by the re-read without one.
  task automatic expect_classes(input string name);
    for (int i = 0; i < 32; i++) begin
      logic [31:0] word;
      logic [1:0]  want;
      curve_index = 5'(i);
      #1;
      word = curve_word;
      if (word[8])             want = 2'd1;
      else if (taken)          want = 8'(i) + first < run_first ? 2'd2 : 2'd3;
      else if (word[23])       want = {1'b0, word[22:16]} == {1'b0, word[6:0]} + 8'd2 ? 2'd2 : 2'd3;
      else                     want = 2'd0;
      expect_true(word[11], $sformatf("%s: position %0d not scanned", name, i));
      expect_true(word[10:9] == want, $sformatf("%s: class %0d at position %0d, want %0d", name, word[10:9], i, want));
      expect_true(word[23] == (!taken && !word[8]), $sformatf("%s: re-read at position %0d", name, i));
    end
  endtask

  initial begin
    rst_n       = 1'b0;
    clear       = 1'b0;
    start       = 1'b0;
    first       = 8'd40;
    hold        = 8'd65;
    burst_done  = 1'b0;
    edges       = '0;
    lvl         = 1'b0;
    curve_index = '0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // OFF THE GRID
    // Openings at 11 to 14 see the preamble low, 12 to 14 pass: a run of 3
    // and 4 low openings, opened at 13, 2.7 UI into the preamble.
    scenario(1030, 4, 1);
    run("off grid");
    expect_outcome("off grid", 1, 53, 0, 0, 0, 0, 0);
    expect_true(runs == 1 && low_openings == 4, $sformatf("off grid: %0d runs, %0d low openings", runs, low_openings));
    expect_true(run_first == 52 && run_last == 54, "off grid: run 52 to 54");
    expect_classes("off grid");

    // ON THE GRID, EACH TIE BOTH WAYS
    // The run is 2 to 4 and the low openings 3 to 5, and the gate opens at
    // least 0.8 UI inside the 4 UI preamble.
    for (int mode = 0; mode < 6; mode++) begin
      string name;
      name = $sformatf("on grid, ties %s", mode == 1 ? "early" : mode == 2 ? "late" : "random");
      scenario(1000, 4, 1);
      tie_mode = mode > 2 ? 0 : mode;
      run(name);
      expect_true(taken && !absent && !preamble_short && !no_window && !false_window && !isolated,
                  $sformatf("%s: flags %0d%0d%0d%0d%0d%0d", name, taken, absent, preamble_short, no_window, false_window, isolated));
      expect_true(run_last - run_first + 1 >= 2 && run_last - run_first + 1 <= 4, $sformatf("%s: run of %0d", name, run_last - run_first + 1));
      expect_true(low_openings >= 3 && low_openings <= 5, $sformatf("%s: %0d low openings", name, low_openings));
      expect_true(trained >= 8'd51 && trained <= 8'd53, $sformatf("%s: trained %0d", name, trained));
      expect_classes(name);
    end

    // SHORT PREAMBLE (C1)
    // A 2 UI preamble gives two low openings, both passing.
    scenario(1030, 2, 1);
    run("2 UI preamble");
    expect_outcome("2 UI preamble", 1, 51, 0, 1, 0, 0, 0);
    expect_true(low_openings == 2, $sformatf("2 UI preamble: %0d low openings", low_openings));

    // NO STROBE
    scenario(1030, 4, 0);
    run("no strobe");
    expect_outcome("no strobe", 0, 0, 1, 0, 0, 0, 0);
    expect_true(rereads == 32, $sformatf("no strobe: %0d re-reads", rereads));
    expect_classes("no strobe");
    for (int i = 0; i < 32; i++) begin
      curve_index = 5'(i);
      #1;
      expect_true(curve_word[10:9] == 2'd3, $sformatf("no strobe: position %0d not late", i));
    end

    // BURST WITHOUT A PREAMBLE, NOISY RETURN TO IDLE (C3, D2)
    scenario(1030, 0, 1);
    noisy_return = 1;
    run("no preamble");
    expect_outcome("no preamble", 0, 0, 1, 0, 0, 0, 0);
    expect_true(rereads == 32, $sformatf("no preamble: %0d re-reads", rereads));
    expect_classes("no preamble");
    for (int i = 0; i < 6; i++) begin
      curve_index = 5'(i);
      #1;
      expect_true(curve_word[10:9] == 2'd2, $sformatf("no preamble: position %0d, well ahead, not early", i));
    end
    for (int i = 12; i < 32; i++) begin
      curve_index = 5'(i);
      #1;
      expect_true(curve_word[6:0] < 7'd64, $sformatf("no preamble: position %0d keeps every edge", i));
    end

    // IDLE GLITCH 1.6 UI AHEAD (D3 CASE)
    // With a 65 UI hold the opening in the glitch keeps 62 edges and fails.
    scenario(1050, 4, 1);
    glitch_from = 890;
    glitch_to   = 920;
    run("glitch at -1.6 UI");
    expect_outcome("glitch at -1.6 UI", 1, 53, 0, 0, 0, 0, 0);
    expect_classes("glitch at -1.6 UI");

    // IDLE GLITCH IN THE LAST UI AHEAD (C2, D3)
    // The opening in the glitch passes on its own: two runs, the second taken.
    scenario(1050, 4, 1);
    glitch_from = 980;
    glitch_to   = 1010;
    run("glitch at -0.7 UI");
    expect_outcome("glitch at -0.7 UI", 1, 53, 0, 0, 0, 1, 0);
    expect_true(runs == 2 && low_openings == 5, $sformatf("glitch at -0.7 UI: %0d runs, %0d low openings", runs, low_openings));
    expect_classes("glitch at -0.7 UI");

    // OPENING ON THE IDLE HIGH WITH A GLITCH AFTER IT (C2)
    // Position 10 opens 0.9 UI ahead of the preamble while the strobe is
    // high, and a glitch before the preamble lets it keep exactly 64 edges.
    scenario(1090, 4, 1);
    glitch_from = 1030;
    glitch_to   = 1050;
    run("glitch after an idle opening");
    expect_outcome("glitch after an idle opening", 1, 53, 0, 0, 0, 0, 0);
    curve_index = 5'd10;
    #1;
    expect_true(curve_word[6:0] == 7'd64 && curve_word[7] && !curve_word[8],
                "glitch after an idle opening: position 10 kept 64 edges on lvl 1 and failed");

    // ONE-POINT WINDOW
    // Positions 12 and 14 lose an edge in one read each.
    scenario(1030, 4, 1);
    drop_index = '{12, 14};
    run("one point");
    expect_outcome("one point", 1, 53, 0, 0, 0, 0, 1);
    expect_classes("one point");

    // LONG PREAMBLE, FALSE WINDOW OF FIVE
    scenario(1030, 6, 1);
    hold = 8'd67;
    run("6 UI preamble");
    hold = 8'd65;
    expect_outcome("6 UI preamble", 1, 54, 0, 0, 0, 1, 0);
    expect_true(run_first == 52 && run_last == 56, $sformatf("6 UI preamble: run %0d to %0d", run_first, run_last));

    // SEVERAL RUNS, NONE TAKEN
    scenario(1050, 4, 1);
    glitch_from = 980;
    glitch_to   = 1010;
    drop_index  = '{12, 14};
    run("two single points");
    expect_outcome("two single points", 0, 0, 0, 0, 1, 1, 0);
    expect_true(rereads == 30, $sformatf("two single points: %0d re-reads", rereads));
    expect_classes("two single points");

    // RUN RULES ON GIVEN CURVES
    // Of two runs of 2 to 4 after the idle high the later is taken.
    table_runs('{3, 4, 8, 10});
    run("two runs of 2 and 3");
    expect_outcome("two runs of 2 and 3", 1, 49, 0, 0, 0, 1, 0);
    expect_true(run_first == 48 && run_last == 50, $sformatf("two runs of 2 and 3: run %0d to %0d", run_first, run_last));

    // A run whose stretch starts at the first position is not known to follow the idle high.
    table_runs('{0, 1, 6, 6});
    run("run at the scan start");
    expect_outcome("run at the scan start", 0, 0, 0, 0, 1, 1, 0);

    // A run of five is never taken among several.
    table_runs('{3, 7, 12, 12});
    run("runs of 5 and 1");
    expect_outcome("runs of 5 and 1", 0, 0, 0, 0, 1, 1, 0);

    // RESET MID-SCAN
    scenario(1030, 4, 1);
    cases++;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3000) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    begin
      bit all_clear;
      all_clear = !taken && trained == 0 && !absent && !preamble_short && !no_window && !false_window
                  && !isolated && runs == 0 && !burst_start;
      for (int i = 0; i < 32; i++) begin
        curve_index = 5'(i);
        #1;
        all_clear &= curve_word == 32'd0;
      end
      expect_true(all_clear, "reset mid-scan: results kept");
    end
    wait (!burst_done);
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    run("after a reset");
    expect_outcome("after a reset", 1, 53, 0, 0, 0, 0, 0);

    // CLEAR MID-SCAN
    cases++;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2000) @(negedge clk);
    clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    repeat (20) @(negedge clk);
    expect_true(!taken && !burst_start && runs == 0, "clear mid-scan: trainer not idle");
    wait (!burst_done);
    repeat (10) @(negedge clk);

    $display("gate_train_tb: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    if (failures != 0) $fatal(1, "gate_train_tb failed");
    $finish;
  end

endmodule
