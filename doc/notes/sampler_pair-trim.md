# sampler_pair: trim step and range

The trim has to span at least +-45 mV at every corner with no step above 4 mV, so the step must stay between 3.0 and 3.7 mV over the corners. The way there:

- The first trim capacitors were NMOS with source and drain on the integrating node. Their junctions nearly doubled the time for d1 and d2 to reach the latch threshold (58 to 105 ps at ss). PMOS gate capacitors with the gate on the node and the channel on the enable have no junction on the node.
- With an 8 um input pair one minimum unit gave about 7.4 mV. The 16 um pair and its dummies add capacitance to the integrating nodes that also serves matching and the kickback cancellation, and bring the unit to about 3 mV.
- Code 7 gave a smaller offset than code 8 at first. The 8-unit group drew its channel charge through a NOR of minimum width and was only partly charged within the integration time. The NOR pull-up now grows with the bit weight.
- Wider units on bits 2 and 3, meant to offset compression, raised the 7 to 8 step to 4.7 mV at ff. All units are equal again (0.44 x 0.15 um).
- On the drawn cell the 0.15 um unit reached only about 32 mV either side of code 0, less than the offsets that calibration must cancel. The unit is now 0.44 x 0.35 um (sampler_pair-trim-range), and the range and step targets are those of that note.

The trim is about 8 % more sensitive at ff than at tt, and the ff steps near code 0 are the largest, so the unit is a compromise between the tt range (46.1 mV) and the ff step (3.85 mV).
