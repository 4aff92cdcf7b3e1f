// PRBS generator and checker of one pin, 16 bits a clk cycle.
module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  select,         // 0 PRBS7, 1 PRBS15, 2 PRBS31
  input  logic [30:0] seed,
  input  logic        load,           // to the seed
  input  logic        mark,           // keep the state at the start of a write
  input  logic        restore,        // back to the kept state for a read
  input  logic        advance,
  output logic [15:0] bits,           // next 16 bits, bit 0 first on the wire
  input  logic        check,
  input  logic [15:0] received,
  output logic [15:0] mismatch,
  output logic [4:0]  errors
);

  // One register serves the write and the check of its read, because the
  // memory returns the burst written last. Restored for the read and
  // stepped by its four beats, it ends where the write left it.
  logic [30:0] state;
  logic [30:0] kept;
  logic [30:0] state_next;

  // The state is the history of the last 31 bits, newest in bit 0, so each
  // polynomial reads its own taps from it (x^7 + x^6 + 1, x^15 + x^14 + 1,
  // x^31 + x^28 + 1) and PRBS7 seeded with 0x7F matches the bench stimulus.
  function automatic logic [46:0] step16(input logic [30:0] start, input logic [4:0] high,
                                         input logic [4:0] low);
    logic [30:0] history;
    logic [15:0] out;
    history = start;
    for (int k = 0; k < 16; k++) begin
      out[k]  = history[high] ^ history[low];
      history = {history[29:0], out[k]};
    end
    return {history, out};
  endfunction

  always_comb
    case (select)
      2'd1:    {state_next, bits} = step16(state, 5'd14, 5'd13);
      2'd2:    {state_next, bits} = step16(state, 5'd30, 5'd27);
      default: {state_next, bits} = step16(state, 5'd6, 5'd5);
    endcase

  assign mismatch = check ? received ^ bits : 16'd0;

  always_comb begin
    errors = 5'd0;
    for (int k = 0; k < 16; k++)
      errors = errors + {4'd0, mismatch[k]};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= '0;
      kept  <= '0;
    end else begin
      if (load)         state <= seed;
      else if (restore) state <= kept;
      else if (advance) state <= state_next;
      if (mark) kept <= state;
    end

endmodule
