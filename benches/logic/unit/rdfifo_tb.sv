// Unit testbench of rdfifo between a burst word clock and an unrelated clk2x.
module rdfifo_tb;

  localparam int WIDTH = 72;
  localparam int DEPTH = 16;

  logic             rst_n, clk2x, read_rst_n, flush;
  logic             wclk, write, full, read, empty;
  logic [WIDTH-1:0] wdata, rdata;

  int failures = 0;
  int checks = 0;

  rdfifo #(.WIDTH(WIDTH), .DEPTH(DEPTH)) dut (.*);

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s", $time, what);
    end
  endtask

  // CLK2X AND ITS RESET
  initial begin
    clk2x = 1'b0;
    forever #2 clk2x = ~clk2x;
  end

  always_ff @(posedge clk2x or negedge rst_n)
    if (!rst_n) read_rst_n <= 1'b0;
    else        read_rst_n <= 1'b1;

  // WRITER
  // wclk runs only inside a burst, with its own period and phase.
  logic [WIDTH-1:0] expected [$];
  longint           next_value = 1;
  int               refused = 0;

  task automatic burst(input int words, input real period);
    for (int k = 0; k < words; k++) begin
      wdata = {8'h00, 32'(next_value), 32'(next_value * 7)};
      next_value++;
      #(period / 2);
      wclk = 1'b1;
      #(period / 2);
      wclk = 1'b0;
    end
  endtask

  // Words written while the write side is held in reset are lost.
  always @(posedge wclk)
    if (write && dut.write_rst_n) begin
      if (!full) expected.push_back(wdata);
      else       refused++;
    end

  // READER
  bit stall = 0;
  int read_count = 0;

  assign read = !empty && !stall;

  always @(posedge clk2x)
    if (read_rst_n && !flush && read && !empty) begin
      expect_true(expected.size() != 0, "a word that was never written");
      if (expected.size() != 0) expect_true(rdata == expected.pop_front(), $sformatf("word %0d", read_count));
      read_count++;
    end

  task automatic do_flush();
    @(negedge clk2x) flush = 1'b1;
    repeat (3) @(negedge clk2x);
    flush = 1'b0;
    expected.delete();
    @(negedge clk2x);
  endtask

  initial begin
    rst_n = 1'b0;
    flush = 1'b0;
    wclk  = 1'b0;
    write = 1'b1;
    wdata = '0;
    #13.3;
    rst_n = 1'b1;
    #20;

    // BURSTS AT THE WORD RATE, OTHER PERIODS AND PHASES
    for (int b = 0; b < 30; b++) begin
      #($urandom_range(200, 900) / 10.0);
      burst(8, b % 3 == 0 ? 4.0 : b % 3 == 1 ? 3.87 : 4.21);
    end
    #40;
    expect_true(expected.size() == 0 && empty, "words left after the bursts");
    expect_true(read_count == 240, $sformatf("%0d words read of 240", read_count));
    expect_true(refused == 0, $sformatf("%0d words refused with the reader running", refused));

    // FULL
    stall = 1;
    #7.7;
    burst(DEPTH + 4, 3.3);
    #20;
    expect_true(refused == 4, $sformatf("%0d words refused into a full FIFO, 4 expected", refused));
    expect_true(full, "full after DEPTH words");
    stall = 0;
    #100;
    expect_true(read_count == 240 + DEPTH, $sformatf("%0d words read after the full case", read_count));
    expect_true(empty, "empty after draining");

    // FLUSH WITH WORDS UNREAD
    stall = 1;
    #9.1;
    burst(8, 4.0);
    #20;
    expect_true(!empty, "words waiting before the flush");
    do_flush();
    stall = 0;
    #20;
    expect_true(empty, "empty after a flush");
    #31.7;
    burst(8, 4.1);
    #60;
    expect_true(read_count == 248 + DEPTH, $sformatf("%0d words read after the flush", read_count));

    // RESET MID-BURST
    fork
      burst(8, 4.0);
      begin
        #13.9;
        rst_n = 1'b0;
        #5;
        expected.delete();
      end
    join
    #12;
    rst_n = 1'b1;
    #30;
    expect_true(empty, "empty after a reset");
    burst(8, 4.0);
    #60;
    expect_true(expected.size() == 0 && empty, "words left after the reset");

    $display("rdfifo_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "rdfifo_tb failed");
    $finish;
  end

endmodule
