# gate training hold of 65 UI

Every training read holds the gate enable high for `train_hold` UI, 65 by default, which is the 4 UI preamble
plus BL less 3. A hold of preamble + BL - 2 (66 UI) was planned first.

## Cause

The gate's latch is transparent only while the strobe is low, and its output is the strobe AND the latch. A
closing that falls in the high half of bit 62 is therefore taken only when bit 63 falls, and that falling edge
still passes. With 66 UI, the opening in the first UI of the preamble (a low opening, which should fail with
BL - 2 edges) closes in bit 62 and keeps all 64 edges. The pass run grows by one position: 4 off the grid and
up to 5 on it, which the false-window rule flags. An opening in an idle glitch 1.6 UI ahead of the preamble also
keeps exactly 64 edges (two from the glitch, 62 from the burst), so it becomes a one-position run of its own
(design review D3).

## What was run

The gate_train testbench, run once with the hold register at 66 instead of 65 and its results printed (scan
from position 40, preamble 10.3 UI after position 0 off the grid, 10.0 UI on it):

| case | 65 UI | 66 UI |
|---|---|---|
| off the grid: run, low openings | 52 to 54 (3), 4 | 51 to 54 (4), 4 |
| on the grid, ties late: run | 51 to 53 (3) | 50 to 53 (4) |
| idle glitch 1.6 UI ahead | one run, no alarm | two runs, false-window alarm |
| idle glitch 0.7 UI ahead | two runs, false-window alarm | one run of 5, false-window alarm |

## Fix

The hold is preamble + BL - 3 = 65 UI, kept in a register. An early opening on the idle high still keeps only
BL - 2 edges, off the grid the run is 3 positions and the low openings 4, and on the grid the run is 2 to 4 and
the low openings 3 to 5, as the training rules count them. The glitch 1.6 UI ahead keeps 62 edges and fails.
A glitch inside the last UI before the preamble still makes a run of its own; it is one position long and the
rule for several runs passes over it.
