# Offset bench: start of the -0 walk

## What was seen

With the longer trim unit, seed 7 at ff failed its run: the table search of sampler F at code -0 ended at the edge
of its reach, 48.98 mV, inside dqdly's range (-46.5 to +63.1 mV about dqdly's zero). The nine other seeds at ff and
all twenty at tt and ss ran.

## Cause

The table walks from +0 up to +15 and then from -0 down to -15, and the -0 search starts from the end of the +15
search less 15 expected steps (48 mV). F's upper codes on this seed lie beyond dqdly's range, so their narrow
searches kept climbing, to 189 mV at +15, and the -0 search started at about 141 mV. Its 9 decisions over
plus or minus 96 mV could not come down to F's code-0 threshold, which lies just under 49 mV.

## Fix

Both walks now start with 11 decisions over plus or minus 384 mV. The last step is the same 0.19 mV as before,
so the thresholds land on the same grid, and a walk can start up to about 300 mV away from its first threshold.
The two extra decisions of each walk add about 2 % to the table run.
