# strx duty cycle with one amplifier

With a single PMOS-input amplifier and one inverter, the difference between rise and fall delay was trimmed to -4 ps at tt but moved to -22 ps at ss and to -20 ps at tt when only the temperature was raised to 125 C. No inverter ratio held it within 10 ps at all three corners.

## Cause

The amplifier output rises through the input device from the tail and falls through the NMOS mirror, so its two edges come from different devices that scale differently with temperature. The output also swings from about 0.1 V to the tail voltage (1.1 to 1.3 V), so the upper half of the swing reaches the inverter threshold slowly, and how slowly depends on the corner.

## Fix

Two identical amplifiers with swapped inputs drive out in parallel, one through one inverter and the other through two. Every edge of out then combines the fast edge of one amplifier with the slow edge of the other. The bench measured 3.6 ps at tt, 1.2 ps at ss and 2.5 ps at ff with the gate and its lvl flop as the load (2.7, 0.6 and 1.5 ps before the flop). The cost is a second amplifier and about 30 ps of delay against the single amplifier at the same current.

With the low-threshold tail and mirror (strx-cold-headroom.md) the cold corner pulls rise against fall by about 9 ps more than the others. The path A pull-up MPA went from 4.5 to 5 um to split that difference, and the bench now gives -2.5, -4.4 and -2.7 ps at tt, ss and ff and 6.4 ps at ss and -40 C, the largest of the seven corners that were run.
