// Delay code to the thermometer selects of the delay line.
module dline_code (
  input  logic [5:0]  code,
  output logic [47:0] sel
);

  // Code c sets sel[c-1:0]; codes above 48 give all 48 selects.
  always_comb
    for (int i = 0; i < 48; i++)
      sel[i] = code > 6'(i);

endmodule
