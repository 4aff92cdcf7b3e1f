# dline: strobe delay line

The gated read strobe enters I1 directly and passes eight loaded inverter stages (I1 to I8) and an output stage that makes the pair out and outb. Each stage output n1 to n8 carries six switched MIM units, 48 in all. A unit is a cap_mim_m3_1 from the node to its own plate b<k>, and a switch from b<k> to the rail at which the node idles. The nodes that idle low (n2, n4, n6, n8) have NMOS switches to vss. The nodes that idle high (n1, n3, n5, n7) have PMOS switches to vdd, driven by sb<k> from a minimum inverter on sel<k>. Leakage pulls a switched-out plate to the idle level of its node, so the plate stays inside the rails without a tie to the node (see dline-floating-plate.md).

The code is thermometer: code c has sel0 to sel(c-1) high. Unit k sits on node n((k mod 8)+1), so consecutive units alternate between nodes that idle high and nodes that idle low. Rising and falling edges then gain alike, and the delay can only grow with the code.

I2 to I5 are 10.1/3.6, the odd ones with 5% more PMOS. I6 to I8 taper up to 1.33, 2 and 3.33 times that size so that n8 can drive a large Is, and their units grow with them (n7 and n8 use two MIM pieces a unit), so every unit adds about the same step. I1 is 5.95/2.2 because it sees the sharp strobe edge (see dline-duty-drift.md). Every stage PMOS is 1.2 times the width that balanced ss at 125 C, so that the steps also stay under 25 ps at ss and -40 C (see dline-cold-step.md). The first unit on each node (sel0 to sel7) has a 1.5 times wider switch, and the unit sides (2.05 to 3.8 um) were trimmed for equal steps at ss (see dline-switch-linearity.md). The units on n3, n5, n7 and n8 are about 10% larger in area than that trim, which keeps the ff span above 400 ps with the wider PMOS.

Is (38.4/14.5) sharpens n8. The chain and Is invert the strobe, so out is s through a transmission gate and Mb3, and outb is s through Ma2 and Ma3. Both are two stages from a sharp node, and the gate tracks Ma2 at every corner (see dline-output-pair.md).

## Ports

| port | direction | function | load |
|---|---|---|---|
| in | input | gated strobe from the gate block, idles low | 8.9 fF at tt |
| out | output | delayed strobe, same polarity as in | sampler pair ck (20 fF), demux ck (10 fF), wire |
| outb | output | complement of out, crossing with it | sampler pair ckb (20 fF), wire |
| sel0 to sel47 | input | thermometer selects, static 1.8 V logic | 1.1 to 6.4 fF at tt |
| vdd, vss | supply | 1.8 V core | |

The in and sel loads are charge over swing from a short run outside the bench at code 0.

## Choices

- Eight loaded stages. A stage costs about 35 ps at code 0 at tt, so the stage count sets the code-0 delay. Fewer stages with more units each do not keep every pulse at ss at the top code: six stages hold at most seven units a node, which gives about 400 ps of span at ff (see dline-code0.md and dline-first-edge.md).
- 48 units, six a node. The ss span is about 2.07 times the ff span, so a 440 ps span at ff with steps of at most 23 ps at ss needs at least 40 units (see dline-span-step.md).
- No input buffer. in drives I1, which saves about 33 ps and raises the in load from 5.2 to 8.9 fF, still below the 9 um inverter that the gate bench uses as its load.
- Switches to the idle rail instead of plate ties, about 80 ps less at code 0 (see dline-floating-plate.md).
- MIM sides of 2.05 to 3.8 um. Smaller units raise both the code-0 delay and the ss/ff span ratio (see dline-code0.md). The kit DRC minimum is 1.0 um (capm.1).

## Results

Figures printed by the delay bench (benches/delay.sp, `signoff sim signoff/aargate.toml delay --corner tt|ss|ff`) on the schematic, with kit inverters of 20 and 10 fF on out and 20 fF on outb plus 10 and 8 fF of wire, and 15 fF of wire on in. Delays are taken on the second pulse of each code slot, which stands for the burst.

| figure | tt | ss | ff | limit | our target |
|---|---|---|---|---|---|
| code-0 delay, mean of rise and fall (code0_ps) | 389 ps | 496 ps | 311 ps | | about 300 ps at tt |
| span (span_ps) | 630 ps | 890 ps | 418 ps | at least 400 ps at ff | at least 440 ps at ff |
| largest step (step_max_ps) | 14.7 ps | 21.5 ps | 10.2 ps | at most 25 ps at ss | at most 23 ps at ss |
| smallest step | 10.4 ps | 14.0 ps | 6.0 ps | | |
| reversals | 0 | 0 | 0 | 0 | 0 |
| rise less fall, out and outb (dcd_max_ps) | 13.0 ps | 27.4 ps | 15.8 ps | | at most 10 ps |
| out and outb crossing skew (skew_max_ps) | 1.6 ps | 2.8 ps | 2.6 ps | | a few ps |
| first edge after a long low, excess, every code (first_edge_max_ps) | 3.6 ps | 40.5 ps | 0.2 ps | | |
| the same up to 400 ps of added delay (first_edge_centre_ps) | 0.4 ps | 1.5 ps | 0.2 ps | | about 30 ps |
| narrowest first pulse at out (first_width_min_ps) | 499 ps | 403 ps | 503 ps | | |
| worst node time constant at code 48 (tau_max_ps) | 97 ps | 137 ps | 72 ps | | |
| worst output edge, 10-90%, code 48 (edge_max_ps) | 50 ps | 63 ps | 42 ps | | about 50 ps |

Before the PMOS were widened, the code-0 delay at tt divided into I1 41 ps, I2 to I8 260 ps, Is 26 ps, the gate 29 ps and Mb3 35 ps (out, mean of rise and fall).

On that line the power drawn from vdd with in toggling at 1 GHz was 2.1 mW at code 0, 3.7 mW at code 24 and 5.3 mW at code 48 (tt, from a short run outside the bench). At code 24 that was 1.85 pJ per bit at 2 Gb/s.

## Not covered

- The code-0 delay is 389 ps at tt, not 300 ps. The read path must match dqdly to 389 ps at tt, 496 ps at ss and 311 ps at ff. The cause and the trade against the span are in dline-code0.md.
- The duty error reaches 13 to 27 ps at the top codes, over the 10 ps target. It comes from I1 and Is, whose rise and fall balance moves with the corner (see dline-duty-drift.md), and since the cold-step fix also from the units of unequal size, which no longer cancel exactly when the PMOS to NMOS balance moves with temperature. Over the codes that centring uses, rise and fall of out differ by at most 10.2, 9.0 and 10.8 ps at tt, ss and ff.
- At code 48 at ss the first pulse of a burst leaves out 403 ps wide and n8 reaches only about 90% of the supply on it. It is not lost, and at the codes centring uses it is whole.
- The output edges reach 63 ps at ss.
- The ff span is 418 ps, inside the specification's 400 ps but under our 440 ps target, because the wider PMOS shorten every PMOS-driven step (see dline-cold-step.md).
- No mismatch run was made. At the top codes at ss the duty error amplifies any stage imbalance, and 0.5 um more PMOS in I1 moves it by about 60 ps, so a mismatch run is the next check.
- The power at code 24 is above the 1.3 pJ/bit that the energy budget gives to the delay line and its buffers.
- The kit model of cap_mim_m3_1 has no bottom-plate parasitic. The plate side (c1) faces the switch, where such a parasitic would only add to the switch junction.
- The select count is now 48. The lane bench reads it from the netlist. The binary-to-thermometer logic must follow.
