# dqdly: relative insertion against the passive corners

## What was seen

At ss, 1.71 V and 125 C with res and cap low, dqdly takes 801 ps against 884 ps with res and cap high. The strobe path at code 0 moves by only 6 ps (strx 191 ps, gate 193 ps, dline 495 ps at code 0). The block sum of the relative insertion (strx, gate and dline at code 0, less dqdly) is therefore +78.6 ps, against +1.9 ps at the locked ss corner, and the lane has read 4 to 12 ps more than this sum at the locked corners. That is outside the -100 to +50 ps in which centring lands on the eye launched by the same strobe edge. At ff and -40 C with res and cap high the shift is the opposite, to -38.5 ps, which holds, because the delay span there is 644 ps.

## Cause

dqdly's delay is set by its poly and triode loads times the next stage's gates, so it moves with the resistor corner. The strobe path is made of inverters and MIM units, and at code 0 hardly any MIM loads the line. The locked corners move the resistors and the transistors together, and that is what the stage count was matched on (dqdly-stage-count).

## Fix

None small. A load that tracks the inverters of the strobe path rather than the poly, or a strobe path with a part that tracks the poly, would be needed. One dqdly stage is about 53 ps at this corner, so a sixteenth stage would bring the sum back inside the window here, but it would take the ff insertion from +36.1 ps to about +2 ps, below the +20 ps that the short ff span needs.

## Attempts

The block sum at ss and -40 C is mostly strx, which takes 460 ps there against 193 ps at the locked ss corner (strx-cold-headroom). With strx at its ss delay the sum would still be about +110 ps, because dqdly is 130 ps faster at -40 C than at 125 C while the inverters of the strobe path are not: the triode half of the load gains mobility in the cold. The two crossed corners therefore pull the load mix in opposite directions. ss_rc_low wants less poly in the load and ss_cold less triode.

Each attempt changed a copy of the dqdly netlist that `signoff sim` wrote for the dqdly bench (extracted sampler as load) and ran it at every corner. The sums use strx and the gate from the crossed table and dline at code 0 from `signoff sim benches/crossed.toml delay` after the cold-step fix of dline (479.3, 380.9, 495.3 and 311.6 ps).

| dqdly | delay tt / ss / ff (ps) | sum ss_cold | sum ff_hot_low | sum ss_rc_low | sum ff_rc_high |
|---|---|---|---|---|---|
| as built, fifteen stages | 680.2 / 889.5 / 519.0 | +375.9 | -23.0 | +71.7 | -45.2 |
| 1: sixteen stages | 729.9 / 953.1 / 559.3 | +318.8 | -74.0 | +15.2 | -90.3 |
| 2: poly head 0.6 um, triode NMOS 2.15 um | 681.0 / 903.2 / 515.9 | +382.0 | -35.0 | +47.1 | -34.8 |
| 3: poly head 1.2 um, triode NMOS 2.9 um | 685.4 / 885.6 / 525.9 | +363.2 | -18.0 | +86.8 | -59.8 |

1. A sixteenth stage brings ss_rc_low inside the window but adds 40 ps at ff, which would take the lane's ff insertion from +35.8 ps to about -5 ps, below the +20 ps that the short ff span needs (review item D4). ss_cold stays far outside.
2. Less poly and more triode in the load, with the same resistance at tt. ss_rc_low comes inside (+47.1 ps), ss_cold moves out by 6 ps, and the stage gain at ss rises to 1.038 (chain gain 1.74).
3. More poly and less triode. ss_cold improves by 13 ps and ss_rc_low moves out to +86.8 ps.

No load mix and no stage count meets both corners, and ss_cold needs strx first. The row stands unmet with the sums of the design as built, +375.9 ps at ss_cold and +71.7 ps at ss_rc_low.
