# Memory driver edges on the open line

The memory driver is meant to give edges of about 50 ps at its pad while it drives the channel with its pads. With a 48 ohm driver this cannot happen, because the load is about 1.6 pF (see channel_capacitance.md). An ideal 1 ps step behind 48 ohm already gives 20 to 80% times of 132 ps at the near pad and 106 ps at the far pad of the open line.

The first driver had large final pre-driver inverters, and its pad edge into 50 ohm was 27 ps. On the open line that bought little, 118 ps at the far end against the 131 ps of the final driver. We made those inverters smaller, so the edge into a 50 ohm load to vddq/2 is 45 ps rising and 49 ps falling at tt (`term_rise_ps`, `term_fall_ps` in the `memdie` bench). Into the open line, the far end then rises in 131 ps and the near pad in 150 ps.

With equal final inverters the far end was 12.8 ps later on rising edges than on falling ones. The NMOS pull-up is a follower and needs its gate a threshold above the pad, so its gate driver was made wider (2.2 um against 1.9 um). The skew is 0.5 ps at tt, 5.9 ps at ss and -6.0 ps at ff.

At ss the driver is slow, as kit transistors are at 125 C and 1.71 V. Each side has 74 ohm and the far-end edges take 200 ps. At ff it is 34 ohm and 91 ps. The driver has no calibration, so these follow the process.
