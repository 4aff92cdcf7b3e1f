// Unit testbench of prbs against the bench stimulus and a serial reference.
module prbs_tb;

  logic        clk;
  logic        rst_n;
  logic [1:0]  select;
  logic [30:0] seed;
  logic        load, mark, restore, advance, check;
  logic [15:0] bits, received, mismatch;
  logic [4:0]  errors;

  int          failures = 0;
  int          checks = 0;
  logic        reference [0:253];
  string       reference_file;

  prbs dut (.*);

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

  task automatic idle();
    {load, mark, restore, advance, check} = '0;
    received = '0;
  endtask

  // One 16-bit step of the serial Fibonacci register, bit 0 first.
  function automatic logic [15:0] serial(inout logic [30:0] history, input logic [4:0] high,
                                         input logic [4:0] low);
    logic [15:0] out;
    for (int k = 0; k < 16; k++) begin
      out[k]  = history[high] ^ history[low];
      history = {history[29:0], out[k]};
    end
    return out;
  endfunction

  task automatic run_against_serial(input logic [1:0] kind, input logic [4:0] high, input logic [4:0] low,
                                    input int steps);
    logic [30:0] history;
    logic [15:0] want;
    history = {24'h55aa33, 7'h7f} | 31'h1;
    seed    = history;
    select  = kind;
    @(negedge clk) load = 1'b1;
    @(negedge clk) idle();
    for (int n = 0; n < steps; n++) begin
      want = serial(history, high, low);
      expect_true(bits == want, $sformatf("PRBS kind %0d step %0d: %h against %h", kind, n, bits, want));
      advance = 1'b1;
      @(negedge clk) idle();
    end
  endtask

  initial begin
    rst_n = 1'b0;
    idle();
    select = 2'd0;
    seed   = 31'h7f;
    if (!$value$plusargs("prbs7=%s", reference_file)) $fatal(1, "prbs_tb needs +prbs7=FILE from benches/stimulus.py");
    $readmemb(reference_file, reference);
    for (int k = 0; k < 254; k++)
      if (reference[k] !== 1'b0 && reference[k] !== 1'b1) $fatal(1, "bit %0d of %s is missing or garbled", k, reference_file);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // PRBS7 FROM 0x7F AGAINST THE BENCH STIMULUS
    @(negedge clk) load = 1'b1;
    @(negedge clk) idle();
    for (int n = 0; n < 15; n++) begin
      for (int k = 0; k < 16; k++)
        expect_true(bits[k] == reference[16*n + k], $sformatf("PRBS7 bit %0d", 16*n + k));
      advance = 1'b1;
      @(negedge clk) idle();
    end

    // PERIOD OF PRBS7
    for (int k = 0; k < 254 - 127; k++)
      expect_true(reference[k] == reference[k + 127], $sformatf("PRBS7 period at bit %0d", k));

    // PRBS15 AND PRBS31 AGAINST THE SERIAL REGISTER
    run_against_serial(2'd1, 5'd14, 5'd13, 64);
    run_against_serial(2'd2, 5'd30, 5'd27, 64);
    run_against_serial(2'd0, 5'd6, 5'd5, 16);

    // CHECK OF A WRITTEN BURST
    begin
      logic [15:0] written [4];
      select = 2'd0;
      seed   = 31'h7f;
      @(negedge clk) load = 1'b1;
      @(negedge clk) idle();
      for (int b = 0; b < 4; b++) begin
        written[b] = bits;
        mark       = b == 0;
        advance    = 1'b1;
        @(negedge clk) idle();
      end
      @(negedge clk) restore = 1'b1;
      @(negedge clk) idle();
      for (int b = 0; b < 4; b++) begin
        received = b == 2 ? written[b] ^ 16'h0100 : written[b];
        check    = 1'b1;
        advance  = 1'b1;
        #1;
        expect_true(errors == (b == 2 ? 5'd1 : 5'd0), $sformatf("errors of beat %0d: %0d", b, errors));
        expect_true(mismatch == (b == 2 ? 16'h0100 : 16'h0000), $sformatf("mismatch of beat %0d", b));
        @(negedge clk) idle();
      end

      // The register ends where the write left it.
      @(negedge clk) restore = 1'b1;
      @(negedge clk) idle();
      for (int b = 0; b < 4; b++) begin
        advance = 1'b1;
        @(negedge clk) idle();
      end
      expect_true(bits == serial_after(), "state after a checked read");
    end

    $display("prbs_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "prbs_tb failed");
    $finish;
  end

  // Bits 64 to 79 of PRBS7 from 0x7F, from the bench stimulus.
  function automatic logic [15:0] serial_after();
    logic [15:0] out;
    for (int k = 0; k < 16; k++) out[k] = reference[64 + k];
    return out;
  endfunction

endmodule
