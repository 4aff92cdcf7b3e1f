# strx

strx turns the DQS_t and DQS_c pads into a 1.8 V strobe. It holds two identical self-biased PMOS-input amplifiers with their inputs swapped. Each is a Bazes-style mirror amplifier whose tail PMOS takes its gate from the amplifier's own mirror node, so it needs no bias input. The tail (W=16, L=0.35) and the mirror NMOS (3/0.15) are low-threshold devices, because with regular devices the mirror's Vgs and the tail's Vsg together need all of vdd at ss and -40 C (strx-cold-headroom.md). Amplifier A feeds out through one inverter and amplifier B through two, and both drive out. Each edge of out thus combines the fast pull-up edge of one amplifier with the slow mirror edge of the other, which keeps the duty cycle within 7 ps over the corners (strx-duty-cycle.md).

The idle bias is a res_high_po of W=1, L=5 from each pad to its tap, 2.0 kohm at tt (2.4 kohm at ss, 1.7 kohm at ff). While the memory die leaves the strobe at high impedance, the resistors pull inp to bias_hi and inn to bias_lo, so the idle reads high with about 130 mV to spare.

## Ports

| port | direction | function | load |
|---|---|---|---|
| inp | in | DQS_t pad | 17.5 fF at idle besides its 2 kohm bias resistor |
| inn | in | DQS_c pad | as inp |
| out | out | strobe, high when inp > inn | drives the gate ck input (15.2 fF) |
| bias_hi | in | idle-bias tap from vref | 2 kohm to inp |
| bias_lo | in | idle-bias tap from vref | 2 kohm to inn |
| vdd, vss | supply | 1.8 V core | about 780 uA at tt in a burst (scratch run) |

The inp capacitance comes from a scratch AC run at 1 GHz with the taps held at their idle levels, made before the tail and mirror became low-threshold devices. The input pair did not change.

## Results

From the strx bench, runs of `signoff sim signoff/aargate.toml strx --corner tt|ss|ff` on the schematic: the memory-die driver of benches/memdrv.sp on each leg, the channel model of benches/channel.sp with a pad at each end, the real vref cell on the taps and the real gate cell, with its lvl flop, on out. The strobe idles at high impedance, drives a 2 ns preamble, 16 cycles at 1 GHz and a low postamble, and returns to high impedance at 24 ns. Delays are the mean over burst edges 4 to 13, from the crossing of inp and inn to out at vdd/2.

| figure | tt | ss | ff |
|---|---|---|---|
| delay, out rising (ps) | 132.3 | 180.8 | 99.4 |
| delay, out falling (ps) | 134.8 | 185.2 | 102.1 |
| duty-cycle error (ps) | -2.5 | -4.4 | -2.7 |
| idle difference (mV) | 133.2 | 126.1 | 140.0 |
| return to within 10 mV of idle (ns) | 16.4 | 19.8 | 13.5 |
| out during idle (V) | 1.80 | 1.71 | 1.89 |

At the four crossed corners the delay is 182.7, 134.6, 181.9 and 101.3 ps and the duty-cycle error 6.4, -2.2, -4.8 and -2.6 ps at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high (`signoff sim benches/crossed.toml strx --corner CORNER`).

The delay is well above the 60 ps and 80 ps targets (strx-delay.md), and the return to idle is above 10 ns (strx-idle-settling.md).
