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
(ERRORS bit 4), so a stale word stops the bring-up instead of steering a trim. The logic bench and the model bench
were run again on this change.
