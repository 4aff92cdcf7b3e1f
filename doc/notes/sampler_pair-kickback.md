# sampler_pair: one sampler biasing the other

Both samplers share inp and inn, and the reset of one sampler falls exactly on the decision of the other. In ramp tests with both samplers running, a decision moved the other sampler's next threshold towards itself by 2.5 to 3 mV with a 16 um input pair (1 kohm and 15 fF per input, like the dqdly output). With only one sampler present there was no such shift.

The cause is the reset. After a decision the winning output holds its integrating node through the conducting latch PMOS, so d1 and d2 discharge at different rates, and the input pair couples the difference into the inputs while the other sampler integrates.

Three changes brought it to about 0.2 mV at every corner:

- the integrating-node resets (W=1) are made stronger than the output resets (W=0.6), so d1 and d2 fall together;
- dummy PMOS from each input to the opposite integrating node cancel the remaining differential coupling. At 0.5 of the pair width they over-compensate at ff, at 0.45 the worst corner is ss with about 0.2 mV;
- the o1-o2 equalizer (see sampler_pair-output-latch).

The dummies add about 45 % to the gate area on each input, which the dqdly last stage has to drive (see dqdly-last-stage).
