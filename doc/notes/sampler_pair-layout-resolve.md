# sampler_pair layout: resolve time of the extracted cell

The extracted sampler_pair resolves in 692 ps at ss and 572 ps at tt (sampler bench, `signoff sim signoff/sampler_pair.toml sampler --corner ss`), against 376 ps and 311 ps on the schematic and the specification's 500 ps at ss. The row sampler_resolve is therefore missed.

The wiring adds 25 fF to each of d1 and d2, 13 fF to o1 and o2, 8 to 11 fF to each of a and b, and 13 fF to q and qb, where the schematic estimated 1.5 fF on d1 and d2, 2 fF on q and nothing on the others. A static run of the extracted netlist at ss (sampler R, +20 mV, ck rising edge to qr at 90 %) shows where the time goes. Each line removes the wiring capacitors of one group of nets:

| wiring | resolve (ps) |
|---|---|
| all of it | 674 |
| none | 366 |
| all but d1, d2 | 584 |
| all but o1, o2 | 543 |
| all but a1, a2, b1, b2 | 540 |
| all but q, qb, xs1, xs2 | 586 |
| all but tail | 671 |

The capacitance is spread over many neighbours (a1 alone couples 1 to 2 fF each to vss, vdd, b1, d1, o1 and ckb), so wider track spacing does not help: a pitch of 1 um instead of 0.66 um in the four lower channels gave 683 ps. Two properties of the row-and-channel plan cost most. Every connection between a PMOS and an NMOS of the output stage crosses the 7 um latch channel, and the output latch is split left and right, so a1, a2, q and qb each cross the sampler once more (about 14 um of metal3 each). The input pair as separate fingers doubles the drain strips and drain area on d1 and d2 compared with shared diffusion.

Not yet done: an output stage drawn as compact inverter and NOR cells with local wiring, with the latch on one side so that only a2 and b2 cross, and the input pair in shared diffusion. The trim is diluted by the same capacitance (trim_lsb_mv 1.43 at tt against 3.09 on the schematic).
