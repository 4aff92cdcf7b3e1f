# Flow: FIFO flush across the two clock trees in half a cycle

With clear already in a flip-flop of its own (flow-register-paths), the path from it to the clk2x half of the
gearbox still had a slack of -4.93 ns at the slow view after the clock tree was built, and about 550 gearbox
flip-flops failed with it.

## Cause

The flush (the burst engine's flush or clear) is launched by clk and taken by clk2x at the next clk2x edge, half a
clk cycle later, and it reaches about 450 clk2x flip-flops through the gearbox's and the FIFO's read-side enables.
The stock clock tree builder balances each clock on its own, and the clk tree arrived 0.73 ns after the clk2x tree,
which the half cycle pays in full.

## Fix

aargate_ctrl takes the flush into one clk2x flip-flop (flush_2x), reset high, which drives the gearbox and the
FIFO. The clk to clk2x crossing is then a single flip-flop input, and the fanout has a whole clk2x period. The
flush reaches the clk2x logic one clk2x edge later and ends one edge later. It lasts at least four clk cycles, and
the next read's words arrive many cycles after it ends. The FIFO's write side is now released two and a half clk
cycles after the slice reset rather than two. The unit testbenches and the logic bench pass unchanged.
