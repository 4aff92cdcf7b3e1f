# gate

gate passes the strobe while the enable is set. en enters a latch that is transparent while ck is low and holds while ck is high, and out is ck and the latched enable. The clock path is four inverters and a transmission gate (MON, MOP) whose gates are the storage node s and sb = nand(s, rstn). When the gate is off, MPD holds out low.

The latch window is t = nor(ck, ckd), where ckd is the clock at the transmission gate. t falls as soon as ck rises and rises only after ckd has fallen, so the latch never opens while out can be high. The four inverters give the latch about 120 ps at tt to close and resolve before ckd reaches out (gate-latch-race.md). The keeper is an unclocked inverter from sk, a light copy of sb, and is a fifth of the input gate so that a write always wins at ss.

rstn low drives sb and sk high at once, so out goes low and the keeper clears s as soon as the latch is closed. While rstn is low the enable has no effect, and when it returns the latch follows en again if ck is low.

## Ports

| port | direction | function | load |
|---|---|---|---|
| ck | in | strobe from strx out | 12.4 fF |
| en | in | gate enable from ser2, 1.8 V | 3.8 fF |
| rstn | in | asynchronous clear, low active | two NAND inputs, about 10 fF (estimate) |
| out | out | gated strobe to the delay line | drives 15 fF and wire |
| vdd, vss | supply | 1.8 V core | |

## Results

From the gate bench: a 1 GHz strobe with 50 ps edges through 50 ohm, en with 50 ps edges through 200 ohm toggling every 2.0125 ns, so that its rising and falling edges each step through the strobe period in 25 ps steps (40 of each). out drives a kit inverter of about 15 fF and a small MIM for the wire. A second copy sees four strobe cycles, the postamble and the idle high, then en falling at 7 ns and rstn low from 10 to 12 ns.

| figure | tt | ss | ff |
|---|---|---|---|
| delay ck to out, mean of rise and fall (ps) | 154.8 | 196.7 | 122.9 |
| duty-cycle error (ps) | 0.4 | 2.8 | -2.1 |
| pulses under 90 % of the strobe high time | 0 | 1 | 0 |
| out stays high when en falls in idle | 1 | 1 | 1 |
| rstn clears out | 1 | 1 | 1 |
| ck input capacitance (fF) | 12.4 | 12.4 | 12.5 |

The delay is far above the 40 ps target (gate-delay.md). The one narrow pulse at ss is the residual metastable window of the latch (gate-latch-race.md).
