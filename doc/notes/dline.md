# dline: strobe delay line

The gated read strobe passes a small input inverter (I0), fourteen equal inverter stages (I1 to I14) and an output stage that makes the pair out and outb. Each of the fourteen stage outputs carries five switched MIM units, seventy in all. A unit is a cap_mim_m3_1 whose top plate sits on the node and whose bottom plate is pulled to ground by an NMOS switch when its select is high. A 0.42 um PMOS on the same select ties the bottom plate to the node while the unit is out, so the plate never floats (see dline-floating-plate.md).

The code is thermometer: code c has sel0 to sel(c-1) high. Unit k sits on node n((k mod 14)+1), so consecutive units alternate between nodes that rise and nodes that fall with the strobe. Rising and falling edges then gain alike, and the delay can only grow with the code. The first unit on each node (sel0 to sel13) is a little larger, 2 x 2.1 um against 2 x 1.9 um, because it otherwise adds about 10% less than the later ones.

out is n14 through Is, Ia2 and Ia3. outb is n14 through Is, a transmission gate and Ib3. The split follows Is, so the gate sees a sharp edge and tracks Ia2 at every corner, and a weak cross-coupled pair (Ix1, Ix2) holds a2 and bb2 complementary.

## Ports

| port | direction | function | load |
|---|---|---|---|
| in | input | gated strobe from the gate block | 5.2 fF at tt |
| out | output | delayed strobe, same polarity as in | sampler pair ck (20 fF), demux ck (10 fF), wire |
| outb | output | complement of out, crossing with it | sampler pair ckb (20 fF), wire |
| sel0 to sel69 | input | thermometer selects, static 1.8 V logic | 1.5 to 2.0 fF each at tt |
| vdd, vss | supply | 1.8 V core | |

## Choices

- Seventy units. The span at ss is about 2.27 times the span at ff, so a 550 ps span at ff with steps under 20 ps at ss needs more than 64 units (see dline-span-step.md).
- Fourteen loaded stages with five units each. With fewer, longer stages the nodes no longer settle within a 500 ps half period at ss, and the first strobe edge of a burst comes late (see dline-first-edge.md). Each further pair of stages would add about 80 ps to the code-0 delay at tt.
- Stages 2.4/5.6 with two fingers. Their resistance with a unit gives about 18 ps a unit at ss, and the p/n ratio makes a unit on a rising node cost the same as one on a falling node. I1 is 2.35/5.6 to keep the duty error flat over the codes (see dline-duty-drift.md).
- Switch W=1 with two fingers, so the switch and unit time constant (about 11 ps at tt) stays well under the node edge and the steps stay even (see dline-switch-linearity.md).

## Results

Figures printed by the delay bench (benches/delay.sp) on the schematic, with kit inverters of 20 and 10 fF on out and 20 fF on outb plus 10 and 8 fF of wire. Delays are taken on the second pulse of each code slot, which stands for the burst.

| figure | tt | ss | ff | limit | our target |
|---|---|---|---|---|---|
| code-0 delay, mean of rise and fall (code0_ps) | 756 ps | 971 ps | 608 ps | | small |
| span (span_ps) | 857 ps | 1272 ps | 559 ps | at least 400 ps at ff | at least 550 ps |
| largest step (step_max_ps) | 14.1 ps | 19.6 ps | 9.9 ps | at most 25 ps at ss | at most 20 ps |
| smallest step | 10.3 ps | 15.6 ps | 6.2 ps | | |
| reversals | 0 | 0 | 0 | 0 | 0 |
| rise less fall, out and outb (dcd_max_ps) | 4.3 ps | 3.9 ps | 5.7 ps | | at most 10 ps |
| out and outb crossing skew (skew_max_ps) | 1.9 ps | 2.5 ps | 1.3 ps | | a few ps |
| first edge after a long low, excess (first_edge_max_ps) | 1.3 ps | 29.8 ps | 0.4 ps | | |
| worst node time constant at code 70 (tau_max_ps) | 89 ps | 123 ps | 68 ps | | under 200 ps at ss |
| worst output edge, 10-90%, code 70 (edge_max_ps) | 56 ps | 74 ps | 47 ps | | about 50 ps |
| CPU time of one run | 123 s | 133 s | 136 s | | |

The slowest edge is the rise of outb. The 20-80% edges of out and outb, taken from a short copy of the deck at code 0, are at most 36 ps at tt, 47 ps at ss and 31 ps at ff.

The first-edge excess comes from nodes that have not settled when the burst starts. At ss it stays under 2.5 ps up to code 35 and reaches 30 ps only at code 70. Centring needs roughly 200 to 350 ps of added delay, which is code 20 or less at ss.

The power drawn by dline from vdd with in toggling at 1 GHz is 2.2 mW at code 0, 3.1 mW at code 35 and 4.0 mW at code 70 (tt, from a short run outside the bench). At code 35 that is 1.5 pJ per bit at 2 Gb/s, above the 1.3 pJ/bit that the energy budget gives to the delay line and its buffers.

## Not covered

- The code-0 delay is 971 ps at ss. The relative insertion of the read path depends on it, so dqdly must be matched to this value rather than to a shorter estimate.
- The rise of outb is 74 ps (10-90%) at ss. Output devices 20% larger gained only 3 to 4 ps, so they were left as they are.
- No mismatch run was made. Duty error at the top codes at ss grows from any stage imbalance, so a mismatch run would be the next check.
- The kit model of cap_mim_m3_1 has no bottom-plate parasitic. The bottom plate (c1) faces the switch, where such a parasitic would only add to the switch junction.
