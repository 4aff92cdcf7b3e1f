# ser8 bench: run time and control script

## What was seen

The first ser8 deck ran `tran 1p 46.5n` and took 4 min 40 s at tt. Its bit compare then failed with "RHS invalid" errors.

## Cause

ngspice takes the maximum time step from the print step when that is the smaller one, so 1 ps forced about 46,000 steps. The compare failed because `linearize` opens a new plot, in which vectors of the transient plot such as tpad and the expected bits are no longer visible.

## Fix

The deck runs `tran 5p 46.5n` (about 80 s at tt), the clock and data edges of 50 to 100 ps still get several steps each. Figures from the transient plot are printed and copied into shell variables before `linearize`, and the expected bits are composed after it. A compare shifted by one UI was checked on a saved run and gave 29 errors at q and 29 at the pad, so the compare does see a lost bit.
