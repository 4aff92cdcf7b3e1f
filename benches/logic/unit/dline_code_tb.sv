// Unit testbench of dline_code over every 6-bit code.
module dline_code_tb;

  logic [5:0]  code;
  logic [47:0] sel;

  int failures = 0;

  dline_code dut (.*);

  initial begin
    for (int c = 0; c < 64; c++) begin
      logic [47:0] want;
      code = 6'(c);
      #1;
      for (int i = 0; i < 48; i++) want[i] = i < c;
      if (sel != want) begin
        failures++;
        $display("FAIL code %0d gives %h", c, sel);
      end
    end
    $display("dline_code_tb: 64 checks, %0d failures", failures);
    if (failures != 0) $fatal(1, "dline_code_tb failed");
    $finish;
  end

endmodule
