# logic unit testbench stand-ins

The first runs of the unit testbenches failed because of the testbenches, not the logic.

## Cause and fix

- The top testbench forked one task per UI from inside a loop, with the loop's time and bit as arguments. A
  forked task takes its arguments only when it starts, after the loop has ended, so every change was scheduled
  with the last values; no gated edge reached the demux stand-in and calibration failed on every sampler. Each
  iteration now forks with automatic copies of its own.
- In the gearbox testbench, a word pushed into the FIFO stand-in in the same time step as a clk2x edge could be
  taken by the gearbox and still be left in the queue, which made a beat from one word. Words now change half a
  nanosecond after a clk2x falling edge, as a real FIFO's do.
- The offset_cal stand-in drove its beats with non-blocking assignments inside a task loop and only the first
  beat reached the logic under Verilator. The stand-in now drives them with blocking assignments on falling
  clock edges.
- `$dist_normal` with a module-level seed gave no spread under Verilator, so the calibration stand-in saw a step
  from 32 ones to none and every crossing was a tie. The noise is now the sum of twelve uniform numbers, about
  2 mV rms.
