// Unit testbench of offset_cal around a stand-in of the samplers' ones count at each trim code.
module offset_cal_tb;

  localparam int PINS = 9;
  localparam int SAMPLERS = 2 * PINS;

  logic                clk, rst_n, clear, start, done;
  logic                burst_start, burst_done, beat_take, short_burst;
  logic [16*PINS-1:0]  rx_beat;
  logic [2:0]          beats;
  logic signed [4:0]   sweep_code;
  logic [5*SAMPLERS-1:0] codes;
  logic [SAMPLERS-1:0] failed;

  int failures = 0;
  int checks = 0;
  int cases = 0;

  offset_cal #(.PINS(PINS)) dut (.*);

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

  // SAMPLER STAND-IN
  // ones[s][c + 15] is the count of ones of sampler s at trim code c.
  int ones [SAMPLERS][31];
  int short_at;                         // the burst that returns three beats, -1 for none
  int bursts;

  task automatic linear(input int s, input real offset, input real slope);
    for (int c = -15; c <= 15; c++) begin
      int count;
      count = $rtoi(16.0 + slope * (c - offset) + 100.5) - 100;
      ones[s][c + 15] = count < 0 ? 0 : count > 32 ? 32 : count;
    end
  endtask

  // Expected result of one sampler: the first crossing of 16, nearer code kept.
  function automatic int expected_code(input int s, output bit found);
    found = 0;
    for (int c = -15; c <= 15; c++) begin
      int now;
      now = ones[s][c + 15];
      if (now == 16) begin
        found = 1;
        return c;
      end
      if (c > -15) begin
        int earlier;
        earlier = ones[s][c + 14];
        if ((earlier > 16) != (now > 16)) begin
          found = 1;
          return (earlier > 16 ? earlier - 16 : 16 - earlier) <= (now > 16 ? now - 16 : 16 - now) ? c - 1 : c;
        end
      end
    end
    return 0;
  endfunction

  // BURST STAND-IN
  // Each sampler's ones are spread over its 32 decisions at random places.
  task automatic answer_burst();
    int code, beat_count;
    bit decisions [SAMPLERS][32];
    bit column [32];
    code       = sweep_code;
    beat_count = bursts == short_at ? 3 : 4;
    for (int s = 0; s < SAMPLERS; s++) begin
      for (int k = 0; k < 32; k++) column[k] = k < ones[s][code + 15];
      column.shuffle();
      for (int k = 0; k < 32; k++) decisions[s][k] = column[k];
    end
    bursts++;
    repeat (6) @(negedge clk);
    for (int b = 0; b < beat_count; b++) begin
      logic [16*PINS-1:0] beat;
      for (int p = 0; p < PINS; p++)
        for (int k = 0; k < 8; k++) begin
          beat[16*p + 2*k]     = decisions[p][8*b + k];
          beat[16*p + 2*k + 1] = decisions[PINS + p][8*b + k];
        end
      rx_beat   = beat;
      beat_take = 1'b1;
      beats     = 3'(b);
      @(negedge clk);
      beat_take = 1'b0;
      beats     = 3'(b + 1);
      rx_beat   = {$urandom, $urandom, $urandom, $urandom, $urandom};
    end
    repeat (4) @(negedge clk);
    burst_done = 1'b1;
    @(negedge clk);
    burst_done = 1'b0;
  endtask

  always @(posedge clk)
    if (burst_start) answer_burst();

  task automatic run(input string name);
    cases++;
    bursts = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin
        wait (done);
        #1;
      end
      begin
        repeat (20000) @(negedge clk);
        expect_true(0, {name, ": no done"});
      end
    join_any
    disable fork;
    expect_true(bursts == 31, $sformatf("%s: %0d bursts", name, bursts));
  endtask

  task automatic expect_codes(input string name);
    for (int s = 0; s < SAMPLERS; s++) begin
      int want;
      bit found;
      want = expected_code(s, found);
      expect_true(failed[s] == !found, $sformatf("%s: sampler %0d failed %0d", name, s, failed[s]));
      expect_true($signed(codes[5*s +: 5]) == want, $sformatf("%s: sampler %0d code %0d, want %0d", name, s,
                                                               $signed(codes[5*s +: 5]), want));
    end
  endtask

  initial begin
    rst_n      = 1'b0;
    clear      = 1'b0;
    start      = 1'b0;
    burst_done = 1'b0;
    beat_take  = 1'b0;
    beats      = '0;
    rx_beat    = '0;
    short_at   = -1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // CROSSINGS OF EVERY KIND
    linear(0, 2.4, 5.0);                // 14 then 19: code 2
    linear(1, -7.0, 5.0);               // exactly 16 at -7
    linear(2, 5.3, -4.0);               // falling
    linear(3, 20.0, 1.0);               // never reaches 16
    linear(4, -20.0, 1.0);              // always above
    for (int c = -15; c <= 15; c++) ones[5][c + 15] = c <= 0 ? 14 : 18;   // tie: the earlier code, 0
    for (int c = -15; c <= 15; c++) ones[6][c + 15] = c == -9 ? 17 : c < 3 ? 10 : 25;   // first crossing at -10/-9
    linear(7, 15.0, 5.0);               // exactly 16 at the last code
    linear(8, -15.0, -5.0);             // exactly 16 at the first code
    for (int s = 9; s < SAMPLERS; s++) linear(s, $urandom_range(0, 240) / 10.0 - 12.0, (s % 2 ? 1.0 : -1.0) * $urandom_range(15, 80) / 10.0);
    run("crossings");
    expect_codes("crossings");
    expect_true($signed(codes[0 +: 5]) == 2 && $signed(codes[5 +: 5]) == -7 && $signed(codes[25 +: 5]) == 0
                && $signed(codes[30 +: 5]) == -9 && failed[3] && failed[4], "crossings: known answers");
    expect_true(!short_burst, "crossings: short burst");

    // A BURST WITH A MISSING BEAT
    short_at = 12;
    run("short burst");
    short_at = -1;
    expect_true(short_burst, "short burst not flagged");

    // CLEAR MID-SWEEP, THEN A FRESH RUN
    cases++;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (200) @(negedge clk);
    clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    expect_true(codes == '0 && failed == '0 && !short_burst && sweep_code == 0, "clear: results kept");
    repeat (30) @(negedge clk);
    for (int s = 0; s < SAMPLERS; s++) linear(s, $urandom_range(0, 300) / 10.0 - 15.0, $urandom_range(15, 80) / 10.0);
    run("after a clear");
    expect_codes("after a clear");

    // RESET
    rst_n = 1'b0;
    #1;
    expect_true(codes == '0 && failed == '0 && sweep_code == 0, "reset: results kept");
    rst_n = 1'b1;

    $display("offset_cal_tb: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    if (failures != 0) $fatal(1, "offset_cal_tb failed");
    $finish;
  end

endmodule
