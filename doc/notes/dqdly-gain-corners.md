# dqdly: chain gain at the crossed corners

## What was seen

The dqdly bench now prints eye_mv, the eye at the sampler inputs with every bit read at its centre plus the measured delay. At the locked corners it gives 110.4, 117.6 and 115.1 mV (tt, ss, ff), within 2 mV of the read eye of the lane. At the crossed corners:

| corner | stage gain | chain gain | eye (mV) | output common mode (mV) |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap high | 0.922 | 0.29 | 32.4 | 58 |
| ff, 1.71 V, 125 C, res and cap low | 0.858 | 0.10 | 24.0 | 102 |
| ss, 1.71 V, 125 C, res and cap low | 0.990 | 0.86 | 106.5 | 103 |
| ff, 1.89 V, -40 C, res and cap high | 1.042 | 1.84 | 171.9 | 86 |

The read voltage budget needs about 27 mV each side for residual offset, vref error and noise, and the sampler resolves 20 mV, so the eye must be at least about 94 mV. At ss and -40 C and at ff and 125 C with the low supply it is a quarter of that.

## Cause

Fifteen stages raise the stage gain to the fifteenth power, so a stage gain 8 % low costs a factor of 3. The stage gain is the pair's gm times the poly and triode load, and the tail current is set by vdd less the Vsg of the PMOS master, over a res_xhigh_po. The locked corners pair low resistance with fast, cold devices and high resistance with slow, hot ones, and the errors cancel there. The crossed corners take them apart:

- At ss and -40 C the master's Vsg is large against 1.71 V, so the current falls and the common mode drops from 104 to 58 mV, and gm times the load with it.
- At ff and 125 C the low resistance raises the current for the same drop across the load, and gm over current falls with the higher current density and the temperature.
- At ff and -40 C with high resistance the opposite holds, and the stage gain rises above 1.

With a stage gain below 1 the chain has no limiting level to settle at, so the large-signal eye shrinks along the chain as the small-signal one does.

## Fix

None small. The stage gain must hold within a few percent over all four crossings, which needs a bias whose gm follows the load (a constant-gm reference on the same poly as the load, with its own start-up) or a shorter chain with gain above 1 and limiting. Either changes the delay at the locked corners, so the relative insertion of the lane moves and must be measured again.
