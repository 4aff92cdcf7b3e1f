# sampler_pair layout: stubs of one net too close

The script checks that metal2 stubs of different nets keep 0.42 um between centres. Two vdd stubs from the well taps of neighbouring rows landed 0.4 um apart on the same track, one from above and one from below. They were the same net, so the check let them pass, but two 0.28 um via pads 0.4 um apart leave 0.12 um of metal2, and both KLayout (m2.2) and Magic (met2.2) flagged 12 and 32 spacing errors.

The check now also stops stubs of one net that are closer than 0.42 um unless they coincide, and the tap stubs sit on the same x as a source stub of their row or at least 0.6 um from it.

This applied to the first layout. The redrawn script has no stubs, and its wiring is checked by Magic's DRC while it is drawn and by both DRC decks in the flow.
