# dline: duty error over the codes

The stages alternate rising and falling outputs, so their rise and fall differences cancel in pairs, and so do those of the units on neighbouring nodes. Two stages break the pattern. I1 is driven by the sharp strobe edge, while every other stage sees a loaded node, and Is sees the slowest edge of the chain.

I1 pulls n1 down much faster than it pulls it up, so each unit on n1 adds about 3.4 ps more to the falling than to the rising edge at tt, about 20 ps over its six units. More PMOS in I1 removes this at tt but not at ss, where the top codes amplify any imbalance of the early nodes (see dline-first-edge.md). Raising the I1 PMOS from 4.95 to 5.45 um moved the error at code 48 from -10.5 to +6 ps at tt but from -2 to +61 ps at ss.

The settings were chosen on all three corners together:

- I1 4.95/2.2, which centres the top codes at ss.
- 5% more PMOS in the odd stages, which drive the nodes that idle high.
- Is 38.4/13, whose ratio shifts the whole curve at every corner by about the same amount.

The code-0 error of I1 is -6.5, +1.4 and -9.3 ps and that of Is +2.9, +9.6 and +0.4 ps at tt, ss and ff. Both move the same way with the corner, so the code-0 error alone spans about 11 ps between ss and ff. With the slope over the codes that is left, the duty error of out and outb stays within 11.1 ps at every corner and code, 1 ps over our target. A least-squares fit over the I1, odd-stage, Is and unit-size settings found no setting below about 10.5 ps.
