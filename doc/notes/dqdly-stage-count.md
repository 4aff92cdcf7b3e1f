# dqdly: seven stages left the strobe 380 ps behind the data

The first lane timing run at tt (schematic) put the first gated strobe edge at the sampler about 700 ps after
its pad edge (strx 149 ps, gate 155 ps, dline at code 0 391 ps), while seven dqdly stages delay the data by only
315 ps. The centred strobe position then lay beyond the delay line's span, so no delay code sampled bit 0 in the
middle of its eye.

The cause is the plan's budget for the strobe path, which assumed 300 to 500 ps; the gate's latch and the
48-unit line came out slower.

First fix: fourteen identical stages, 632 ps at tt. The lane at tt then ran with 0 errors in 128 bits, but the
relative insertion was +72 ps, outside the -100 to +50 ps that the plan sets so that the scan sees the eye's
early edge and centring lands on the eye launched by the same strobe edge.

Second fix: fifteen stages (xschem/dqdly.sch, stages s0 to s14), 677 ps at tt, 884 ps at ss and 516 ps at ff
from the dqdly bench. Against fourteen stages one more stage moves the insertion by -44 ps at tt. The costs,
from the dqdly bench at tt against seven stages: chain bandwidth 1.39 to 0.95 GHz (0.69 GHz at ss), current
1.47 to 3.10 mA. The ss bandwidth is well below the 1 GHz Nyquist frequency, so the read eye at ss has to be
checked when the corners are closed; a faster gate would let the chain shorten again.
