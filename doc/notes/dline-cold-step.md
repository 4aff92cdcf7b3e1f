# dline: steps at ss and -40 C

## What was seen

At ss, 1.71 V and -40 C (res and cap high) the delay bench gave a largest step of 28.8 ps against the specification's 25 ps, and a duty error of up to 115.5 ps at the top codes (11.0 ps at ss and 125 C). The span (942 ps) and the monotone count (0 reversals) held.

The rising-edge steps alternated. A unit on a node that idles high added 16.3 ps on average and one on a node that idles low added 25.8 ps, while at ss and 125 C the two were 18.0 and 21.1 ps. The falling-edge steps stayed between 20 and 28 ps, the largest on n1. Over the codes that centring uses (up to 400 ps of added delay, codes 0 to 19) the largest step was already 27.1 ps. Above code 40 the rising steps shrank to 1 to 9 ps on every other unit while the falling steps grew, because n5 and n7 no longer settled: between the two pulses of the last slot n5 rose only to 1.53 V.

## Cause

On a rising strobe edge the nodes that idle low are charged by the stage PMOS and those that idle high are discharged by the stage NMOS, and on a falling edge the other way round. Every unit therefore adds its step through a PMOS on one of the two edges. At -40 C the ss PMOS loses much more drive than the NMOS at 1.71 V (threshold about 0.85 V against 0.50 V at 125 C), so the PMOS-driven step of every unit grows, most on the nodes that idle low, whose NMOS switches show the whole unit. The stage ratios had been set for equal steps at ss and 125 C (dline-switch-linearity, dline-duty-drift).

The mean step is not the problem. It is 19.6 ps at ss and -40 C against 19.4 ps at ss and 125 C, so the line needs a different balance between the PMOS and the NMOS, not a different span.

## Fix

Every stage PMOS (I1 to I8) is 1.2 times wider. That alone shortens the PMOS-driven steps at every corner and takes the ff span below 400 ps, so the units on n3, n5, n7 and n8, whose steps had become the smallest, are about 10 % larger in area with their switches scaled alike. The NMOS of Is goes from 13 to 14.5 um, which moves the duty error back towards zero at ss and 125 C.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | ss -40 C before | ss -40 C after |
|---|---|---|---|---|---|---|---|---|
| code0_ps | 391.3 | 389.2 | 496.4 | 496.5 | 315.4 | 311.1 | 484.3 | 479.3 |
| span_ps | 660.6 | 629.5 | 929.0 | 890.1 | 448.2 | 417.9 | 942.2 | 949.8 |
| step_max_ps | 17.0 | 14.7 | 22.9 | 21.5 | 12.0 | 10.2 | 28.8 | 23.8 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dcd_max_ps | 11.1 | 13.0 | 11.0 | 27.4 | 11.1 | 15.8 | 115.5 | 57.2 |
| first_width_min_ps | 498 | 499 | 397 | 403 | 501 | 503 | 495 | 488 |

Runs: `signoff sim signoff/aargate.toml delay --corner tt|ss|ff --out build/signoff/delay_CORNER` and `signoff sim benches/crossed.toml delay --corner ss_cold --out build/crossed/delay_ss_cold`, schematic. The other crossed corners hold as well (span 489, 644 and 600 ps, largest step 11.5, 15.2 and 14.9 ps at ff_hot_low, ss_rc_low and ff_rc_high).

The fix costs span margin and duty error. The ff span keeps 18 ps over the specification's 400 ps, 22 ps less than before. The duty error grows at the top codes at ss (27.4 ps at code 48), while over the codes that centring uses at ss (up to code 20) rise and fall differ by at most 9.0 ps. The model bench on the new line met every row at tt and ff (`signoff sim signoff/aargate.toml model --corner tt|ff`): centre error 35.8 and 29.4 ps, read margin 0.798 and 0.841 UI, read errors 0, and at ff the centring run ends at code 45 of 48.

## Attempts

No change had been made for this miss before. Attempts 1 and 2 were run on copies of the decks that `signoff sim` wrote, with the dline netlist edited, one ngspice run at a time.

1. Every stage PMOS 1.2 times wider, nothing else. Largest step 23.6 ps at ss and -40 C and 21.4 ps at ss, but the ff span fell to 395.9 ps, below the specification's 400 ps. With 1.35 times the PMOS the step was 21.9 ps and the span 367.4 ps. Not kept.
2. PMOS 1.2 times wider, the unit areas retrimmed node by node (0.905 to 1.1 times) for equal steps at ss and -40 C, and 7 % more unit area overall. Largest step 23.4 ps at ss and -40 C and 21.4 ps at ss, ff span 421.4 ps. The duty error at code 48 rose to 42.5 ps at ss, because units of unequal size on the two kinds of node no longer cancel when the PMOS to NMOS balance moves with temperature. Not kept.
3. PMOS 1.2 times wider, units on n3, n5, n7 and n8 about 10 % larger and Is NMOS 14.5 um, the figures above. Kept in xschem/dline.sch.
