# Flow: unknown outputs in the reset test on a netlist

The reset test, run in Icarus on the synthesised netlist with the kit's cell models compiled with
`-DUNIT_DELAY=#1`, counted 364 unknown output bits. The same netlist with no unit delay counted none, as does
the RTL.

## Cause

With a unit delay of 1 ns every flip-flop switches 1 ns after its clock or reset. rst_n clears reset_sync's flops
at once, and their output clears the rest of the logic one unit later, 2 ns after rst_n falls. The test starts
watching 1 ns after rst_n falls and samples at the next clk2x falling edge, 2 ns after it, so it sampled every
register output in the very time step in which it left X. The logic itself clears every output.

## Fix

The bench compiles the models with a unit delay of 0.1 ns. The clock buffers of the routed netlist switch at once,
so the flip-flops' delay still keeps data from racing a clock, and the test's samples, 1 ns or more after an edge,
see settled outputs.
