// DBI-DC encode and decode of the bytes of one beat, DBI on pin 8.
module dbi #(
  parameter int UIS = 16
) (
  input  logic             enable,
  input  logic [8*UIS-1:0] write_data,    // pin p at [UIS*p +: UIS]
  output logic [9*UIS-1:0] write_wire,
  input  logic [9*UIS-1:0] read_wire,
  output logic [8*UIS-1:0] read_data
);

  // A byte with more than four zeros is sent inverted with pin 8 low, so that
  // no more than four of the nine pins are low in any UI. Pin 8 stays high
  // while DBI is off.
  always_comb begin
    for (int u = 0; u < UIS; u++) begin
      logic [3:0] zeros;
      logic       invert;

      // ENCODE
      zeros = 4'd0;
      for (int p = 0; p < 8; p++)
        zeros = zeros + {3'd0, ~write_data[UIS*p + u]};
      invert = enable && zeros > 4'd4;
      for (int p = 0; p < 8; p++)
        write_wire[UIS*p + u] = write_data[UIS*p + u] ^ invert;
      write_wire[UIS*8 + u] = ~invert;

      // DECODE
      for (int p = 0; p < 8; p++)
        read_data[UIS*p + u] = read_wire[UIS*p + u] ^ (enable & ~read_wire[UIS*8 + u]);
    end
  end

endmodule
