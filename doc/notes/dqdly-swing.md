# dqdly: large-signal compression

The pair runs in moderate inversion, so each stage limits at about +-0.1 V of differential input. A full 0.4 V DQ swing (+-0.2 V against ref) therefore leaves the chain at about +-90 mV differential at tt and +-110 mV at ss, not at the +-190 mV that a linear gain of 1 would give. The small-signal gain is 0.94 at tt.

This keeps the eye open for the samplers, which need 20 mV, and offsets, noise and the vref error are still referred through the small-signal gain. It does change the read voltage budget, which assumed a linear stage. A linear stage over +-0.2 V would need about twice the overdrive and so about twice the current at the same gain. We kept the current and note the compression for the lane and the model.
