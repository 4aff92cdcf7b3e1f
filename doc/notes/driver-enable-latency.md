# Driver enables a word ahead of their bits

## What was seen

The lane bench drove oe_dq and oe_dqs from a schedule of its own, 2 ns before bit 0 to 1 ns after bit 63. Driven
as the logic sends them, launched with their word 0.5 ns after a ck250 edge, the write lost its tail and a
calibration burst its last edges. Lane bench of 47cb023, before the fix (`signoff sim signoff/aargate.toml lane
--corner tt|ss|ff`, schematic with the extracted sampler):

| figure | tt | ss | ff |
|---|---|---|---|
| write errors of 64 (bits 54, 56, 57, 58, 59 and 63) | 6 | 6 | 6 |
| write eye height (mV) | -15.2 | -19.1 | -6.8 |
| write eye width (UI) | 0 | 0 | 0 |
| calibration burst, gated edges and words | 55, 6 | 55, 6 | 55, 6 |

## Cause

ser8 takes a word at the ck250 edge after the one that launched it and sends its bit 0 1.6 ns after that, 5.6 ns
after the launch. oe_dq went straight to the DQ predriver and oe_dqs straight to the strobe predrivers, so each
driver was on from 5.1 ns before bit 0 of its burst to 5.1 ns before the end of bit 63. The last 11 UI of a
write left with the DQ driver off, and in a calibration burst the controller's strobe stopped while the gate
enable, which passes ser8, was still open.

The bench had hidden it, and so had the model, which applied oe_dq and oe_dqs to the bits of the word they came
with. No bench ran a calibration burst on transistors.

## Fix

Each enable passes a retimer of three ser2 stages with tied inputs on ck250, ck500 and ck1g (spice/oe_retime.sp),
the clocks of one ser8 branch, so it is taken at the same edge as its word and reaches the predrivers with bit 0.
The drivers now turn on 44.4 ps after bit 0 reaches the DQ driver gates and off 74.3 ps after the end of bit 63
at tt, the strobe drivers 65.5 and 79.0 ps late (driver deck of the block runs, `make model-nominal`). The write
eye at tt is 388.9 mV and 0.88 UI (lane bench at tt), narrower than the 0.99 UI with the bench's own enables,
because bit 0 now starts from an undriven pad a little after its boundary. The lane bench sends
the enables with their words, the block runs measure the four turn-on and turn-off figures on the slice as it is
wired, and the model moves its drivers by them, so an enable that misses its word now fails the model too.
