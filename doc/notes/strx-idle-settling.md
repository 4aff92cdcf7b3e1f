# strx return to idle after a burst

After the memory die releases the strobe, the legs take 16.4 ns at tt, 19.8 ns at ss and 13.5 ns at ff to come within 10 mV of their idle difference (bench strx, figure settle_ns). The target was 10 ns.

## Cause

- Each leg carries about 1.6 pF in the channel model, more than the 1.2 pF assumed (1.2 pF of line including the mutual capacitance taken to ground, two 0.2 pF pads and the driver junctions).
- The legs must move from -0.4 V of differential to +0.13 V and end within 10 mV, which takes about four time constants.
- The bias resistors are 2.0 kohm at tt (2.4 kohm at ss), the low end of the allowed 2 to 5 kohm. The tap adds its own 450 ohm, since the recharge current of the legs flows through the ladder.

With 2 kohm and 1.6 pF the time constant is 3.2 ns before the tap is counted, so 10 ns is out of reach inside the allowed range. Any element that pulls the legs back faster also loads them while the memory die drives them, and strx has no input that tells a burst from the idle, so only a lower bias resistance can shorten the return.

## Attempts

The row is met when settle_ns is at most 10 ns at tt and at ss while the strobe bench keeps its rows. The runs are `signoff sim signoff/aargate.toml strx --corner tt|ss|ff` on the schematic, with the low-threshold amplifier of strx-cold-headroom.md, whose figures (16.4, 19.8 and 13.5 ns) are those of the receiver before it.

1. Tap capacitors of vref swept from 0.3 pF to 8 pF, made when the cells were first built and recorded here before. The smallest gave 16.1 ns at tt, and 1 pF (16.4 ns) was kept to hold the taps against noise. Not met.
2. Bias resistors cut to a third (W=3, L=5, 0.68 kohm at tt and 0.81 kohm at ss), below the allowed range. 8.2, 10.04 and 6.7 ns at tt, ss and ff. The taps now set the return: they droop by 94 to 106 mV in a burst, so bias_hi falls to 160 mV at ss, below vref's 190 mV, and must recover through the ladder. vref dips by 4.96 mV at ss (`signoff sim signoff/aargate.toml vref --corner ss`), the whole 5 mV of vref error in the read voltage budget, against 2.8 mV with 2 kohm. The strobe bench held at tt (no idle edge, noise peak 70.9 mV). Misses at ss and spends the vref budget, not kept.
3. Bias from dividers on vdd in place of the vref taps. On inp, res_high_po W=1 L=19.9 from vdd and L=2.4 to vss (6.84 and 1.16 kohm at tt, 0.99 kohm seen from the leg). On inn, L=41 and L=2.1 (0.99 kohm). The idle difference is then 0.074 vdd. 6.5, 7.9 and 5.4 ns at tt, ss and ff, and 7.3 ns at ss and -40 C (`signoff sim benches/crossed.toml strx --corner ss_cold`). The idle difference read 131.3, 123.6 and 138.8 mV, the delay moved by less than 1 ps, and vref did not move at all, since the taps carry no strobe current. The strobe bench held at tt, ss and ff: no idle edge, noise peaks of 71.2, 70.8 and 72.5 mV. The dividers draw 347 uA from vdd at tt.

Attempt 3 meets the row, but it was not kept. It leaves bias_hi and bias_lo unconnected inside strx, takes the idle level from vdd instead of vddq, and sets the bias at about 1 kohm, half the low end of the 2 to 5 kohm range that the design review set (R3). Those change the architecture, not only the block, and need the design review and changes to vref and the strobe path above strx. The best figure inside the range stays 16.1 ns at tt (0.3 pF taps), and the kept circuit gives 16.4 ns at tt and 19.8 ns at ss.

## Effect

The idle level is reached and out reads high about 7 ns after release (bench waveform at tt). Training reads are at least 40 ns apart and the strobe bench raises the enable again 20 ns after release, so the longer settling costs margin, not function.
