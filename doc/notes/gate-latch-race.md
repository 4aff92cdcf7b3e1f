# gate late pulses from the enable latch

The bench sweeps the enable edges across the strobe period in 25 ps steps and counts out pulses narrower than 90 % of the strobe high time. The cell gave 0 at tt, 1 at ss and 0 at ff before the lvl flop was added, and gives 0 at every corner with it, because the enable now reaches the latch about 2 ps later and the sweep's grid no longer falls into the band (gate-lvl-clock.md). The pulse at ss followed an enable rise 125 ps before the strobe edge. It started about 175 ps late and was 322 ps wide.

## Cause

When the enable edge reaches the storage node s just as the latch closes, s is left near the threshold of its keeper loop and takes time to resolve. Until it does, the output gate is half on, so out starts late (enable rising) or starts and is cut (enable falling). The band of enable phases that does this is set by how fast the loop resolves against the time between the latch closing and ckd reaching out.

## What was tried

- Two inverters in the clock path with a NAND output: the latch closed about 25 ps after ck crossed mid-supply and the band was 25 to 30 ps wide.
- A clocked keeper: its two series devices made it too weak to resolve a half-written s within the margin, whatever its width.
- An unclocked keeper at a third of the input gate: at ss it won against the write and s stayed at 0.8 V, with 34 runts in the sweep.
- A strong clocked regenerator beside a weak keeper: the band moved but did not close, and the added load pushed the duty-cycle error to 12 ps at ss.

## Fix

Four inverters in the clock path give the latch about 120 ps to close and resolve before ckd reaches out. The keeper is unclocked and a fifth of the input gate, so a write wins at ss. The latch window is nor(ck, ckd), so the latch never opens while out can be high. A scratch sweep in 4 ps steps of an earlier sizing showed no pulse under 90 % at any corner, so the remaining band is narrower than 4 ps. It cannot be removed, because any latch has a metastable window, only narrowed. The cost is the delay recorded in gate-delay.md.
