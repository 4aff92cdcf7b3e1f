# ser2: mux choice and data-dependent clock-to-q

## What was seen

Two clocked-inverter muxes were tried in scratch decks before the transmission-gate mux that the cell now uses. Each was loaded with the predrv input and 3 fF of wire.

- Clocked inverters fed from the buffered latch outputs, followed by an output inverter. Clock-to-q for a falling q was 115 ps at tt and 143 ps at ss, against the 120 ps limit at ss.
- Clocked inverters fed from the storage nodes (latch_b, slave_b) and driving q directly. Clock-to-q fell to 31 to 48 ps at tt, but it moved with the data history by up to 12 ps at tt and 23 ps at ss. The slow edges were those where the data at the mux input had changed while that half of the mux was off.

## Cause

With the clock devices next to the output, the node between the data device and the clock device floats while its half is off. It keeps whatever charge the last enabled phase left, and when the clock device opens it shares that charge with q. Moving the clock devices to the rails removed nothing and slowed both edges by about 40 ps.

## Fix

q is driven by two transmission gates from the strong latch and slave inverters (1.5/4.5 um). A transmission gate has no stack node, so every q edge starts from the same state. The spread in clock-to-q over data patterns dropped to 1.6 ps at ss, and clock-to-q into predrv is 30 to 52 ps over the corners.
