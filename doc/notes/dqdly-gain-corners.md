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

## Attempts

Each attempt replaced part of the circuit in a copy of the netlist that `signoff sim` wrote for the dqdly bench (benches/dqdly.sp, loaded by the extracted sampler_pair), and ran that deck at all seven corners, one ngspice run at a time. Each cell gives the stage gain (stage_gain) and then the eye in mV (eye_mv). None had been tried before.

| design | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| as built | 0.993, 109.5 | 1.019, 114.7 | 0.985, 115.1 | 0.922, 32.9 | 0.858, 23.8 | 0.990, 104.7 | 1.042, 170.8 |
| 1: PMOS constant-gm bias | 0.992, 108.4 | 0.967, 64.0 | 1.009, 147.7 | 0.941, 42.6 | 0.795, 8.0 | 0.902, 33.6 | 1.069, 207.4 |
| 2: NMOS constant-gm bias, load copy as its resistor | 1.022, 145.1 | 0.974, 70.1 | 1.045, 200.6 | 0.991, 76.0 | 0.778, 5.7 | 0.870, 20.7 | 1.192, 368.2 |
| 3: pair L = 0.18 um, bias retuned | 1.033, 126.2 | 1.028, no delay | 1.089, 190.8 | 0.914, 27.8 | 0.948, 66.2 | 1.000, 92.6 | 1.156, 226.9 |

1. The master and its res_xhigh_po were replaced by a PMOS beta multiplier (W=2 and W=8, L=0.5, six of the load's res_high_po_1p41 units in series at the wide device's source, NMOS mirror, three-device start-up), so that the tail current follows 1/R of the load's poly. The gain fell at every hot corner, to 0.795 at ff_hot_low, because the master works in strong inversion and its current does not rise with temperature as the pair's gm/I falls. A second version with a reference at the pair's own current density (L=0.15) gave 0.912 and 0.851 at the two corners of the row.
2. An NMOS beta multiplier in weak inversion (W=60 and 240, L=0.15) whose source resistor is a copy of one load, poly head and triode NMOS, mirrored into the tail master. It held ss_cold (0.991, 76 mV) but not the hot corners, where the triode part of its resistor rises with temperature and lowers the current.
3. The pair's channel from 0.15 to 0.18 um, which raises its output resistance, with the bias resistor at 0.85 um for unity gain at tt. ff_hot_low rose to 0.948 and 66 mV, ss_cold stayed at 0.914, ff_rc_high reached 1.156 (chain gain 8.7) and at ss the chain bandwidth fell to 0.58 GHz, where the bench's delay measure no longer found every edge. The delay at tt grew by 123 ps.

A scan of the bias resistor at every corner shows why no bias alone closes the row. The output common mode that gives a stage gain of 1 is 66 mV at ss_cold, 80 mV at ff_rc_high, 87 mV at ff, 89 mV at tt, 102 mV at ss, 105 mV at ss_rc_low and about 133 mV at ff_hot_low. It grows with temperature and is higher at ff, where the pair's output resistance is lowest (gds takes 19 % of the gain at ff against 8 % at ss_cold), and the triode half of the load moves from 0.51 to 1.28 times the poly half between the corners. A gain servo on a replica stage would track all three, but its own offset of a few mV against a test step of 100 mV or less sets every stage's gain together, and fifteen stages raise that error to the fifteenth power.

The row stands unmet with 32.9 mV at ss_cold and 23.8 mV at ff_hot_low on the design as built (`signoff sim benches/crossed.toml dqdly --corner ss_cold|ff_hot_low`, extracted sampler as load).
