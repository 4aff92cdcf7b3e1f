# sampler_pair layout: resolve time of the extracted cell

The first drawn sampler_pair resolved in 692 ps at ss and 572 ps at tt (sampler bench, `signoff sim signoff/sampler_pair.toml sampler --corner ss`), against 376 ps and 311 ps on the schematic and the specification's 500 ps at ss. The row sampler_resolve was missed.

## Cause

The first layout was a row-and-channel plan: every device a separate island, every net on metal2 stubs, metal3 tracks across the cell and metal4 columns. The wiring added 25 fF to each of d1 and d2, 13 fF to o1 and o2, 8 to 11 fF to each of a and b, and 13 fF to q and qb, where the schematic had estimated 1.5 fF on d1 and d2, 2 fF on q and nothing on the others. A static run of that extracted netlist at ss (sampler R, +20 mV, ck rising edge to qr at 90 %) showed where the time went. Each line removes the wiring capacitors of one group of nets:

| wiring | resolve (ps) |
|---|---|
| all of it | 674 |
| none | 366 |
| all but d1, d2 | 584 |
| all but o1, o2 | 543 |
| all but a1, a2, b1, b2 | 540 |
| all but q, qb, xs1, xs2 | 586 |
| all but tail | 671 |

The capacitance was spread over many neighbours, so wider track spacing did not help (683 ps with a 1 um pitch in the four lower channels). The output stage crossed the 7 um latch channel for every PMOS-NMOS connection, the output latch was split left and right, and the input pair as separate fingers doubled the drain strips on d1 and d2. The wiring also halved the trim step (1.43 mV at tt against 3.09 mV) and raised the clock load from 19 to 33 fF.

## Fix

The cell was redrawn from the dynamic nodes outwards (sampler_pair layout): the input pair in shared diffusion with the tail switch above it and the trim groups beside it, the latch as two columns with the reset switches beneath, the output stage as inverter and NOR columns with both latch halves at the axis, and the strips of d1, d2 and o1 in local interconnect. The extracted wiring fell from 714 to 301 fF for the whole cell, d1 to 7.8 fF, o1 to 5.2 fF, a1 to 3.5 fF and q to 4.3 fF. The sampler bench gives 479 ps at ss, 400 ps at tt and 323 ps at ff, so the row is met.

## Still open

Our own target of 450 ps at ss is missed by 29 ps. Runs on a copy of the extracted netlist at ss (deck and stimulus of the sampler bench, run by ngspice, no change to the layout) show where the rest goes:

| change to the extracted netlist | resolve at ss (ps) | threshold at code 0 (mV) |
|---|---|---|
| none | 479 | 4.3 |
| wiring capacitors of d1 and d2 removed | 453 | 2.2 |
| wiring capacitors of a, b, q, qb, xs removed | 429 | 4.5 |
| lvt latch NMOS ML1N and ML2N at 2 um instead of 1 um | 479 | 3.4 |
| first inverters MIA1 and MIA2 at half their width | 478 | 4.4 |
| MIA1, MIA2 and the set PMOS MDP1, MDP2 at 1.5 times their width | 460 | 3.9 |
| MIA1, MIA2, MDP1 and MDP2 at twice their width | 467 | 3.6 |

The latch itself is not the limit: neither a stronger latch NMOS nor a lighter load on o1 and o2 moves the resolve time. The output stage's wiring costs 50 ps, because q rises through the first inverter and the set PMOS of the other half (o2 to a2 to q), and a1, a2 and q are the nets that cross the axis. Wider drivers on that path gain at most 19 ps and lose again at twice the width, so no device change tried closes the gap. What remains is the wiring of a1, a2 and q (3.5 and 4.3 fF against 2.5 and 4 fF): the set PMOS of each half would have to sit next to the first inverter of the other half. Moving the first inverters next to the latch instead trades a shorter o1 for a longer a1 or q.
