# sampler_pair layout: offset from unbalanced wiring

The first drawn sampler_pair passed DRC and LVS but did not work in the sampler bench. At tt its threshold at code 0 sat at 28 mV (trim_zero_mv), so the +-20 mV resolve test never flipped q and resolve_ps was not measured at either corner. Without the extracted wiring capacitors the same netlist had a threshold within 0.5 mV of zero, so the cause was the wiring alone.

The threshold turned out to be far more sensitive to the balance of the wiring than to its amount. Thresholds below come from a static run of the extracted netlist (ideal inputs at 100 mV common mode, code 0, tt, 4 ns, sampler R, bisection to 0.9 mV); removing or adding single capacitors in that netlist gave the sensitivities:

| imbalance | threshold shift |
|---|---|
| 0.24 fF more clock coupling on o1 than on o2 | 7 mV |
| 0.5 fF extra from o2 to ground | 3.4 mV |
| 0.78 fF more coupling from d1 than from d2 to vdd | 3.4 mV |
| 0.27 fF more coupling from o1 than from o2 to vss | 2.6 mV |

The causes and what was changed, in order:

| layout | d1, d2 to tail (fF) | o1, o2 to ckb (fF) | threshold (mV) |
|---|---|---|---|
| tail switch under the input pair, one track row per net | 6.14, 7.34 | 1.45, 1.04 | 28 (bench) |
| tail fingers beyond the pair ends, drains facing drains, inp and inn shielded from d1 and d2 | 4.99, 4.77 | 2.51, 2.24 | -23.2 |
| each latch PMOS pair on its own side, o1 and o2 on one track row where they can share it | 4.99, 4.77 | 2.46, 2.22 | -13.8 |
| clock track below the latch gates, d1 and d2 tracks between empty rows | 5.06, 4.20 | 1.54, 1.50 | -3.5 |
| stubs of d2 and o2 run on past their tracks to the length of those of d1 and o1 | 5.03, 4.49 | 1.54, 1.52 | -0.5 to +0.4 |

- Under the pair, the tail switch's stubs met the drain stubs, so d1 and d2 had to sit on one side of the tail track, and every d2 stub ran beside tail for longer.
- In the ABBA order with sources outside, three of the four d2 drain strips faced a tail strip of the next finger. Each finger is now turned so that a drain strip faces a drain strip or its own source.
- The inn track lay between inp and the d1/d2 track, so each reset of d1 and d2 kicked inn harder than inp, and the samplers disturbed each other. A vdd track now separates the inputs from d1 and d2.
- Where two nets of a pair take adjacent track rows, the stubs of the upper one are shorter by one row and run less far beside their neighbours. The stubs of d2 and o2 now continue 0.66 um past their track.

With the last layout the bench gives 3.4 mV at code 0 at tt, including the kick of the other sampler. The script's comments name these choices where they are made.

## Redrawn cell

The redrawn cell (sampler_pair layout) showed the same sensitivity. Its threshold at code 0 at ss (sampler bench, `trim_zero_mv`, the worse of R and F) moved as follows:

| layout | d1, d2 (fF) | o1, o2 (fF) | threshold at ss (mV) |
|---|---|---|---|
| first redraw | 10.93, 10.99 | 6.23, 5.86 | 14.2 |
| latch cross in the gap, tail spines past both d buses, strips in local interconnect | 7.73, 7.77 | 5.20, 5.02 | 9.0 |
| inp and inn gate bars across the full row, clock stub under inp | 7.81, 7.83 | 5.22, 4.99 | 4.9 |
| supply straps on metal3 at the outer edge | 7.80, 7.83 | 5.16, 5.07 | 6.3 |
| tail shapes under both gate bars, longer clock stub | 7.80, 7.83 | 5.16, 5.07 | 6.1 |
| vss shield between the samplers | 7.83, 7.87 | 5.17, 5.13 | 4.3 |

- The pair's gate bars are above (inn) and below (inp) the pair, so the inputs cannot be mirror images. The tail switch's gate bar lay 0.31 um above the inn bar, so each clock edge kicked inn harder than inp (0.46 fF against 0.13 fF) and the tail did the same (0.65 against 0.37 fF). A clock stub under the inp bar and tail shapes under both bars bring both to within 0.04 fF.
- The vdd strap ran on metal2 0.18 um beside the drop of o1 into the first inverter, with no strap beside o2, and gave o1 0.4 fF more to vdd. The straps moved to metal3 at the outer edge.
- R's o2 and d2 face F's o2 and d2 across the gap between the samplers (0.105 and 0.063 fF). The reset of one sampler falls on the decision of the other, so this coupling acts like a clock on one side only. A vss line on metal2 between the samplers removes it.

With these the remaining imbalance of single couplings of d1, d2, o1 and o2 is below 0.05 fF, yet the threshold still sits at 4.3 mV at ss, 4.8 mV at tt and 5.5 mV at ff. Its cause has not been found. The asymmetric output stage (a1 and q cross the axis on other tracks than a2 and qb) is the next suspect.
