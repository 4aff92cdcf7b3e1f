# sampler_pair layout

sampler_pair is drawn by layout/sampler_pair.tcl, a Magic script that places the kit's generated devices (sky130::*_draw) and paints its own wires and contacts. `make layout` writes build/layout/sampler_pair.gds, and `make layout-plot` draws doc/plots/sampler_pair_layout.png from it. The script draws one sampler as the cell "sampler" and places it twice, R on the left and F mirrored on the right. The wells of their trim rows are 1.2 um apart, with a vss shield between them.

![sampler_pair layout](plots/sampler_pair_layout.png)

## Floorplan

The floorplan was planned from the dynamic nodes outwards. Every device is built from single-finger generator cells that overlap on their source and drain strips, so the kit's own devices form the shared diffusion at a 0.44 um finger pitch. d1, d2, o1, o2 and the tail are joined by local interconnect and short metal1 and metal2 inside their rows, and cross to the next row on a short metal3 spine. Side 1 (d1, o1, a1, b1, q) lies left of each sampler's axis and side 2 is its mirror image.

| rows, top to bottom | devices |
|---|---|
| trim decode, upper band | NORs of bit 3 at both ends (each 4.8 um PMOS as two 2.4 um halves), the five input inverters between them |
| trim decode, lower band | NORs of bits 0 to 2, cn on the left and cp mirrored on the right |
| trim capacitors and tail switch | 0.44 x 0.35 um units, the group of 8 in the upper row and the groups of 1, 2 and 4 in the lower row, each row packed outwards from the tail switch on d1, the d2 groups mirrored on the right; MT as four 2.75 um fingers |
| input pair | MU2, then MI1 and MI2 as AABBBBAA with a shorted dummy finger at each end, then MU1 |
| latch columns | ML1P (two 2.5 um fingers) over ML1N on the left, ML2P over ML2N on the right, one poly gate per column |
| reset switches | MR1, MR3, MEQ, MR4, MR2 under the columns, so o1 and o2 run straight down to them |
| output stage | NMOS over PMOS, one gate line between; from the axis out the set PMOS, the NOR latch half, the b and the a inverter |

Three n-wells hold the PMOS: one under the lower decode band, the trim capacitors, the tail switch, the pair and the latch PMOS, one under the upper decode band and one under the output stage. The trim rows reach 1.15 um beyond the rails on each side, and the first well is widened to match. Tap strips between the rows carry the supplies on metal1, and two metal3 straps at each sampler's outer edge join the rails of one supply. inp and inn reach both samplers on metal4 lines of equal length across the cell. ck and ckb leave each sampler on metal4 at its axis, qr and qf on metal2 beside it, all at the lower edge, and the trim inputs leave by the upper edge on metal3.

## Matching

- MI1 and MI2 have their centroids on the axis, two drain strips each, and every drain strip lies between two tail strips. The dummies share the tail strip at the ends of the row and have their gate strapped to it.
- MU2 (inn, on d1) and MU1 (inp, on d2) stand beside the pair as mirror images.
- The 15 trim units of each side hang on one poly ladder with a single contact, and the d2 ladder mirrors the d1 ladder.
- The latch columns, the reset switches and the output stage are mirror images about the axis, with MEQ on it. The latch cross runs in the gap between the columns, o1 in its upper half and o2 in its lower half.
- inp and inn cannot be mirror images, because the pair's gate bars are above and below it. Their gate bars run the full row, so every spine crosses both, and a clock stub under the inp bar and tail shapes under both bars give each input the same coupling to the clock and to the tail (sampler_pair-layout-offset).

## Results

