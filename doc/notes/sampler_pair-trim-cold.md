# sampler_pair: trim range at ss and -40 C

## What was seen

The sampler bench gives a trim range of +26.2 / -26.4 mV at ss, 1.71 V and -40 C (res and cap high), against the +-45 mV that the trim must span, and a largest step of 4.11 mV at ff, 1.71 V and 125 C (res and cap low), against 4 mV. The resolve time holds at every crossed corner (405 ps at ss and -40 C).

## Cause

A trim unit is a PMOS gate capacitor with its gate on the integrating node. An enabled unit adds its full capacitance only while that node stays below vdd - |Vtp|. The model gives the 0.44/0.15 um unit a threshold of 0.87 V at ss and -40 C, 0.54 V at ss and 125 C and 0.34 V at ff and 125 C (scratch operating point, |Vds| at vdd). At ss and -40 C the units leave inversion once d1 and d2 pass about 0.84 V, early in the integration, so each unit moves the threshold by about half as much. At ff and 125 C they stay inverted through the whole integration, and the steps grow by 20 % over tt.

## Fix

None small. The trim gain moves by a factor of 2.1 between these two corners, while the range and the step allow about 1.3. A trim element whose capacitance does not depend on |Vtp| over the integrating swing is needed. Note that dqdly's gain at ss and -40 C is 0.29, so the offset of dqdly reaches the samplers reduced there, but the sampler's own spread (about 4.8 mV sigma by area) is not.

## The drawn cell at the crossed corners

benches/crossed.toml now simulates the extraction of sampler_pair (0.44 x 0.35 um trim unit), as signoff/aargate.toml does. `signoff sim benches/crossed.toml sampler --corner CORNER --out build/crossed/sampler_CORNER` gave:

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| resolve_ps | 533.9 | 368.5 | 480.8 | 327.7 |
| trim_pos_mv | not measured | 78.1 | 60.9 | 67.0 |
| trim_neg_mv | not measured | -71.3 | -55.4 | -61.9 |
| trim_step_max_mv | not measured | 6.38 | 5.94 | 6.25 |

At ss and -40 C the resolve time is over the 500 ps that the lane allows, and the bench prints no trim figures ("10 searches ran to the edge of their window"). Its search takes each decision from 495 ps after the clock edge, before a 534 ps decision has settled, and near the threshold the decisions take longer still (q was still between the rails 900 ps after the edge at some codes). In a scratch copy of the deck with the integration windows 285 ps later and searches of eight decisions over +-10 mV every search ended inside its window. The thresholds at codes -15 and +15 were then -30.2 and +33.1 mV for the worse sampler, and the step alternated with bit 0 by up to 10.7 mV. The steps above 4 mV at the other three corners come with the 0.35 um unit, whose own target on the drawn cell is 7 mV (sampler_pair-trim-range).

## Attempts

1. The 0.35 um unit (sampler_pair-trim-range) on the extraction, the runs above: -30.2 / +33.1 mV at ss_cold from the scratch deck, against -26.4 / +26.2 mV with the 0.15 um unit on the schematic.
2. The samplers' input common mode at that of dqdly's output at ss_cold, 58 mV instead of the bench's 100 mV (scratch deck as above with cm = 58 mV): -37.4 / +34.8 mV, resolve 540 ps, and 4 searches still ran to the edge of their window.
3. Trim units of 0.44 x 0.5 um in a copy of the extracted netlist (device length only, wiring unchanged): about -49 / +45 mV at ss_cold with 12 searches at the edge of their window, but at ff_hot_low the largest step rose to 8.2 mV against the 7 mV target of the drawn cell.

The row stands unmet at ss_cold, about +-30 mV on the drawn cell. The trim gain moves by a factor of about 2.4 between ss_cold and ff_hot_low, so a longer unit buys the cold range with the hot step. The sampler's resolve time at ss_cold is a second miss that this run found, and the bench needs its windows after the slowest decision before it can measure the trim there.
