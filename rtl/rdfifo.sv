// Read-word FIFO from the slices' word clock to clk2x, with Gray pointers.
module rdfifo #(
  parameter int WIDTH = 72,
  parameter int DEPTH = 16
) (
  input  logic             rst_n,         // controller reset, asynchronous
  input  logic             clk2x,
  input  logic             read_rst_n,    // rst_n released on clk2x
  input  logic             flush,         // clk2x, between bursts only

  // WRITE SIDE
  input  logic             wclk,
  input  logic             write,
  input  logic [WIDTH-1:0] wdata,
  output logic             full,

  // READ SIDE
  input  logic             read,
  output logic [WIDTH-1:0] rdata,
  output logic             empty
);

  localparam int ABITS = $clog2(DEPTH);

  logic [WIDTH-1:0] memory [DEPTH];

  logic             write_rst_n;
  logic [ABITS:0]   write_binary, write_gray;
  logic [ABITS:0]   read_gray_first, read_gray_seen;
  logic [ABITS:0]   read_binary, read_gray;
  logic [ABITS:0]   write_gray_first, write_gray_seen;
  logic [ABITS:0]   write_binary_next, read_binary_next;

  function automatic logic [ABITS:0] to_gray(input logic [ABITS:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // WRITE-SIDE RESET
  // wclk has no edges between bursts, so the write side is cleared
  // asynchronously and released while it is idle.
  always_ff @(posedge clk2x or negedge rst_n)
    if (!rst_n) write_rst_n <= 1'b0;
    else        write_rst_n <= ~flush;

  // WRITE SIDE
  assign write_binary_next = write_binary + (ABITS+1)'(1);
  assign full = write_gray == {~read_gray_seen[ABITS:ABITS-1], read_gray_seen[ABITS-2:0]};

  always_ff @(posedge wclk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_binary    <= '0;
      write_gray      <= '0;
      read_gray_first <= '0;
      read_gray_seen  <= '0;
    end else begin
      read_gray_first <= read_gray;
      read_gray_seen  <= read_gray_first;
      if (write && !full) begin
        write_binary <= write_binary_next;
        write_gray   <= to_gray(write_binary_next);
      end
    end

  always_ff @(posedge wclk)
    if (write && !full) memory[write_binary[ABITS-1:0]] <= wdata;

  // READ SIDE
  assign read_binary_next = read_binary + (ABITS+1)'(1);
  assign empty = read_gray == write_gray_seen;
  assign rdata = memory[read_binary[ABITS-1:0]];

  always_ff @(posedge clk2x or negedge read_rst_n)
    if (!read_rst_n) begin
      read_binary      <= '0;
      read_gray        <= '0;
      write_gray_first <= '0;
      write_gray_seen  <= '0;
    end else if (flush) begin
      read_binary      <= '0;
      read_gray        <= '0;
      write_gray_first <= '0;
      write_gray_seen  <= '0;
    end else begin
      write_gray_first <= write_gray;
      write_gray_seen  <= write_gray_first;
      if (read && !empty) begin
        read_binary <= read_binary_next;
        read_gray   <= to_gray(read_binary_next);
      end
    end

endmodule
