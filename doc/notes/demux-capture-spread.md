# demux: spread of the capture instants

## What was seen

In the second version word7 was taken straight from df by the word clock, the F chain had three flops on a clock two inverters later than the word clock (so that it shifted after the word was taken), and the R chain ran on a clock of its own depth. The bench passed at every corner with a 300 ps resolve time, but a sweep at ff failed with 8 errors at 400 ps. A later version with matched chain clocks still failed with 20 errors at 400 ps at ff because the write delay was too short.

## Cause

The three capture instants (R chain, word7, F chain) were spread over about 75 ps at ff and 125 ps at ss, so the earliest one set the longest resolve time at ff and the latest one the shortest at ss. The printed clock edges also overstated the capture time. A transmission-gate master is shut only when both its NMOS (on the n phase) and its PMOS (on the p phase) are off, and the data must have passed the master inverter before that.

## Fix

Both chains now have four flops, every word bit comes from a chain, and the word register writes later, between the F shift and the next R shift. The R and F clock pairs are both two inverters from dly_out, so their later phases (ckd_p rising, fck_n falling) are matched, and the bench reports the write delay at those phases. The write delay went from eleven stages at L=0.15 to fourteen with eleven at L=0.18, about 680 ps at tt. At ff the bench now passes at a 400 ps resolve time and first fails at 450 ps, and at ss it passes from 50 to 650 ps.
