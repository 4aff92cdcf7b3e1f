# gate

gate passes the strobe while the enable is set. en enters a latch that is transparent while ck is low and holds while ck is high, and out is ck and the latched enable. The clock path is four inverters and a transmission gate (MON, MOP) whose gates are the storage node s and sb = nand(s, rstn). When the gate is off, MPD holds out low.

The latch window is t = nor(ck, ckd), where ckd is the clock at the transmission gate. t falls as soon as ck rises and rises only after ckd has fallen, so the latch never opens while out can be high. The four inverters give the latch about 120 ps at tt to close and resolve before ckd reaches out (gate-latch-race.md). The keeper is an unclocked inverter from sk, a light copy of sb, and is a fifth of the input gate so that a write always wins at ss.

rstn low drives sb and sk high at once, so out goes low and the keeper clears s as soon as the latch is closed. While rstn is low the enable has no effect, and when it returns the latch follows en again if ck is low.

## Strobe level at the opening

lvl is a master-slave flop that takes the level of ck on each rising edge of en, so the logic can tell an opening on a low strobe from one on the idle high (design review C1, C2). ck enters through a small inverter with a mid-rail threshold, and the master follows it while en is low. The slave passes the master while en is high and holds it while en is low. Both feedback gates are clocked, so a write never fights a keeper. The flop's clocks come from enc through two small local inverters. The first of them is the only new load on the enable path, and enc is driven by the strong MC2 stage, so the latch's own timing moves by about 2 ps (gate-lvl-clock.md).

rstn low forces the slave through its NAND, and the master too while en is high, so lvl is 0 during the reset and stays 0 after it until the next rising edge of en, whatever the level of en at release. The logic reads lvl after the read, when it has long settled, so the flop is sized for small loads rather than speed.

lvl takes the level of ck about 25 ps after en crosses mid-supply at tt and ff and about 37 ps after it at ss, known to the 25 ps step of the bench. The latch decides earlier, since en must reach s before ck rises, so an opening less than about 100 ps (ff) to 125 ps (ss) ahead of a rising strobe edge reads lvl 0 although that edge is not passed (gate-latch-race.md). Such openings lie on the training grid's ties, and the model takes both instants from the benches.

## Ports

| port | direction | function | load |
|---|---|---|---|
| ck | in | strobe from strx out | 15.2 fF |
| en | in | gate enable from ser2, 1.8 V | 3.8 fF |
| rstn | in | asynchronous clear of the latch and of lvl, low active | four NAND inputs, about 12 fF (estimate) |
| out | out | gated strobe to the delay line | drives 15 fF and wire |
| lvl | out | level of ck at the last rising edge of en, 0 after rstn | drives a logic input and its wire |
| vdd, vss | supply | 1.8 V core | |

## Results

From the gate bench, schematic netlisted by xschem with junction areas and estimated wire loads, runs of `signoff sim signoff/aargate.toml gate --corner tt|ss|ff` at the locked corners. The sweep instance sees a 1 GHz strobe with 50 ps edges through 50 ohm and en with 50 ps edges through 200 ohm toggling every 2.0125 ns, so that its rising and falling edges each step through the strobe period in 25 ps steps (40 of each). out drives a kit inverter of about 15 fF and a small MIM for the wire, and lvl a minimum inverter and a 3 by 3 um MIM. A second instance sees four strobe cycles, the postamble and the idle high, then en falling at 7 ns and rstn low from 10 to 12 ns. A third sees the idle high, a 2 ns preamble, eight strobe cycles and the idle high again, with the enable opening in the idle high, in the preamble, in the middle of a strobe-low UI and in the middle of a strobe-high UI, then rstn pulsed once with en low and once with en high.

| figure | tt | ss | ff |
|---|---|---|---|
| delay ck to out, mean of rise and fall (ps) | 154.8 | 196.8 | 122.9 |
| duty-cycle error (ps) | 0.4 | 2.8 | -2.1 |
| pulses under 90 % of the strobe high time, of 82 | 0 | 0 | 0 |
| out stays high when en falls in idle | 1 | 1 | 1 |
| rstn clears out | 1 | 1 | 1 |
| ck input capacitance (fF) | 15.2 | 15.2 | 15.3 |
| en input capacitance (fF) | 3.8 | 3.8 | 3.8 |
| lvl after an opening in the idle high, in the preamble, in a strobe-low UI, in a strobe-high UI | 1, 0, 0, 1 | 1, 0, 0, 1 | 1, 0, 0, 1 |
| lvl cleared by rstn with en low, with en high | 1, 1 | 1, 1 | 1, 1 |
| lvl setup before the rising en crossing, rising ck, falling ck (ps) | -37.5, -12.5 | -37.5, -37.5 | -37.5, -12.5 |

The lvl setup is the middle of the two sweep phases on either side of the turn of lvl, so it is known to 25 ps. The delay is far above the 40 ps target (gate-delay.md).
