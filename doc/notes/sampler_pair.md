# sampler_pair: read samplers with offset trim

sampler_pair holds the two read samplers. Each is a PMOS-input StrongARM with a NOR output latch and a capacitive offset trim on its integrating nodes. Sampler R is clocked by ckb and decides when ck rises, sampler F is clocked by ck and decides when ck falls, so F sits in its evaluate phase while ck idles low. The schematic has 164 MOSFETs. It carries no wire loads: the extracted layout supplies the wiring (sampler_pair layout).

## Ports

| port | direction | function | load it presents |
|---|---|---|---|
| inp, inn | in | dqdly outputs, common mode about 90 mV | 46 fF each at tt, one sampler evaluating |
| ck, ckb | in | complementary strobe pair from the delay line | 19.1 fF and 19.2 fF at tt, 19.4 fF at most |
| trim_r0 to trim_r4 | in | sampler R trim, trim_r4 the sign (1 = negative code), trim_r0 the LSB | static |
| trim_f0 to trim_f4 | in | sampler F trim, same coding | static |
| qr, qf | out | 1 when inp > inn at the decision, held until the next decision of the same sampler | drives about 10 fF plus wire |
| vdd, vss | supply | 1.8 V core | |

The load figures are from the schematic with the wire estimates it then had (2 fF on each clock, 3 fF on each input). The clock figure is the charge drawn over one edge divided by vdd, and the extracted cell draws 26.6 fF on ck and 26.9 fF on ckb at tt (Results). The input figure is from an AC probe at 100 MHz with the clocks static, one sampler evaluating and the other in reset; the extracted wiring adds 8.1 fF to inp and 7.9 fF to inn, both samplers together.

## Design

The core of each sampler is a PMOS tail switch (W=11), a PMOS input pair (W=16, four fingers), a cross-coupled PMOS pair (W=5) fed from the integrating nodes d1 and d2, and a cross-coupled lvt NMOS pair (W=1). All four internal nodes reset to vss. d1 and d2 reset through W=1 switches and the outputs o1 and o2 through W=0.6 switches, so the integrating nodes always discharge first. An equalizer shorts o1 and o2 during reset.

Two dummy PMOS per sampler (0.45 of the pair width, gate to one input, source and drain on the opposite integrating node) cancel most of the differential charge that a sampler pushes into the shared inputs when it resets. That reset falls exactly on the decision of the other sampler.

The outputs go through isolation inverters (a1, a2, NMOS-heavy) and a second pair (b1, b2, PMOS-heavy) into the NOR latch. q is also set directly by a PMOS gated by a2, so it rises in two gate delays and falls in three. The NOR latch NMOS on the feedback input are 0.42 um keepers that lose to both drivers.

The trim capacitors are PMOS gate capacitors, gate on d1 or d2 and source and drain on an enable. An enabled group is inverted through the whole integration (d below vdd - |Vtp|), a disabled one is depleted. The unit is 0.44 x 0.35 um. Averaged over d from 0 to 0.9 V at tt it is 1.18 fF enabled and 0.27 fF disabled, and one step is about 4.2 mV at tt on the extracted cell. The unit is long rather than wide because the overlap capacitance, which loads d1 and d2 at every code, grows with W and not with L. A 0.15 um unit gave too little range once the wiring of the drawn cell was added (sampler_pair-trim-range). A MIM capacitor of the kit is at least 2.8 fF, so MOS capacitors are used. Groups of 1, 2, 4 and 8 units sit on d2 for positive codes and on d1 for negative codes. The decode is one inverter per trim input and one NOR per group (cn = sign and magnitude bit, cp = not sign and magnitude bit). The NOR pull-up width grows with the bit weight (0.84, 1.2, 2.4 and 4.8 um) so every group draws its channel charge within the integration time.

In the layout the input pairs with their kickback devices, the latch cores and the trim arrays (15 units per side, d1 groups mirrored onto d2 groups) are matched, and R and F are mirror copies (sampler_pair layout).

## Results

