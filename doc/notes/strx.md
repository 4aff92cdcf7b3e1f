# strx

strx turns the DQS_t and DQS_c pads into a 1.8 V strobe. It holds two identical self-biased PMOS-input amplifiers with their inputs swapped. Each is a Bazes-style mirror amplifier whose tail PMOS (W=28) takes its gate from the amplifier's own mirror node, so it needs no bias input. Amplifier A feeds out through one inverter and amplifier B through two, and both drive out. Each edge of out thus combines the fast pull-up edge of one amplifier with the slow mirror edge of the other, which keeps the duty cycle within 3 ps over the corners (strx-duty-cycle.md).

The idle bias is a res_high_po of W=1, L=5 from each pad to its tap, 2.0 kohm at tt (2.4 kohm at ss, 1.7 kohm at ff). While the memory die leaves the strobe at high impedance, the resistors pull inp to bias_hi and inn to bias_lo, so the idle reads high with about 130 mV to spare.

## Ports

| port | direction | function | load |
|---|---|---|---|
| inp | in | DQS_t pad | 17.5 fF at idle besides its 2 kohm bias resistor |
| inn | in | DQS_c pad | as inp |
| out | out | strobe, high when inp > inn | drives the gate ck input (15.2 fF) |
| bias_hi | in | idle-bias tap from vref | 2 kohm to inp |
| bias_lo | in | idle-bias tap from vref | 2 kohm to inn |
| vdd, vss | supply | 1.8 V core | about 420 uA at tt (scratch run) |

The inp capacitance comes from a scratch AC run at 1 GHz with the taps held at their idle levels.

## Results

From the strx bench, runs of `signoff sim signoff/aargate.toml strx --corner tt|ss|ff` on the schematic: the memory-die driver of benches/memdrv.sp on each leg, the channel model of benches/channel.sp with a pad at each end, the real vref cell on the taps and the real gate cell, with its lvl flop, on out. The flop's input added about 2.8 fF to out and 2.4 to 4.7 ps to the delay. The strobe idles at high impedance, drives a 2 ns preamble, 16 cycles at 1 GHz and a low postamble, and returns to high impedance at 24 ns. Delays are the mean over burst edges 4 to 13, from the crossing of inp and inn to out at vdd/2.

| figure | tt | ss | ff |
|---|---|---|---|
| delay, out rising (ps) | 153.0 | 197.5 | 114.3 |
| delay, out falling (ps) | 149.4 | 196.3 | 111.8 |
| duty-cycle error (ps) | 3.6 | 1.2 | 2.5 |
| idle difference (mV) | 133.2 | 126.1 | 140.0 |
| return to within 10 mV of idle (ns) | 16.4 | 19.8 | 13.5 |
| out during idle (V) | 1.80 | 1.71 | 1.89 |

The delay is well above the 60 ps and 80 ps targets (strx-delay.md), and the return to idle is above 10 ns (strx-idle-settling.md).
