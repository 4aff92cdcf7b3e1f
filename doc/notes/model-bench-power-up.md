# Model bench: random first calibration on some simulator seeds

The first model-bench runs trained every arrival on the default Verilator seed, but with other seeds of the
random initial values some samplers came out of offset calibration at trim code -15 instead of 0. Their eye width
at the threshold fell from 492 ps to 208 ps, and the centring pass run moved from codes 0 to 29 to codes 9 to 20.

## Cause

The first calibration burst returned seven beats instead of four. The write side of the read FIFO is clocked by
wclk and cleared only by a falling edge of write_rst_n, a clk2x flop that rst_n clears and a flush sets low. The
testbench held rst_n low from time zero, and on the seeds that failed write_rst_n also started at 0, so no edge
ever reached the wclk flops. Their random write pointer and Gray copy made the read side take six stale words
ahead of the burst. The first training flush clears the write side, which is why only the first burst suffered.
In silicon the asynchronous clear acts on the level, so this is a simulation effect of a reset held from time
zero and not a fault of the logic.

The controller's outputs also hold random values until the first clock edges have applied its reset, and the
model took one of those as a delay code that was not a thermometer code and counted a model error.

## Fix

The testbench (benches/sv/model_sweep.sv) lets the controller out of reset until its sequencer idles before the
sweep starts, so the reset of the first bring-up gives write_rst_n a falling edge. The model and the memory die
see the controller's outputs low until 18 ns, by when two clk edges have applied the reset. Ten seeds then gave
the same trims, codes and figures.
