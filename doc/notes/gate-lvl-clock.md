# lvl flop clocks and the enable latch

The first lvl flop took its clocks from enb, the output of the small input buffer MC1 (2/1 um). Its local inverter, four clocked gates and about 1 fF of wire added about 6 fF to enb and slowed the enable into the latch by about 16 ps at ff. The gate bench then counted one pulse under 90 % of the strobe high time at ff, where its 25 ps grid fell into the latch's metastable band (gate-latch-race.md).

The shift was measured in a scratch sweep at ff: en falls once ahead of a rising strobe edge, in 1 ps steps, one gate instance a phase, each with its own strobe source through 50 ohm. The last phase at which the gate still closes in time moved from -99 ps to -115 ps (en crossing less strobe crossing).

## Fix

The flop's clocks now come from enc, which the MC2 stage (8/4 um) drives, through two small local inverters. Only the first of them (0.84/0.42 um) and its wire load enc. In the same sweep the last closing phase moves from -99 ps to -101 ps. In both cells at most one 1 ps phase gives a pulse under 90 %, so the band stays about 1 ps wide.

## Effect on the gate

From the gate bench, schematic, runs of `signoff sim signoff/aargate.toml gate --corner tt|ss|ff` before the flop and with the final cell.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| delay ck to out (ps) | 154.78 | 154.80 | 196.74 | 196.77 | 122.92 | 122.93 |
| duty-cycle error (ps) | 0.41 | 0.42 | 2.77 | 2.79 | -2.05 | -2.06 |
| ck input capacitance (fF) | 12.4 | 15.2 | 12.4 | 15.2 | 12.5 | 15.3 |
| en input capacitance (fF) | 3.78 | 3.78 | 3.81 | 3.81 | 3.82 | 3.82 |
| pulses passed in the sweep | 83 | 82 | 83 | 82 | 82 | 82 |
| of them under 90 % of the high time | 0 | 0 | 1 | 0 | 0 | 0 |

The ck load grows by about 2.8 fF: 1.8 fF of the flop's input inverter and 1 fF of estimated wire. The sweep passes one whole pulse less at tt and ss, because the enable now reaches the latch about 2 ps later and one of the sweep's phases lies that close to the latch's decision. The runt at ss came from the same band and is gone for the same reason, not because the band is narrower.
