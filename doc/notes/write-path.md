# Write path: ser2, ser8, predrv and drv

The write path turns an 8-bit word at 250 MHz into 2 Gb/s NRZ on the pad. ser8 is a tree of seven ser2 stages, predrv makes the two driver gates on 1.8 V, and drv is an NMOS-over-NMOS push-pull on the 0.4 V vddq. The same ser8 serves the strobe-gate enable, and drv is used three times (DQ, DQS_t, DQS_c). oe_dq and oe_dqs reach their predrivers through oe_retime, so each driver is on over the bits of the word that its enable came with.

## ser2

Both inputs are taken at the rising edge of ck. d0 goes through a latch that is open while ck is low and d1 through a master-slave flop. Two transmission gates select the latch while ck is high and the slave while ck is low, so d0 leaves first. Each transmission gate is fed by a 1.5/4.5 um inverter, which also closes its own loop, and q has no inverter of its own. Clock-to-q is therefore one transmission-gate switching delay, and it does not depend on the data history (see ser2-mux.md).

| port | direction | load or drive |
|---|---|---|
| d0 | in | 4.2 fF |
| d1 | in | 2.0 fF |
| ck | in | 11.0 fF, 2 fF of it wire |
| ckb | in | 12.5 fF, 2 fF of it wire |
| q | out | 1.5/4.5 um inverter through a 1.5/4.5 um transmission gate |
| vdd, vss | supply | |

Pin loads are the charge drawn through each pin over one edge, divided by vdd, at tt.

Timing with predrv and 3 fF on q, ck at 1 GHz with 50 ps edges through 50 ohm, data with 100 ps edges through 200 ohm. Times are taken at vdd/2 on the pins. Setup is the latest data arrival before the rising edge at which clock-to-q grows by no more than 10%. The hold figure is the earliest change that leaves the value already taken undisturbed at q, within 10% of vdd. It is negative, so the data may change that long before the edge and the window lies wholly before it.

| figure | tt | ss | ff |
|---|---|---|---|
| ck rising to q rising, ps | 43.5 | 48.4 | 38.8 |
| ck rising to q falling, ps | 38.6 | 51.0 | 30.5 |
| ck falling to q rising, ps | 43.3 | 48.2 | 38.7 |
| ck falling to q falling, ps | 39.0 | 51.6 | 30.8 |
| d0 setup, worse edge, ps | 176 | 208 | 152 |
| d0 hold, ps | -88 | -128 | -72 |
| d1 setup, worse edge, ps | 136 | 160 | 120 |
| d1 hold, ps | -96 | -136 | -72 |

These figures come from a scratch deck with the kit loaded directly, because no bench is declared for ser2 alone.

## ser8

Four first-level stages run on ck250, two on ck500 and one on ck1g. The pairing puts d0..d7 in order at q:

| stage | clock | d0 input | d1 input | q |
|---|---|---|---|---|
| Xa | ck250 | d0 | d4 | qa |
| Xb | ck250 | d2 | d6 | qb |
| Xc | ck250 | d1 | d5 | qc |
| Xd | ck250 | d3 | d7 | qd |
| Xe | ck500 | qa | qb | qe |
| Xf | ck500 | qc | qd | qf |
| Xg | ck1g | qe | qf | q |

Each clock rises in the middle of the bits of the level before it. One set of phases serves all three corners:

| clock | period | rising 50% crossing | duty cycle |
|---|---|---|---|
| ck250 | 4 ns | 0 | 50% |
| ck500 | 2 ns | 1.05 ns | 50% |
| ck1g | 1 ns | 1.60 ns | 50% |

The complements fall at the same instants. At ss the last stage gets about 500 ps of setup against the 208 ps it needs, and the second level about 1 ns. Bit 0 of a word starts at q 1.60 ns plus one clock-to-q after the ck250 edge that takes the word. Every edge at q is launched by ck1g, so the duty-cycle error at q comes from ck1g and the last stage alone.

Pin loads are the sums of the stage loads and the ser8 wire loads.

