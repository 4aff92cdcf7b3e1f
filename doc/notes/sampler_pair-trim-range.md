# sampler_pair: trim range of the drawn cell

## What was seen

Once every bench simulated the extracted sampler_pair, the offset bench at ss (`signoff sim signoff/aargate.toml offset --corner ss --samples 10`, 0.44 x 0.15 um trim unit) failed calibration at 2 of its 10 mismatch seeds, and the same held at tt. Seed 7 at ss needed the F sampler's threshold moved by -43 mV, while code -15 reached only -34.5 mV from code 0. The untrimmed offsets of the ten seeds reached about 45 mV in magnitude.

## Cause

The trim range was set on the schematic against the sampler's own offset, and two things narrowed it on the drawn cell:

- The offset at the sampler input is dominated by dqdly's own offset, which is common to both samplers and has a sigma of about 20 mV at ss. The samplers' own threshold at code 0 has a sigma of about 8 mV.
- The wiring and junctions on d1 and d2 (7.8 fF each) dilute the trim capacitors. The step fell from 3.1 mV on the schematic to 2.1 to 2.3 mV on the extraction, so the reach from code 0 was about 32 mV either way at every corner (sampler bench, `signoff sim signoff/aargate.toml sampler`). The threshold at code 0 sat 4 to 6 mV positive, which left +36 and -28 mV of absolute range at ss.

## Fix

The trim unit is now 0.44 x 0.35 um in the schematic and the layout, with the groups of 1, 2, 4 and 8 units, the decode and every other device unchanged. The target is a reach of at least 55 mV either side of code 0 at tt, ss and ff with no step above 7 mV, and a resolve time of at most 490 ps at ss.

We lengthened the unit rather than widening it. A scratch C-V run of one unit at tt (gate swept from 0 to 0.9 V, channel at vdd for an enabled unit and at vss for a disabled one, well at vdd) gave:

| L (um) | enabled (fF) | disabled (fF) | switched (fF) |
|---|---|---|---|
| 0.15 | 0.58 | 0.21 | 0.37 |
| 0.30 | 1.03 | 0.24 | 0.79 |
| 0.35 | 1.18 | 0.27 | 0.91 |
| 0.40 | 1.33 | 0.29 | 1.03 |

The disabled capacitance, which loads d1 and d2 at every code, grows by only 0.06 fF a unit from 0.15 to 0.35 um. Doubling W would have doubled it. The channel's own time constant grows with the square of L, and by estimate a 0.35 um unit still follows d within a few ps. The kit allows far longer units, but the step limit caps the length.

The sampler bench on the extraction gave, at ss:

| unit | reach above and below code 0 (mV) | trim_step_max_mv | resolve_ps |
|---|---|---|---|
| 0.44 x 0.15 um | 31.6, 32.1 | 3.63 | 479 |
| 0.44 x 0.30 um | 52.4, 52.4 | 5.66 | 480 |
| 0.44 x 0.35 um | 58.1, 58.2 | 5.94 | 481 |

The reach grows more slowly than the switched capacitance, because an enabled group also slows its own side. At 0.35 um the reach is at least 58 mV at every corner, the largest step is 6.25 mV (ff) and the mean step 3.9 to 4.3 mV (sampler_pair layout). Each trim row is 1.15 um longer on each side, so the cell is 1.4 um wider (1078 um2 against 1007 um2), and the longer poly ladder adds 0.73 fF to d1 and d2.

The NOR pull-ups were left as they were. In a copy of the extracted netlist at ss, pull-ups of bits 1 to 3 made 1.4 times wider moved the reach to 60.1 and 60.7 mV and the largest step to 6.51 mV. Made 2 times wider, they gave 61.6 and 61.9 mV and 6.84 mV. The larger groups thus lose only a few percent of their capacitance through the decode, and stronger pull-ups would take most of the step margin. The steps alternate between about 2.5 and 5.5 mV where bit 0 switches, with the old pull-ups and with both wider sets.

## Offset bench after the fix

`signoff sim signoff/aargate.toml offset --corner ss --samples 10 -j 1 --out build/signoff/offset_ss`, dqdly from its schematic and sampler_pair from the extraction with the 0.35 um unit, calibrated all ten seeds with no CAL_FAIL. The residual is the fresh threshold at the chosen code, the untrimmed offset the table threshold at code 0, both at the sampler input.

| seed | codes R / F | residual R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | codes held at dqdly's limit, R / F |
|---|---|---|---|---|---|
| 1 | +3 / +5 | 0.50 / 1.43 | -14.10 / -22.76 | 15.53 | 0 / 0 |
| 2 | +3 / +2 | -0.96 / -0.19 | -15.59 / -11.50 | 13.27 | 0 / 0 |
| 3 | -5 / -3 | -2.96 / 0.50 | 21.19 / 14.81 | -14.33 | 0 / 0 |
| 4 | 0 / 0 | -1.03 / 2.54 | -1.34 / 2.51 | 15.59 | 0 / 1 |
| 5 | +2 / +4 | -1.04 / 1.29 | -10.75 / -18.97 | 17.58 | 6 / 6 |
| 6 | -4 / -2 | -0.05 / 1.05 | 19.31 / 10.72 | -16.10 | 0 / 0 |
| 7 | -7 / -11 | 1.34 / 1.19 | 34.44 / 52.69 | -31.33 | 2 / 7 |
| 8 | +3 / +1 | -3.29 / -0.25 | -17.99 / -8.53 | 17.62 | 0 / 0 |
| 9 | +1 / -1 | 0.34 / 0.44 | -4.74 / 4.71 | 7.84 | 0 / 0 |
| 10 | -5 / -7 | -0.29 / 1.76 | 23.83 / 34.47 | -29.43 | 0 / 0 |

The largest residual is 3.29 mV (seed 8, R) against the specification's 12 mV. The untrimmed offsets reach 52.7 mV (seed 7, F), which code -11 cancels, and their sigma over the seeds is 25.8 mV for the worse sampler. Code -15 of seed 7's F sampler lies 68.7 mV below its code 0.

The table above came from the offset bench before the fix of F's residual search (offset-bench-residual-order)
and before its wider first searches (offset-bench-walk-start). doc/offset.md gives the runs of the final bench at
tt, ss and ff.
