Controller logic (not built yet)
================================

The logic is not built yet; it stands in signoff/pending under ``logic``. Until it exists the lane bench finds
the trim codes, the gate position and the delay code by its own search at each corner (see the README). This
page holds the rules that the logic must keep, so that the cases found against the plan are designed in from
the start. Each rule names the design review case that it answers (doc/design_review.rst).

Gate training
-------------

The scan steps the gate enable over 32 positions in 1 UI steps, with four training reads at each position and
the reads at least 40 ns apart. Each training read holds the gate open for exactly preamble + BL - 2 UI.

- At each opening of the enable the logic samples the strobe receiver output (strx). A position passes only if
  the receiver is low at the opening in all four reads and every read returns exactly BL gated edges. An
  opening while the strobe idles high is never a pass, because the gate latch would only take effect when the
  preamble falls (C1, C2).
- A pass run shorter than the specified preamble allows is a preamble error (C1). A pass run longer than the
  preamble allows raises the false-window alarm (C2). No pass run is an absent-preamble error.
- A failing position is read again with the gate held 2 UI longer. A count that rises by two marks the
  position early (the lost pulse was at the end); an unchanged count marks it late (C3). The dumped curve
  carries these labels, not ones inferred from the count alone.
- After every training read, once the edge count has been taken and the enable is low, the sequence pulses
  rstn to the gate and the demux and flushes the read FIFO and the gearbox pairing before the next read. A late
  position can close while the strobe is back at its idle high, and the gate latch then holds the gate open
  into the next read (C4; the gate bench shows the held-open output and its clearing by rstn).

Reset
-----

A reset at any time returns every trainer to its idle state with nothing kept, and drives rstn of the gate and
the demux low.
