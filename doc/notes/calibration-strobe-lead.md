# Calibration burst: the gate misses the strobe's first period

## What was seen

With the enables retimed, a calibration burst whose strobe driver came on with the gate enable gave 62 gated
edges and 7 words at tt against 64 and 8 (scratch run of the lane bench's calibration deck). The first rising
edge and the falling edge after it never passed the gate.

## Cause

The strobe driver comes on in the low half of the strobe serialiser's cycle, so the pads go from the idle high
to a driven low and rise again about 185 ps later, the first low of the burst. The gate's latch is transparent
only once the clock has passed its four clock inverters. With a standing enable it takes the enable only after a
low of 297.7, 370.5 and 243.2 ps at tt, ss and ff (low deck of the block runs, clean-clone CI run of 54fda04). The
memory's reads have a 2 ns low preamble, so only the controller's own strobe meets this. The model's gate took the enable after any low, so it passed all 64
edges.

## Fix

The logic turns the strobe on one word ahead of the gate enable in a calibration burst (burst.sv), so the gate
opens in a full strobe low. The model's gate now holds its enable through a low shorter than ``gate_low_ps``,
which the block runs measure, and its check shows 62 edges for a burst whose strobe starts with the enable, as
the transistors do. With the early strobe word and the retimed enables the lane bench gives 64 edges and 8 words
at tt, ss and ff (clean-clone CI run of 54fda04). At 300 mV of idle noise the model's check now sees no extra
edge, because no low that the noise makes lasts ``gate_low_ps``; its noise test runs at 500 mV for the extra
edges and keeps the 300 mV case with its new outcome.
