# sampler_pair layout

sampler_pair is drawn by layout/sampler_pair.tcl, a Magic script that places the kit's generated devices (sky130::*_draw) and paints its own wires and contacts. `make layout` writes build/layout/sampler_pair.gds, and `make layout-plot` draws doc/plots/sampler_pair_layout.png from it. The script draws one sampler as the cell "sampler" and places it twice, R on the left and F mirrored on the right, 1 um apart.

![sampler_pair layout](plots/sampler_pair_layout.png)

## Floorplan

Each sampler is 28 um wide and has one row of devices per kind, top to bottom:

| row | devices |
|---|---|
| substrate tap | vss tap along the top edge |
| decode NMOS | NOR pull-downs of cn0..cn3 (left) and cp0..cp3 (right), the five input inverters in the middle |
| decode PMOS | series pull-ups (bit 3 as two parallel 2.4 um halves), inverter PMOS, each under the NMOS with the same gate |
| trim capacitors | groups of 1, 2, 4 and 8 units, d1 groups on the left, d2 groups mirrored on the right |
| input pair | dummy, MU2, MU1, MI1/MI2 as ABBA ABBA, MU2, MU1, dummy; n-well taps at the ends |
| tail switch | four 2.75 um fingers of MT, two beyond each end of the input pair; n-well taps |
| latch PMOS | ML1P (two 2.5 um halves) left of the axis, ML2P right of it, output-stage PMOS of side 1 left and side 2 right |
| latch NMOS | reset switches, equaliser and lvt cross-coupled NMOS in the middle, output-stage NMOS outside; substrate taps |

One n-well covers the four PMOS rows of both samplers. Between two rows lies a channel: each row sends its source and drain stubs (metal2) into the channel on one side and its gate stubs into the channel on the other. A channel holds metal3 tracks (0.34 um wide, 0.66 um pitch), and metal4 columns join the tracks of a net in different channels. Track rows and columns are chosen in the script's tables. Before drawing, the script stops on two stubs closer than 0.42 um, two track segments closer than 0.3 um, a column via on a stub via and two columns closer than 0.64 um.

## Matching

- MI1 and MI2 (four 4 um fingers each) alternate ABBA ABBA about the axis, so both have their centroid on it. Each finger is turned so that its drain strip faces a drain or its own source, never the tail of the other side.
- MU1 and MU2 (two 3.6 um halves each) repeat in the same order at both ends. Each end dummy (gate, source and drain on vdd) then faces d1 on one side and d2 on the other, and the centroids of MU1 and MU2 lie 0.5 um either side of the axis.
- The trim groups of d1 are the mirror image of those of d2, and each group's gate tap lands half a pitch from the input gates.
- ML1P and ML2P, ML1N and ML2N, the reset switches and the output stage are mirror images about the axis, with MEQ on it.
- R and F are the same cell, mirrored. inp and inn run on metal3 straight from R through the gap into F, and ck and ckb leave both cells at mirrored places on metal4, so neither clock nor input is favoured.
- Wiring is balanced for the threshold as well as for its amount: d1 and d2, and o1 and o2, have tracks with equal neighbours and stubs of equal length (see sampler_pair-layout-offset).

## Results

From `signoff run signoff/sampler_pair.toml` (KLayout deck of the kit and Magic's full rules for DRC, Magic and netgen for LVS, Magic for the capacitance-only extraction). The run ends in SIGNOFF FAIL on the row sampler_resolve alone, and the whole run with its ss bench took 94 s of CPU:

| figure | value |
|---|---|
| DRC | no violation (KLayout and Magic) |
| LVS | 164 devices and 18 ports match |
| size | 56.60 x 56.18 um |
| sampler_pair.area_um2 | 3180 |
| sampler_pair.wiring_fF | 714 |
| CPU of DRC, LVS and extraction | 12 s (7 s wall) |

Wiring capacitance of single nets in the extracted netlist (every capacitor that touches the net, coupling included, fF):

| net | fF | net | fF |
|---|---|---|---|
| inp | 15.6 | inn | 18.7 |
| ck | 13.2 | ckb | 13.2 |
| d1, d2 (each sampler) | 25.3, 25.2 | o1, o2 | 13.1, 13.0 |
| tail | 16.2 | a1, b1 | 11.4, 8.4 |
| qr, qf | 13.6, 13.6 | qb | 13.0 |

The row sampler_resolve is missed on the extracted cell (692 ps at ss against 500 ps, sampler-pair notes and sampler_pair-layout-resolve). The fault fault_layout (tests/faults/layout_cap_strap.patch) leaves out the link between the two gate straps of every trim capacitor group, so half the fingers of each group float. LVS fails on it (104 PMOS in the layout against 92 in the schematic after merging) and passes on the clean tree.
