# dline: steps at ss and -40 C

## What was seen

At ss, 1.71 V and -40 C (res and cap high) the delay bench gives a largest step of 28.8 ps against the specification's 25 ps, and a duty error of up to 115.5 ps at the top codes (11.0 ps at ss and 125 C). The span (942 ps) and the monotone count (0 reversals) hold.

The rising-edge steps alternate. A unit on a node that idles high adds 16.3 ps on average and one on a node that idles low adds 25.8 ps, while at ss and 125 C the two are 18.0 and 21.1 ps. The falling-edge steps stay between 20 and 28 ps. Over the codes that centring uses (up to 400 ps of added delay, codes 0 to 19) the largest step is already 27.1 ps and rise and fall delay differ by up to 27.7 ps. Above code 40 the rising steps shrink to 1 to 9 ps on every other unit while the falling steps grow, because n5 and n7 no longer settle: between the two pulses of the last slot n5 rises only to 1.53 V (scratch copy of the bench).

## Cause

On a rising strobe edge the nodes that idle low are charged by the stage PMOS and those that idle high are discharged by the stage NMOS. At -40 C the ss PMOS loses much more drive than the NMOS at 1.71 V (threshold about 0.85 V against 0.50 V at 125 C), so units on the low-idle nodes add more to the rising edge. The unit sides and the 5 % of extra PMOS in the odd stages were trimmed for equal steps at ss and 125 C (dline-switch-linearity, dline-duty-drift). At the top codes the weaker pull-ups take the nodes past the settling limit of dline-first-edge.

## Fix

None small. Every unit side and stage ratio was chosen over the three locked corners together, and a retune for ss and -40 C moves them all. The miss stands in the pending list with its figure.
