// Unit testbench of dbi: the inversion rule and the round trip of every byte.
module dbi_tb;

  logic         enable;
  logic [127:0] write_data, read_data;
  logic [143:0] write_wire, read_wire;

  int failures = 0;
  int checks = 0;

  dbi #(.UIS(16)) dut (.*);

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic logic [7:0] byte_at(input logic [127:0] beat, input int u);
    for (int p = 0; p < 8; p++) byte_at[p] = beat[16*p + u];
  endfunction

  function automatic logic [8:0] lines_at(input logic [143:0] beat, input int u);
    for (int p = 0; p < 9; p++) lines_at[p] = beat[16*p + u];
  endfunction

  function automatic int zeros(input logic [8:0] lines, input int count);
    zeros = 0;
    for (int p = 0; p < count; p++) zeros += lines[p] ? 0 : 1;
  endfunction

  initial begin
    // EVERY BYTE IN EVERY UI, BOTH MODES
    for (int mode = 0; mode < 2; mode++) begin
      enable = mode == 1;
      for (int value = 0; value < 256; value++) begin
        for (int u = 0; u < 16; u++)
          for (int p = 0; p < 8; p++)
            write_data[16*p + u] = 1'(((value + 37 * u) % 256) >> p);
        #1;
        read_wire = write_wire;
        #1;
        expect_true(read_data == write_data, $sformatf("round trip of %02h, DBI %0d", value, mode));
        for (int u = 0; u < 16; u++) begin
          logic [7:0] data;
          logic [8:0] lines;
          logic       inverted;
          data     = byte_at(write_data, u);
          lines    = lines_at(write_wire, u);
          inverted = !lines[8];
          expect_true(inverted == (enable && zeros({1'b1, data}, 8) > 4),
                      $sformatf("inversion of %02h, DBI %0d", data, mode));
          expect_true(lines[7:0] == (inverted ? ~data : data), $sformatf("lines of %02h", data));
          if (enable) expect_true(zeros(lines, 9) <= 4, $sformatf("%0d low lines for %02h", zeros(lines, 9), data));
        end
      end
    end

    // The wire decodes the DBI pin only while DBI is on.
    enable     = 1'b0;
    read_wire  = '0;
    #1;
    expect_true(read_data == '0, "DBI off ignores pin 8");

    $display("dbi_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "dbi_tb failed");
    $finish;
  end

endmodule
