# demux bench: scan time and failed arithmetic

## What was seen

The first demux deck took 7.5 minutes at tt, of which about 5 minutes went to the control loop that reads the words. Later the same loop stopped at ff with "argument out of range for divide". The ck input capacitance read 3.7 fF with a 20 ps print step and 3.1 fF with 5 ps.

## Cause

The loop ran over every point of the 5 ps linearised transient plot, and each statement in a plot of some 600 vectors is slow. The interpolation fraction of the ck crossing was computed on every point, and at ff ck is exactly flat before the burst, so the divisor was zero. The charge of the ck edge was summed on the 20 ps linearised grid, which is too coarse for a 50 ps edge.

## Fix

The deck now runs `tran 20p 45n`, linearises only the vectors that the scan needs and marks word, chain and counter crossings with vector flags, so that the loop tests one flag a point. Crossing times are interpolated only inside a branch that has found a crossing. Input charges are integrated on the simulator's own points in the transient plot, before `linearize`. A run takes 65 to 90 s. Against a 5 ps print step the delays and margins agree within 12 ps and ck_cin_ff within 0.01 fF.
