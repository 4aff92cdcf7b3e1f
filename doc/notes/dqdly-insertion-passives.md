# dqdly: relative insertion against the passive corners

## What was seen

At ss, 1.71 V and 125 C with res and cap low, dqdly takes 801 ps against 884 ps with res and cap high. The strobe path at code 0 moves by only 6 ps (strx 191 ps, gate 193 ps, dline 495 ps at code 0). The block sum of the relative insertion (strx, gate and dline at code 0, less dqdly) is therefore +78.6 ps, against +1.9 ps at the locked ss corner, and the lane has read 4 to 12 ps more than this sum at the locked corners. That is outside the -100 to +50 ps in which centring lands on the eye launched by the same strobe edge. At ff and -40 C with res and cap high the shift is the opposite, to -38.5 ps, which holds, because the delay span there is 644 ps.

## Cause

dqdly's delay is set by its poly and triode loads times the next stage's gates, so it moves with the resistor corner. The strobe path is made of inverters and MIM units, and at code 0 hardly any MIM loads the line. The locked corners move the resistors and the transistors together, and that is what the stage count was matched on (dqdly-stage-count).

## Fix

None small. A load that tracks the inverters of the strobe path rather than the poly, or a strobe path with a part that tracks the poly, would be needed. One dqdly stage is about 53 ps at this corner, so a sixteenth stage would bring the sum back inside the window here, but it would take the ff insertion from +36.1 ps to about +2 ps, below the +20 ps that the short ff span needs.