Bench sampler, schematic with the 0.15 um trim unit, junction areas and the former wire estimates, clocks from 50 ohm with 40 ps edges, inputs through 1 kohm and 15 fF per side at 100 mV common mode, outputs loaded with a kit inverter and 5 fF. The resolve time runs from the clock edge at 50 % to q at 90 % of vdd (10 % for a falling q), for +-20 mV at code 0, worst of both samplers and both signs. The thresholds come from a successive-approximation search in the bench at every code from -15 to +15 on both samplers at once (0.06 mV resolution).

| figure | tt | ss | ff |
|---|---|---|---|
| resolve_ps | 311 | 376 | 247 |
| trim_pos_mv (threshold at +15) | 46.1 | 47.1 | 50.0 |
| trim_neg_mv (threshold at -15) | -46.5 | -47.1 | -50.3 |
| trim_step_max_mv | 3.35 | 3.54 | 3.85 |
| trim_lsb_mv (mean) | 3.09 | 3.14 | 3.34 |
| threshold at code 0 (mV) | 0.12 | 0.14 | 0.12 |
| ck_cap_ff, ckb_cap_ff | 19.1, 19.2 | 19.3, 19.4 | 19.2, 19.3 |

The same bench on the extracted layout with the 0.15 um unit (`signoff sim signoff/sampler_pair.toml sampler --corner tt`, `ss` and `ff`), for the first and the redrawn layout (sampler_pair layout):

| figure | tt first | tt redrawn | ss first | ss redrawn | ff redrawn |
|---|---|---|---|---|---|
| resolve_ps | 572 | 400 | 692 | 479 | 323 |
| trim_pos_mv (threshold at +15) | 26.2 | 36.7 | not measured | 35.9 | 38.8 |
| trim_neg_mv (threshold at -15) | -16.8 | -28.0 | not measured | -27.8 | -31.3 |
| trim_step_max_mv | 5.82 | 3.94 | not measured | 3.63 | 3.59 |
| trim_lsb_mv (mean) | 1.43 | 2.16 | not measured | 2.13 | 2.34 |
| threshold at code 0 (mV) | 3.44 | 4.76 | not measured | 4.26 | 5.51 |
| ck_cap_ff, ckb_cap_ff | 32.6, 32.6 | 26.7, 27.0 | 32.8, 33.0 | 27.0, 27.1 | 26.9, 27.1 |

The first layout nearly doubled the resolve time and missed the 500 ps at ss (sampler_pair layout: resolve time of the extracted cell). The redrawn layout met it with 21 ps to spare, but its wiring diluted the trim to about two thirds of the schematic's step, and the trim reached only about 32 mV either side of code 0. The threshold at code 0 sat 4 to 6 mV from zero (sampler_pair layout: offset from unbalanced wiring).

The cell as it is now drawn, with the 0.35 um unit, on the extracted layout (`signoff sim signoff/aargate.toml sampler --corner tt`, `ss` and `ff`):

| figure | tt | ss | ff |
|---|---|---|---|
| resolve_ps | 402 | 481 | 328 |
| trim_pos_mv (threshold at +15) | 65.3 | 60.9 | 67.0 |
| trim_neg_mv (threshold at -15) | -59.6 | -55.4 | -61.9 |
| threshold at code 0 (mV) | 3.50 | 2.80 | 3.29 |
| trim_step_max_mv | 5.34 | 5.94 | 6.25 |
| trim_lsb_mv (mean) | 4.16 | 3.88 | 4.30 |
| ck_cap_ff, ckb_cap_ff | 26.6, 26.9 | 27.0, 27.0 | 26.8, 27.1 |

The trim now reaches at least 58 mV either side of code 0 at every corner (sampler_pair layout), and the resolve time at ss grows by 2 ps. The clock load of 27 fF is above the 20 fF for which the tail switch was sized.

The specification's resolve limit is 500 ps at ss. Our own target of 350 ps at ss is missed by 26 ps (see sampler_pair-resolve). A run takes about 90 s of CPU.

## Limits and open points

- A decision still shifts the next threshold of the same or the other sampler by up to about 0.3 mV (ramp tests, all corners). The bench thresholds carry this, so single steps scatter by a few tenths of a mV.
- The largest trim steps are at ff (6.25 mV on the extracted cell against 7 mV), because the trim is most sensitive there. Steps are larger near code 0 and where bit 0 switches, and the trim compresses towards the top codes.
- No mismatch run was made on this block alone. By area, the input pair alone gives about 4.8 mV sigma.
