# sampler_pair: output latch speed and memory

The first output stage fed o1 and o2 straight into the NOR latch and took qr from a NOR output. Two problems showed up.

- Speed. q rose only after qb had fallen and then through the series PMOS of the NOR, and the loser output's common-mode excursion (up to about 0.7 V at ss) partly switched the NOR. The resolve time was 490 to 690 ps at ss.
- Memory. The NOR inputs load o1 and o2 with a Miller capacitance that depends on the latch state, so each decision moved the next threshold by about 0.6 mV (alternating decisions in a slow ramp).

The fix puts two inverters between each output and the latch and adds a PMOS that sets q directly from a2. q now rises in two gate delays and falls in three, and the state of the latch no longer reaches o1 and o2. At ss the resolve time came down to about 375 ps, and a slow ramp shows no memory above the 0.05 mV ramp step without the other sampler present.

At 125 C a second memory appeared (about 2.4 mV): latch leakage during reset left a few mV between o1 and o2, and a weak a-inverter pull-up let the q state pull on a1 and a2 through the direct driver. An NMOS equalizer between o1 and o2 during reset and a stronger a-inverter (PMOS 1.4 um) removed it.
