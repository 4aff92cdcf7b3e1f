# demux: word clock from the ripple divider

## What was seen

In the first version the word register was clocked by the inverted second bit of the falling-edge counter, so the word clock came out of two ripple stages. At tt it rose 940 ps after the delayed fourth falling edge, which is after the R chain had already shifted on the next rising edge. 15 of the 64 bits at tt came out wrong, and wclk rose 1.5 ns after the last ck fall.

## Cause

Each counter stage drove a port load, its own Qb inverter and the next stage, about 150 to 250 ps a stage at tt, and the word clock buffers added two more gate delays on a 50 fF net. The R chain keeps a word's even bits for only 500 ps after the falling edge, so a word clock built on a ripple path has no margin, least of all at ss.

## Fix

The word clock is now gated from the F clock: wsrc (fck_n through three inverters) NANDed with en, a flop that is set after every fourth delayed rising edge. The phase flops are clocked by wsrc_b, so en never changes while wsrc is high. The counter no longer lies on the word clock path, and the clock drivers were widened to 1.5/3 um. The bench now prints capture_setup_ps and capture_hold_ps for the window in which the word register takes the chains (156 and 190 ps at tt, 102 ps of hold at ss).
