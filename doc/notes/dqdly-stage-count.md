# dqdly: seven stages left the strobe 380 ps behind the data

The first lane timing run at tt (schematic) put the first gated strobe edge at the sampler about 700 ps after
its pad edge (strx 149 ps, gate 155 ps, dline at code 0 391 ps), while seven dqdly stages delay the data by only
315 ps. The centred strobe position then lay beyond the delay line's span, so no delay code sampled bit 0 in the
middle of its eye.

The cause is the plan's budget for the strobe path, which assumed about 300 to 400 ps in all; the gate's latch
and the 48-unit line came out slower.

The fix doubles the chain to fourteen identical stages (xschem/dqdly.sch, stages s0 to s13). The delay is 632 ps
at tt, 826 ps at ss and 482 ps at ff, and the relative insertion in the lane is now +72 ps, so the trained code
at tt is about 15 of 47. The costs, from the dqdly bench at tt: the chain bandwidth falls from 1.39 to 0.99 GHz
(0.71 GHz at ss), the current rises from 1.47 to 2.90 mA, and the read eye at the sampler input falls from 165 to
114 mV. The ss bandwidth is below the 1 GHz Nyquist frequency, so the read eye at ss must be checked when the
corners are closed; a faster gate would let the chain shorten again.
