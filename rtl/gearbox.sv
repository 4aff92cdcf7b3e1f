// 2:1 gearbox between 16-bit beats on clk and 8-bit words on clk2x.
module gearbox #(
  parameter int PINS = 9
) (
  input  logic               clk2x,
  input  logic               rst_n,         // released on clk2x
  input  logic               clk_toggle,    // clk flop that toggles every clk cycle

  // TRANSMIT
  input  logic [16*PINS-1:0] tx_beat,       // clk domain, pin p at [16p +: 16]
  input  logic [15:0]        tx_gate,
  input  logic [1:0]         tx_oe_dq,      // bit 0 for the first word
  input  logic [1:0]         tx_oe_dqs,
  output logic [8*PINS-1:0]  w,
  output logic [7:0]         g,
  output logic               oe_dq,
  output logic               oe_dqs,

  // RECEIVE
  input  logic               flush,
  input  logic               fifo_empty,
  input  logic [8*PINS-1:0]  fifo_word,
  output logic               fifo_read,
  output logic [16*PINS-1:0] rx_beat,
  output logic               rx_valid       // one clk cycle a beat
);

  logic               toggle_seen;
  logic               mid_edge;
  logic               half;
  logic [8*PINS-1:0]  first_word;
  logic               pending;
  logic [16*PINS-1:0] pending_beat;
  logic [16*PINS-1:0] pair;

  // CLK PHASE
  // clk and clk2x rise together. Just before the clk2x edge that falls in the
  // middle of a clk cycle, the toggle already differs from its last sample.
  assign mid_edge = toggle_seen != clk_toggle;

  always_ff @(posedge clk2x or negedge rst_n)
    if (!rst_n) toggle_seen <= 1'b0;
    else        toggle_seen <= clk_toggle;

  // TRANSMIT
  // The mid-cycle edge takes the first word of the beat that clk registered
  // half a cycle earlier and the next edge, which coincides with clk, takes
  // the second word of the same beat.
  always_ff @(posedge clk2x or negedge rst_n)
    if (!rst_n) begin
      w      <= '0;
      g      <= '0;
      oe_dq  <= 1'b0;
      oe_dqs <= 1'b0;
    end else begin
      for (int p = 0; p < PINS; p++)
        w[8*p +: 8] <= mid_edge ? tx_beat[16*p +: 8] : tx_beat[16*p + 8 +: 8];
      g      <= mid_edge ? tx_gate[7:0] : tx_gate[15:8];
      oe_dq  <= mid_edge ? tx_oe_dq[0]  : tx_oe_dq[1];
      oe_dqs <= mid_edge ? tx_oe_dqs[0] : tx_oe_dqs[1];
    end

  // RECEIVE
  // Words are paired in arrival order. A finished pair waits for the next
  // mid-cycle edge, so rx_beat and rx_valid change only half a clk cycle
  // away from a clk edge. Pairs finish at most every second clk2x edge, so
  // the pending beat is never overwritten before it is passed on.
  assign fifo_read = ~fifo_empty;

  always_comb
    for (int p = 0; p < PINS; p++)
      pair[16*p +: 16] = {fifo_word[8*p +: 8], first_word[8*p +: 8]};

  always_ff @(posedge clk2x or negedge rst_n)
    if (!rst_n) begin
      half         <= 1'b0;
      first_word   <= '0;
      pending      <= 1'b0;
      pending_beat <= '0;
      rx_beat      <= '0;
      rx_valid     <= 1'b0;
    end else if (flush) begin
      half     <= 1'b0;
      pending  <= 1'b0;
      rx_valid <= 1'b0;
    end else begin
      if (mid_edge) begin
        rx_valid <= pending;
        if (pending) rx_beat <= pending_beat;
      end

      if (fifo_read && !half) begin
        first_word <= fifo_word;
        half       <= 1'b1;
      end else if (fifo_read) begin
        pending_beat <= pair;
        half         <= 1'b0;
      end

      pending <= (pending & ~mid_edge) | (fifo_read & half);
    end

endmodule
