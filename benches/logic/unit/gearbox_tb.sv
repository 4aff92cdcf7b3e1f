// Unit testbench of gearbox: beats to words with their latency, and words paired back into beats.
module gearbox_tb;

  localparam int PINS = 9;

  logic               clk, clk2x, rst_n, clk_toggle;
  logic [16*PINS-1:0] tx_beat;
  logic [15:0]        tx_gate;
  logic [1:0]         tx_oe_dq, tx_oe_dqs;
  logic [8*PINS-1:0]  w;
  logic [7:0]         g;
  logic               oe_dq, oe_dqs;
  logic               flush, fifo_empty, fifo_read;
  logic [8*PINS-1:0]  fifo_word;
  logic [16*PINS-1:0] rx_beat;
  logic               rx_valid;

  int failures = 0;
  int checks = 0;

  gearbox #(.PINS(PINS)) dut (.*);

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s", $time, what);
    end
  endtask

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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_toggle <= 1'b0;
    else        clk_toggle <= ~clk_toggle;

  // TRANSMIT
  // A beat registered on a clk edge at T is on w after the clk2x edges at
  // T + 4 ns (first word) and T + 8 ns (second word).
  logic [16*PINS+19:0] sent [$];
  bit                  transmit_on = 0;

  always @(posedge clk) begin
    if (transmit_on) begin
      automatic logic [16*PINS+19:0] beat;
      beat = {4'($urandom), $urandom, $urandom, $urandom, $urandom, $urandom};
      {tx_oe_dqs, tx_oe_dq, tx_gate, tx_beat} <= beat;
      sent.push_back(beat);
      fork
        check_pair(beat);
      join_none
    end
  end

  task automatic check_pair(input logic [16*PINS+19:0] beat);
    #6;
    check_word(beat, 0);
    #4;
    check_word(beat, 1);
  endtask

  task automatic check_word(input logic [16*PINS+19:0] beat, input int half);
    logic [8*PINS-1:0] want;
    for (int p = 0; p < PINS; p++) want[8*p +: 8] = beat[16*p + 8*half +: 8];
    expect_true(w == want, $sformatf("word %0d of a beat: %h want %h", half, w[7:0], want[7:0]));
    expect_true(g == beat[16*PINS + 8*half +: 8], $sformatf("gate word %0d", half));
    expect_true(oe_dq == beat[16*PINS + 16 + half] && oe_dqs == beat[16*PINS + 18 + half], "oe bits");
  endtask

  // RECEIVE
  logic [8*PINS-1:0]  queue [$];
  logic [8*PINS-1:0]  pushed [$];
  int                 beats_seen = 0;
  longint             last_valid_time = -100;
  int                 consecutive = 0;

  // The FIFO stand-in shows its head after every change.
  function automatic void show_head();
    fifo_empty = queue.size() == 0;
    fifo_word  = queue.size() == 0 ? '0 : queue[0];
  endfunction

  always @(posedge clk2x)
    if (fifo_read && queue.size() != 0) begin
      #0.1;
      void'(queue.pop_front());
      show_head();
    end

  // Words change only between clk2x edges, as the FIFO's own do.
  task automatic push_word();
    logic [8*PINS-1:0] value;
    @(negedge clk2x);
    #0.5;
    value = {8'($urandom), $urandom, $urandom};
    queue.push_back(value);
    pushed.push_back(value);
    show_head();
  endtask

  always @(posedge clk)
    if (rx_valid) begin
      logic [16*PINS-1:0] want;
      logic [8*PINS-1:0]  first, second;
      expect_true(pushed.size() >= 2, "a beat without two words");
      if (pushed.size() >= 2) begin
        first  = pushed.pop_front();
        second = pushed.pop_front();
        for (int p = 0; p < PINS; p++) want[16*p +: 16] = {second[8*p +: 8], first[8*p +: 8]};
        expect_true(rx_beat == want, $sformatf("beat %0d", beats_seen));
      end
      beats_seen++;
      consecutive = $time - last_valid_time == 64'd8 ? consecutive + 1 : 1;
      last_valid_time = $time;
    end

  // rx_beat and rx_valid must hold across every clk edge.
  always @(rx_valid or rx_beat)
    if (rst_n) expect_true(($time % 8) != 2, "receive side changed on a clk edge");

  initial begin
    rst_n      = 1'b0;
    flush      = 1'b0;
    show_head();
    tx_beat    = '0;
    tx_gate    = '0;
    tx_oe_dq   = '0;
    tx_oe_dqs  = '0;
    #21;
    rst_n = 1'b1;

    // TRANSMIT
    @(negedge clk) transmit_on = 1;
    repeat (40) @(negedge clk);
    transmit_on = 0;
    repeat (4) @(negedge clk);

    // RECEIVE AT THE WORD CLOCK RATE
    // One word every 4 ns, as wclk writes a burst, gives eight beats on
    // eight consecutive clk cycles.
    repeat (16) push_word();
    repeat (8) @(negedge clk);
    expect_true(beats_seen == 8, $sformatf("%0d beats from 16 words", beats_seen));
    expect_true(consecutive == 8, $sformatf("%0d consecutive beats", consecutive));

    // RANDOM ARRIVALS
    for (int k = 0; k < 40; k++) begin
      repeat ($urandom_range(0, 5)) @(negedge clk2x);
      push_word();
    end
    repeat (20) @(negedge clk);
    expect_true(beats_seen == 28, $sformatf("%0d beats after random arrivals", beats_seen));

    // FLUSH OF A HALF PAIR
    push_word();
    repeat (3) @(negedge clk);
    @(negedge clk2x) flush = 1'b1;
    void'(pushed.pop_back());
    repeat (2) @(negedge clk2x);
    flush = 1'b0;
    repeat (4) push_word();
    repeat (8) @(negedge clk);
    expect_true(beats_seen == 30, $sformatf("%0d beats after a flush", beats_seen));
    expect_true(pushed.size() == 0, "words left unpaired");

    $display("gearbox_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "gearbox_tb failed");
    $finish;
  end

endmodule
