# Flow: register reads and writes behind long decodes

After the held beat, the placed logic's longest paths at the slow view ran from the host's register ports: reg_addr
to reg_rdata (about 14 ns of logic before repair against 5 ns left by the port delays) and reg_wdata to every
register's write enable (slack -5.6 ns). Paths from the sequencer's step to the clk2x half of the gearbox and to
the FIFO's read side had -3.5 to -4.4 ns.

## Cause

- The read multiplexer was a priority chain: a case over the fixed addresses with the ranges in its default, and
  the per-pin words picked by arithmetic on the address (`reg_addr[3:0] - 1`, `5 * (pin + 9)`). The gate curve
  word added a 32-way selection followed by a 7-bit add and compare for its class.
- Every register's write waited for `written_in_range`, which compares reg_wdata with scan_first + 31 even when
  the address is not the gate override.
- clear, a decode of the sequencer state, reaches about 450 clk2x flip-flops through the FIFO flush, half a clk
  cycle after the clk edge that changes it.

## Fix

Each change keeps every register value and every read word of every cycle:

- The read words are decoded one address at a time and ORed, since no two addresses overlap; the per-pin words
  are selected by comparing the address with each pin's address.
- Each write checks only its own range; range_error and the alarm are unchanged.
- gate_train forms the class of all 32 positions from their own registers, so a read only selects one.
- seq keeps clear (and slice_hold) in a flip-flop of its own that is set exactly when the state goes to RESET and
  cleared when it leaves.

The unit testbenches and the logic bench pass unchanged.
