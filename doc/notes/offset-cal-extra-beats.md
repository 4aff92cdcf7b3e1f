# offset_cal: a calibration burst with extra beats was accepted

On some simulator seeds the model bench's first calibration burst returned seven beats, six stale words ahead of
the burst (model-bench-power-up.md). offset_cal took the first four beats, stale words included, and set the
short-burst flag only for fewer than four, so the trims of that bring-up came from words that were not the
burst's.

## Cause

The beat check only guarded against a lost word. A word too many, from a FIFO that was not empty at the start of
the burst, went unflagged.

## Fix

offset_cal raises the short-burst error when a calibration burst brings any count of beats other than four
(ERRORS bit 4), so a stale word stops the bring-up instead of steering a trim. The logic bench's reset_mid_scan
case then stopped with that error on its first bring-up: the bench held the reset from time zero, so the FIFO's
write side never saw the falling edge of its reset (model-bench-power-up.md). The bench now lets the controller out
of reset once before each case, as the model bench does, and every case passes again.