From `signoff run signoff/sampler_pair.toml` (KLayout deck of the kit and Magic's full rules for DRC, Magic and netgen for LVS, Magic for the capacitance-only extraction), which ends in SIGNOFF PASS with the row sampler_resolve at 480.8 ps:

| figure | value |
|---|---|
| DRC | no violation (KLayout and Magic) |
| LVS | 164 devices and 18 ports match |
| size | 31.59 x 34.14 um |
| sampler_pair.area_um2 | 1078 |
| sampler_pair.wiring_fF | 317 |
| time of DRC, LVS and extraction | 21 s wall (17, 2 and 2 s, on a loaded machine) |

The 0.35 um trim unit (sampler_pair-trim-range) made the cell 1.4 um wider than with the 0.15 um unit (1007 um2, 301 fF of wiring).

Wiring capacitance of single nets in build/extracted/sampler_pair.spice, written by `signoff extract signoff/sampler_pair.toml`: the sum of every capacitor that touches the net, coupling included. Both samplers give the same figures.

| net | first layout (fF) | 0.15 um trim unit (fF) | this layout (fF) | target (fF) |
|---|---|---|---|---|
| d1, d2 | 25.3, 25.2 | 7.83, 7.87 | 8.56, 8.60 | 6 |
| o1, o2 | 13.1, 13.0 | 5.17, 5.13 | 5.17, 5.07 | 3 |
| a1, a2 | 11.4, 11.1 | 3.50, 3.45 | 3.50, 3.44 | 2.5 |
| b1, b2 | 8.4, 8.3 | 1.85, 1.88 | 1.85, 1.88 | 2.5 |
| q, qb | 13.6, 13.0 | 4.34, 4.18 | 4.34, 4.18 | 4 |
| xs1, xs2 | 2.6, 2.6 | 0.63, 0.62 | 0.63, 0.62 | |
| tail | 16.2 | 11.0 | 11.0 | |
| ck, ckb | 13.2, 13.2 | 8.04, 8.04 | 8.04, 8.04 | 8 |
| inp, inn | 15.6, 18.7 | 7.94, 7.70 | 8.10, 7.87 | |

The longer poly ladder adds 0.73 fF to d1 and d2, and the wider cell lengthens the input lines.

The sampler bench on the extracted cell (`signoff sim signoff/aargate.toml sampler --corner tt`, `ss` and `ff`), with the 0.15 um unit and with this layout. The reach is the distance of the thresholds at +15 and -15 from the threshold at code 0, for the worse sampler.

| figure | tt 0.15 um | tt 0.35 um | ss 0.15 um | ss 0.35 um | ff 0.15 um | ff 0.35 um |
|---|---|---|---|---|---|---|
| resolve_ps | 400 | 402 | 479 | 481 | 323 | 328 |
| trim_pos_mv (threshold at +15) | 36.7 | 65.3 | 35.9 | 60.9 | 38.8 | 67.0 |
| trim_neg_mv (threshold at -15) | -28.0 | -59.6 | -27.8 | -55.4 | -31.3 | -61.9 |
| trim_zero_mv (threshold at code 0) | 4.76 | 3.50 | 4.26 | 2.80 | 5.51 | 3.29 |
| reach above and below code 0 (mV) | 31.9, 32.8 | 61.8, 63.1 | 31.6, 32.1 | 58.1, 58.2 | 33.3, 36.8 | 63.7, 65.1 |
| trim_step_max_mv | 3.94 | 5.34 | 3.63 | 5.94 | 3.59 | 6.25 |
| trim_lsb_mv (mean) | 2.16 | 4.16 | 2.13 | 3.88 | 2.34 | 4.30 |
| ck_cap_ff, ckb_cap_ff | 26.7, 27.0 | 26.6, 26.9 | 27.0, 27.1 | 27.0, 27.0 | 26.9, 27.1 | 26.8, 27.1 |

The threshold at code 0 is positive in both samplers at ss (+2.8 and +2.7 mV in the bench's table of thresholds), and the reach assumes the same sign at tt and ff. With the opposite sign the smaller reach would be 56.1 mV at tt and 58.6 mV at ff. Every corner then has at least 55 mV of reach in each direction, with no step above 7 mV.

The row sampler_resolve (500 ps at ss) is met with 19 ps to spare, where the first layout missed it at 692 ps. Open points:

- The resolve time misses our own 450 ps at ss by 31 ps, and d1, d2, o1, o2, a1, a2 and q stay above their targets. The wiring of the output stage costs 50 ps of it, and no driver sizing tried closes the gap (sampler_pair-layout-resolve).
- The threshold at code 0 sits 2.8 to 3.5 mV from zero, against 1.5 mV. The causes found so far are in sampler_pair-layout-offset.
- The wiring and junctions on d1 and d2 still dilute the trim. The 0.35 um unit switches 2.5 times the capacitance of the 0.15 um unit and gives about 4 mV a step on the extracted cell, where the 0.15 um unit gave 3.1 mV on the schematic.
- Single steps scatter between about 2.5 and 6 mV around the mean in the bench's table, most at the codes where bit 0 switches. Two runs of one netlist differed by up to 0.5 mV at a code.
- ck and ckb carry 8.04 fF of wiring, 0.04 fF above the target, of which about 0.3 fF is the clock stub that balances the inputs.

The fault fault_layout (tests/faults/layout_cap_rung.patch) leaves out the poly rung that joins the trim group of four units to its ladder, so the gates of the cn2 and cp2 groups float. LVS fails on it (88 nets in the layout against 84 in the schematic) and passes on the clean tree.
