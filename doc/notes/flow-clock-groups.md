# Flow: clock groups dropped the FIFO's crossing bounds

The first constraint file declared wclk asynchronous to clk and clk2x with set_clock_groups and bounded the Gray
pointers with set_max_delay. OpenSTA then reported the pointer paths (write_gray to write_gray_first, read_gray to
read_gray_first) as unconstrained.

## Cause

A clock group removes every path between its clocks, and a max delay on the same paths does not bring them back.
A false path between the clocks does the same.

## Fix

No clock group or false path stands between wclk and the other clocks. Every path between them is bounded to one
clk2x period of data path (`set_max_delay 4.0 -ignore_clock_latency`, both ways) and has its hold check removed
(`set_false_path -hold`). This keeps the Gray pointer bits within one period of each other and bounds the FIFO's
words read in clk2x and the write side's reset.