| port | load |
|---|---|
| d0, d1, d2, d3 | 4.2 fF |
| d4, d5, d6, d7 | 2.0 fF |
| ck250, ck250b | 50 fF, 56 fF |
| ck500, ck500b | 25 fF, 28 fF |
| ck1g, ck1gb | 12.5 fF, 14 fF |

## oe_retime

Three ser2 stages with tied inputs, on ck250, ck500 and ck1g, the clocks of the ser8 branch Xa, Xe, Xg. Each stage passes the level that it took at its own clock's rising edge, so the enable is taken at the ck250 edge that takes its word and leaves on the ck1g edge of that word's bit 0, 1.6 ns later, through the same clock-to-q as the data. One copy drives the DQ predriver and one the two strobe predrivers. The drivers turn on and off 34 to 103 ps after the bit boundaries at their gates over the three corners (driver deck of the block runs, doc/model_parameters.rst).

## predrv

d is split into d_inv (inverter) and d_pass (an always-on transmission gate of equal delay). Each half is a NOR with oe_inv followed by two inverters, about 3x per stage into the driver gate, so pu = d AND oe and pd = (NOT d) AND oe. oe low holds both gates low. The middle inverter is 3:1 and the last 2:1 in P/N, so each gate turns off before the other turns on (see predrv-turnoff.md).

| port | direction | load or drive |
|---|---|---|
| d | in | 11.2 fF |
| oe | in | 1.6 fF |
| pu, pd | out | 4/8 um inverter, 3 fF of wire |

## drv

The pull-up is a 25.3 um NMOS from vddq to pad and the pull-down a 22 um NMOS from pad to vss, both nfet_01v8 with the body at vss, 11 fingers each. The pull-up is wider because its Vgs is vdd less the pad voltage and its source sits above the body.

## Results

Measured by the drv and ser8 benches, schematic with junction areas and wire loads. On-resistance is taken with the pad held at vddq/2. The pad capacitance is measured at 10 MHz with the driver off and the pad at vddq/2, and contains the junctions, the gate overlap and 4 fF of wire. Leakage is the largest pad current over a sweep of the pad from 0 to vddq with the driver off.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| ron_pu_ohm | drv | 48.5 | 71.4 | 35.1 |
| ron_pd_ohm | drv | 47.3 | 69.0 | 35.0 |
| mismatch_pct | drv | 2.4 | 3.5 | 0.1 |
| cpad_off_ff | drv | 34.8 | 38.1 | 31.7 |
| leak_hiz_na | drv | 0.0027 | 0.36 | 0.0009 |
| d to pu rising (turn-on), ps | drv | 201.4 | 255.3 | 160.8 |
| d to pu falling (turn-off), ps | drv | 193.1 | 237.6 | 162.1 |
| d to pd rising (turn-on), ps | drv | 203.4 | 254.3 | 165.1 |
| d to pd falling (turn-off), ps | drv | 192.0 | 242.4 | 156.7 |
| errors | ser8 | 0 | 0 | 0 |
| bits | ser8 | 64 | 64 | 64 |
| tcq_ps (ck1g rising to q rising) | ser8 | 35.7 | 39.6 | 31.1 |
| dcd_ps | ser8 | 2.6 | 3.7 | 4.6 |
| tpad_ps (q to pad) | ser8 | 289 | 384 | 214 |
| latency_ps (ck250 edge to bit 0 at q) | ser8 | 1636 | 1640 | 1632 |

The ser8 bench drives the words through 200 ohm with 100 ps edges, 2 ns after the ck250 edges, and loads the driver with the channel and a pad at each end. It reads each of the 64 PRBS7 bits by its index at the middle of its UI, at q against vdd/2 and at the near pad against vddq/2. dcd_ps is half the difference between the mean high and the mean low time of q over four periods of 1010, which is the shift of an edge from a 50% grid.

The skew between the two gates at ff is 4 to 5 ps and turn-off still leads turn-on there, by 3 to 4 ps. At ss the on-resistance is about 70 ohm, a time constant of about 85 ps into 1.2 pF.
