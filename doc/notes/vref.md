# vref

vref is a ladder of six equal res_high_po units (W=2, L=2.9, about 670 ohm each with their heads) from vddq to vss. The middle node is vref and the taps two units up and two units down are bias_hi and bias_lo, so the taps sit vddq/6 either side of vref. The ladder is symmetric about vref, so the heads, the corner and the temperature cancel in vref, and a tap current of one sign on bias_hi and the opposite sign on bias_lo leaves vref alone.

vref carries two 25x25 um cap_mim_m3_1 (about 2.5 pF). Each tap carries one 22x22 um unit (about 1 pF). A larger tap capacitor held the taps better during a burst but slowed their recovery after it (strx-idle-settling.md).

## Ports

| port | direction | function | load or drive |
|---|---|---|---|
| vref | out | vddq/2 for the dqdly ref input | 1 kohm source, 2.7 pF to vss at tt |
| bias_hi | out | idle-bias tap for DQS_t | about 450 ohm to the strobe current, 1 pF |
| bias_lo | out | idle-bias tap for DQS_c | as bias_hi |
| vddq | supply | interposer supply, ladder current only | |
| vss | supply | ground | |

## Results

From the vref bench: the cell with a PMOS gate (W=20) on vref as the dqdly input and the strx cell on the taps, whose legs are driven through the channel by the memory-die driver (16 cycles at 1 GHz after a 2 ns preamble).

| figure | tt | ss | ff |
|---|---|---|---|
| vref (mV) | 200.0 | 190.0 | 210.0 |
| vref - vddq/2 at rest (mV) | 0.000 | 0.001 | 0.000 |
| bias_hi - vref, vref - bias_lo (mV) | 66.7 | 63.3 | 70.0 |
| ladder current (uA) | 99 | 80 | 124 |
| capacitance at vref, 1 GHz (pF) | 2.70 | 2.97 | 2.46 |
| tap droop in the burst (mV) | 47 | 44 | 50 |
| vref dip in and after the burst (mV) | 2.4 | 2.8 | 2.2 |

The ladder current is 124 uA at ff, where the resistors are low and cold. The dip of vref under a burst is explained in vref-burst-disturbance.md.
