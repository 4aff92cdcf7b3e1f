# dline: span and step targets with 48 units

The span at ss is about 2.07 times the span at ff. The MIM capacitance alone is about 1.5 times larger at ss, mostly because the perimeter term of the kit model swings from 0.03 to 0.35 fF/um between cap low and cap high, and the transistors add the rest. A 440 ps span at ff therefore needs about 910 ps at ss, a mean step of 19 ps over the 48 steps. The largest step then stays under 23 ps only if no step is more than about 20% above the mean.

We use 48 units, six on each of the eight loaded nodes. Fewer units would raise the ss step, and more units a node would exceed the settling limit at ss (see dline-first-edge.md). The delay bench gives a span of 448 ps at ff and a largest step of 22.9 ps at ss, with the smallest step at 13.9 ps.

Larger units keep the perimeter share, and so the ratio, smaller. With 3 um units a test chain gave a ratio of 2.13, with 2 um units 2.28 and with 1.4 um units 2.47.
