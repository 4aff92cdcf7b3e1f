# Logic bench: trim check against the drawn sampler's steps

## What was seen

After the parameter file was regenerated from the extracted sampler_pair (`make model-nominal`), the logic bench
failed 47 checks, two in almost every case: pin 0 F kept trim +1 with a threshold of -2.70 mV there (die offset
included), where +2 lies at +1.6 mV, and pin 5 F kept -3 at -2.68 mV, where -2 lies at +2.6 mV.

## Cause

The trim steps of the drawn cell alternate between about 2.5 and 5.5 mV (4.2 mV mean at tt), against a steady
3.2 mV on the schematic. offset_cal counts ones over 32 decisions at each code and keeps the code of the two about
the crossing whose count is nearer 16. With 1 mV rms of sampler noise a threshold 1.6 mV from zero still gives an
empty or a full count in about one burst in six, and then both codes about the crossing read 0 and 32. The counts
tie and offset_cal keeps the first of the two, which is the farther one here. The bench's check accepted the
farther code only when it lay within 2.5 sigma of zero, which holds for steps under about 4 mV and not for these.

The logic works as designed: with steps several times the noise, counting cannot tell which of the two codes lies
nearer, so the residual is bounded by one whole step (at most 6.25 mV on the drawn cell, at ff), not half a step.
The offset bench measures that residual on the transistors of every seed.

## Fix

The bench now also accepts the farther of the two codes about the crossing when the nearer one lies more than
1.2 sigma from zero, where its count reads all ones or none in at least 2 % of bursts. Any code that does not
bracket the crossing still fails, as does a code kept by a sampler without a crossing.
