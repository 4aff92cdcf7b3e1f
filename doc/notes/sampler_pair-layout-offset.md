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
