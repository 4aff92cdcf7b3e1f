# ser2: d0 setup time

## What was seen

With a 0.65/1.0 um clocked inverter at the latch input, a falling d0 had to reach the pin 240 ps before the rising edge of ck at tt to be sent in the following high phase (pass or fail at the middle of the bit, data edge 100 ps through 200 ohm).

## Cause

latch_b carries the gate of the 1.5/4.5 um inverter that drives the mux, about 10 fF. A falling d0 charges it through two 1.0 um PMOS in series.

## Fix

The latch input was widened to 1.0/2.5 um and the slave input to 0.84/1.68 um. With a 10% push-out criterion the d0 setup is now 176 ps at tt and 208 ps at ss, inside the 500 ps that the last stage of ser8 leaves. d0 now loads the stage before it with 4.2 fF.
