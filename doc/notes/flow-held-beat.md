# Flow: read beat checked in half a clk cycle

The first placement of the logic through the stock flow (slow view, 5% derate, ideal clocks) had its worst setup
path from the gearbox's rx_beat to the PRBS error sums: 17.07 ns of arrival against 7.61 ns required, a slack of
-9.46 ns. The ones count of offset_cal (-6.29 ns) and the per-pin clean flags (-3.30 ns) followed.

## Cause

rx_beat changes on the clk2x edge in the middle of a clk cycle, so every path from it into the clk domain has
4 ns. The PRBS check XORs the beat with the generator's bits, counts the ones of each 16-bit mismatch and adds
them to a 7-bit sum in that half cycle, and offset_cal adds the ones of each sampler's eight bits to its count.
At the slow view these take about 13 ns, more than a whole clk cycle.

## Fix

The top holds a copy of the beat for one clk cycle (rx_held) and checks and counts the copy. The generators step
for a read beat when its copy is checked, the mismatches are held for one more cycle, and their ones are summed
from the held mismatches. The last beat of a read is summed two cycles after it is taken, while burst_done comes
at least four cycles after the last beat (settle and slice reset), so every result is complete when a trainer or
the mission loop reads it. The held copies add 291 flip-flops. The unit testbenches and the logic bench (24 cases,
13,664 checks, 0 failures, 0 unknown outputs in the reset test) pass unchanged.
