Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults they could show. A second reading of the plan and the specification
added five cases (C1 to C5). Each finding is kept below with the case that fails, its severity, the fix taken and
the test or run that covers it. A run marked *not built yet* is listed in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Reads are edge-aligned and the preamble is a static low, so bit 0 can only be sampled by the first rising
       strobe edge delayed by less than 1 UI. The strobe path at code 0 takes several hundred ps, so the first
       edge would sample bit 1 and at most 63 of 64 bits would return.
     - breaks every read
     - dqdly delays DQ by about the strobe path at code 0. The relative insertion (strobe pad to sampling instant
       at code 0, less DQ pad to sampler input) is held between -100 and +50 ps, so centring lands on the eye
       launched by the same edge.
     - The lane bench compares every read bit with the bit sent by its index, bit 0 and bit 63 included, and prints
       ``lane.relative_insertion_ps`` (+26.7, +13.7 and +36.1 ps at tt, ss and ff with fifteen dqdly stages,
       schematic; see the README). The model assertion that the first gated edge samples bit 0 is not built
       yet.
   * - R2
     - The word clock rose with strobe edges, and none follows bit 63 because the postamble is static, so the last
       word was never written. Closing the gate reset the dividers before the last delayed edges arrived.
     - breaks every read
     - The demux writes each word with a copy of the strobe delayed past the samplers' resolve time, so the last
       word is written by the delayed copy of its own last falling edge. The gate's closing no longer reaches the
       demux (there is no done input), and the dividers are cleared only by the controller's reset between reads.
     - Bench ``demux``: exactly 64 gated edges and a static postamble, expecting 8 words, ``edges`` = 64 and no word
       error; ``make review`` (part of ``make test``) runs it at tt and holds these three figures. The sweep of the gate's closing across the postamble is not needed while the closing does not
       reach the demux.
   * - R3
     - After a driven period the strobe legs relax to vref through a weak bias, so a quiet idle reads as a long
       clean low and passes as a preamble. A missing preamble behind a quiet idle also passes.
     - blocks training
     - Idle bias of 2 to 5 kohm in strx to taps either side of vref, so the idle is a definite high and settles
       within 10 ns. Training reads hold the gate open exactly preamble + BL - 2 UI and are at least 40 ns apart.
       No pass run is an absent-preamble error.
     - Bench ``strx`` prints the idle difference and its settling time (16.4 ns at tt on the schematic, above the
       10 ns target and listed as ``strx_idle_settling``). The model sweep with and without idle
       noise and the strobe bench with two reads close together are not built yet.
   * - R4
     - Noise injected at 60 mV at the source reaches the strx pins at only 45 to 57 mV, so the idle-noise row
       cannot be met as first planned.
     - breaks CI
     - Noise is scaled at each corner so that the measured peak at the pins is at least 66 mV, and both source and
       pin peaks are printed.
     - Strobe bench at every corner, not built yet.
   * - R5
     - Beats reach the logic only as whole words, so a few extra beats from idle glitches are invisible, and a
       shifted PRBS agrees with the pattern on about half its bits.
     - blocks training
     - The demux counts the gated edges. Gate training judges positions by that count alone, and the data pattern
       is checked only in read centring, at zero shift.
     - The edge count is built and printed by bench ``demux``. The logic bench cases with 2, 4 and 6 extra beats
       are not built yet.
   * - R6
     - Unwrapping a pass run split across both ends of the code range needs a codes-per-UI figure that the logic
       cannot know.
     - degrades centring
     - No unwrap. With R1 fixed, the eye launched by the same edge lies inside the code range.
     - Model sweep printing the centring error of every arrival, not built yet.
   * - R7
     - The duty-cycle budget had no room for the gate, the clock buffers or an inverter-made ckb.
     - degrades margin
     - ck and ckb leave the delay line as a complementary pair. Duty-cycle error is budgeted per block (strx 10,
       gate 5, delay line 10, buffers 5 ps).
     - Bench ``delay`` prints the rise and fall delay of every code and the largest duty-cycle error.
   * - R8
     - The CPU tally left out the model bench, the offset seeds and the faults.
     - risks CI time
     - Full tally kept. Block runs are lean, and each fault is aimed at the shortest bench that catches it.
     - CPU seconds of each bench are recorded in the README.
   * - C1
     - A 2 UI preamble gives the same four pass points as a full one, because an opening during the idle high
       takes effect when the short preamble falls, so a short preamble trains as a full one.
     - blocks training
     - Gate training must sample the receiver level at each opening and pass a position only when the level is
       low and exactly BL edges return. A pass run shorter than the preamble allows is a preamble error.
     - Logic bench case, not built yet; the rule stands in doc/logic.rst.
   * - C2
     - A repeatable idle glitch can add two edges while an early opening loses the last pulse, so early positions
       return BL edges and the gate opens only 100 ps into the preamble.
     - blocks training
     - As C1, the receiver must be low at the opening in all four reads. A pass run longer than the preamble
       allows raises the false-window alarm.
     - Logic bench case with a repeatable idle glitch, not built yet; the rule stands in doc/logic.rst.
   * - C3
     - Early and late openings lose the same number of edges, so the edge count alone cannot class them.
     - degrades diagnosis
     - Each failing position is read again with the gate held 2 UI longer. A count that rises by two marks an
       early position, an unchanged count a late one.
     - Logic bench cases, not built yet; the rule stands in doc/logic.rst.
   * - C4
     - A late scan position can close while the strobe is back at its idle high. The gate latch is then opaque,
       the enable's fall is ignored and the gate stays open into the next read.
     - breaks training
     - The gate and the demux have an asynchronous reset. The training sequence must reset both and flush the read
       FIFO after each training read.
     - Bench ``gate`` shows the gate held open after a late enable fall (``held_high``) and cleared by the reset
       (``cleared``); ``make review`` runs it at tt and holds both at 1. The sequence in the logic is not built yet;
       its rule stands in doc/logic.rst.
   * - C5
     - A 50 ohm noise source at the pads sets the idle level itself, so the idle-bias resistors could be missing
       and the idle rows would still pass.
     - hides a fault
     - Idle noise is coupled through small kit capacitors at the strx pins, so only the IP's own bias sets the idle
       level, with the gate enable held high through the noisy idle.
     - Strobe bench, not built yet.
