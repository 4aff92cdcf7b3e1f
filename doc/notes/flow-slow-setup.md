# Flow: setup not met at the slow view

After the fixes of flow-held-beat, flow-register-paths, flow-flush-crossing and flow-synthesis-structure, and
timing repair after global routing, the logic still misses setup at ss_100C_1v60 with the 5% derate by about
2.8 ns, on 2,633 endpoints (placement parasitics, run of doc/flow.md). The fast view meets setup with 0.96 ns to
spare.

## Cause

The slow view is about twice as slow as tt, so a 4 ns clk2x or wclk path holds only about eight gates after its
register and clock overheads. The paths left are structural:

| endpoints | slack | path |
|---|---|---|
| fifo.memory DE, 1,152 | -2.81 ns | wclk: write Gray pointer, full compare, row decode, 72 enables a row; the repair leaves a chain of five buffers in series on each row |
| reg_rdata, 32 | -2.48 ns | trained and driven trim codes through the read multiplexer to the host, combinational in the cycle |
| gearbox first_word, pending_beat and rx_beat, about 580 | -2.31 ns | clk2x: the FIFO's read pointer selects 72 bits out of 16 words (two mux4 levels at 1.0 to 1.3 ns each) |
| centre_train run lengths and starts | -2.15 ns | 6-bit compare and add in one clk cycle after the pass check |
| w, g and the enables, 140 | -1.24 ns | clk to clk2x in half a cycle: the clk tree arrives 0.65 ns later than the clk2x tree, and the phase bit fans out to every word multiplexer |

The stock clock tree builder balances each clock on its own, so the clk tree (1.87 ns) and the clk2x tree (1.22 ns)
differ by 0.65 ns at the slow view, which every half-cycle path between them pays.

## Fix

Not done. Each path needs its own change to the logic, for example a one-hot write pointer with its own enable
tree in rdfifo, a FIFO read that selects among fewer words per clk2x cycle and the gearbox's phase kept in a clk2x
register; a registered trim word would also change what a register read returns in the cycle after a code
changes. The clk and clk2x trees also need balancing against each other, which the stock flow does not do.
