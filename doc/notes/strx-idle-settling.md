# strx return to idle after a burst

After the memory die releases the strobe, the legs take 16.4 ns at tt, 19.8 ns at ss and 13.5 ns at ff to come within 10 mV of their idle difference (bench strx, figure settle_ns). The target was 10 ns.

## Cause

- Each leg carries about 1.6 pF in the channel model, more than the 1.2 pF assumed (1.2 pF of line including the mutual capacitance taken to ground, two 0.2 pF pads and the driver junctions).
- The legs must move from -0.4 V of differential to +0.13 V and end within 10 mV, which takes about four time constants.
- The bias resistors are 2.0 kohm at tt (2.4 kohm at ss), the low end of the allowed 2 to 5 kohm. The tap adds its own 450 ohm, since the recharge current of the legs flows through the ladder.

With 2 kohm and 1.6 pF the time constant is 3.2 ns before the tap is counted, so 10 ns is out of reach inside the allowed range. We swept the tap capacitors from 0.3 pF to 8 pF. The smallest gave 16.1 ns at tt, and 1 pF (16.4 ns) was kept to hold the taps against noise. Meeting 10 ns at ss would need roughly 1.2 kohm at ss, which is below the range, so the resistors were left at 2 kohm.

## Effect

The idle level is reached and out reads high about 7 ns after release (bench waveform at tt). Training reads are at least 40 ns apart, so the longer settling costs margin, not function. The value of the bias resistor is still an open decision.
