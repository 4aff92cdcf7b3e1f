# vref moves during a strobe burst

At rest vref sits within 0.002 mV of vddq/2 at every corner, and the taps sit exactly vddq/6 either side of it (bench vref). During and after a 16-cycle burst through the strx bias resistors, vref dips by 2.4 mV at tt, 2.8 mV at ss and 2.2 mV at ff, and it is back within 0.4 mV 25 ns after the burst.

## Cause

The ladder is symmetric, so equal and opposite tap currents leave vref alone. The two legs do not draw exactly opposite currents, because the pad diodes and the driver junctions are nonlinear and the legs travel opposite voltage ranges on their way back to idle. The difference flows through the vref node.

## What was tried

Raising the vref capacitor from 2.5 pF to 3.8 pF only brought the dip down to 2.1 mV, because the disturbance is slow enough to pass through the ladder. We kept 2.5 pF. dqdly sees the dip as a slow shift of its reference of at most 2.8 mV, against 5 mV of vref error in the read voltage budget.
