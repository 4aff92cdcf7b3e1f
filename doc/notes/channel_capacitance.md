# Channel capacitance and the write budget

The interposer ladder must lose 2 dB at 1 GHz between 50 ohm ports and keep |Z0| between 40 and 60 ohm at 1 GHz. On a 4 mm line almost all of that loss is series resistance, about 6 ohm/mm at 1 GHz. With so much R, |Z0| at 1 GHz is set mostly by R/(wC), and it only falls below 60 ohm once the victim carries about 290 fF/mm.

We chose 260 fF/mm to ground and 13 fF/mm to each neighbour, which gives |Z0| = 57.8 ohm at 1 GHz (measured by `python3 benches/channel_check.py`). The cost is capacitance:

| item | tt | ss | ff |
|---|---|---|---|
| one line, 4 mm | 1.20 pF | 1.20 pF | 1.20 pF |
| one pad | 0.20 pF | 0.23 pF | 0.17 pF |
| line with both pads | 1.60 pF | 1.66 pF | 1.54 pF |

The line and pad figures are printed by the `memdie` bench (`line_cap_ff`, `pad_cap_ff`). The ladder has no corner dependence, so only the pads move.

The write budget assumed about 1.2 pF, so a 50 ohm driver has a time constant of about 80 ps at tt rather than 60 ps, and more at ss. A line of 200 fF/mm would restore 1.2 pF but gives |Z0| of about 72 ohm at 1 GHz, outside the 40 to 60 ohm range.
