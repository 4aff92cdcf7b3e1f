# model: lvl taken before the strobe edges that follow en

The tt parameter file gives `lvl_setup_ps` = -28.4 ps: the gate's lvl flop takes the strobe level 28 ps after the
enable's rising crossing. On-grid arrivals in the logic bench, whose openings sample lvl within a few ps of a
strobe edge, came back with lvl on the wrong side of the edge: an opening set 0.7 ps ahead of bit 0's rise read
the strobe low, as it should, but one set 2 ps after it also read low.

## Cause

The model took lvl in the same time step as en's rise, by looking up the strobe history at
en + 28.4 ps. That time had not come yet, so a strobe edge in those 28 ps was not in the history, and lvl was
the level at en's rise. Positive values of `lvl_setup_ps` look back in time and were right.

## Fix

With a negative `lvl_setup_ps` the model now takes lvl when that time has come, from a forked wait; a slice
reset in between cancels it. `make model-check` gives the same results as before, because its openings are
all at least 250 ps away from a strobe edge. The logic bench's tie cases (step_boundary, tie_rise_high,
tie_fall_high) read each tie as the equations give it.
