Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults they could show. A second reading of the plan and the specification
added five cases (C1 to C5). The plan for the logic, the model and the corners had a second round (D1 to D5), and
the landed lane was read once more (L1 to L4). Each finding is kept below with the case that fails, its severity,
the fix taken and the test or run that covers it. A run marked *not built yet* is listed in signoff/pending until
it exists.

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
       schematic; see the README). The lane model asserts at every read that the first gated rising edge samples
       inside bit 0 at the sampler input; the model bench counts these checks and their failures at every
       arrival (``r1_checks``, ``r1_failures``), and the model check (``make model-check``) shows the assertion
       firing on a copy of the tables shifted by one UI.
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
       10 ns target and listed as ``strx_idle_settling``). Bench ``model`` trains 81 arrivals with and
       without idle noise (reads 40 ns apart) at every corner, and the logic bench's ``no_preamble`` and
       ``no_strobe`` cases give the absent-preamble error. Bench ``strobe`` runs two reads 40 ns apart with a noisy
       idle before each at every corner and counts no edge through the gate.
   * - R4
     - Noise injected at 60 mV at the source reaches the strx pins at only 45 to 57 mV, so the idle-noise row
       cannot be met as first planned.
     - breaks CI
     - Noise is scaled at each corner so that the measured peak at the pins is at least 66 mV, and both source and
       pin peaks are printed.
     - Bench ``strobe`` at every corner prints the peak at the pins (``strobe.noise_peak_mv``, 70.9 to 71.1 mV)
       and at the source (``strobe.source_peak_mv``), and fails below 66 mV.
   * - R5
     - Beats reach the logic only as whole words, so a few extra beats from idle glitches are invisible, and a
       shifted PRBS agrees with the pattern on about half its bits.
     - blocks training
     - The demux counts the gated edges. Gate training judges positions by that count alone, and the data pattern
       is checked only in read centring, at zero shift.
     - The edge count is built and printed by bench ``demux``. The logic bench cases ``beats_2``, ``beats_4`` and
       ``beats_6`` class every position ahead of the run early.
   * - R6
     - Unwrapping a pass run split across both ends of the code range needs a codes-per-UI figure that the logic
       cannot know.
     - degrades centring
     - No unwrap. With R1 fixed, the eye launched by the same edge lies inside the code range.
     - Bench ``model`` prints the centring error and the delay code of every arrival at every corner.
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
     - Logic bench cases ``preamble_2`` and ``preamble_1`` give the preamble error.
   * - C2
     - A repeatable idle glitch can add two edges while an early opening loses the last pulse, so early positions
       return BL edges and the gate opens only 100 ps into the preamble.
     - blocks training
     - As C1, the receiver must be low at the opening in all four reads. A pass run longer than the preamble
       allows raises the false-window alarm.
     - Logic bench cases ``glitch_alone`` and ``false_window``: the false-window alarm, and the preamble's own run
       taken.
   * - C3
     - Early and late openings lose the same number of edges, so the edge count alone cannot class them.
     - degrades diagnosis
     - Each failing position is read again with the gate held 2 UI longer. A count that rises by two marks an
       early position, an unchanged count a late one.
     - Logic bench cases ``reread`` and ``no_preamble`` class early and late positions without a run by the
       re-read.
   * - C4
     - A late scan position can close while the strobe is back at its idle high. The gate latch is then opaque,
       the enable's fall is ignored and the gate stays open into the next read.
     - breaks training
     - The gate and the demux have an asynchronous reset. The training sequence must reset both and flush the read
       FIFO after each training read.
     - Bench ``gate`` shows the gate held open after a late enable fall (``held_high``) and cleared by the reset
       (``cleared``); ``make review`` runs it at tt and holds both at 1. The logic pulses slice_rstn and flushes the
       FIFO after every training read, and the logic bench case ``late_open`` checks that no read finds the gate
       open.
   * - C5
     - A 50 ohm noise source at the pads sets the idle level itself, so the idle-bias resistors could be missing
       and the idle rows would still pass.
     - hides a fault
     - Idle noise is coupled through small kit capacitors at the strx pins, so only the IP's own bias sets the idle
       level, with the gate enable held high through the noisy idle.
     - Bench ``strobe``: each leg's seeded noise reaches its strx pin through a 7 by 7 um kit MIM capacitor, with
       the enable high through the noisy idle. With the idle-bias resistors removed from a copy of strx, 18 edges
       passed the gate (a scratch run at tt, not kept).

Second round: the plan for logic, model and corners
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - On the step grid the openings at the preamble's fall and at the first rising edge tie with the strobe, so
       a read can go either way there. A preamble check of "preamble less one step" raised a preamble error on 8
       or 9 of the 81 arrivals.
     - blocks training
     - Training rules counted in positions: 3 to 5 low-strobe openings, a normal run of 2 to 4, a false window
       from 5. With the gate's latch holding through the strobe's high half the training hold is preamble + BL
       - 3 UI (doc/notes/gate-train-hold.md), so off the grid the run is 3 and the low openings 4. The low
       openings of a run are counted up to the position after it (doc/notes/gate-low-openings-grid.md).
     - Logic bench cases ``step_boundary``, ``tie_rise_high``, ``tie_fall_high``, ``tie_setup_pass`` and
       ``tie_setup_fail`` (each outcome of each tie); bench ``model`` over 81 arrivals at every corner.
   * - D2
     - After the postamble the strobe legs cross zero 6 to 9 ns after release, inside the idle noise for a few ns,
       so a late position's longer re-read can gain 0 to 3 edges at random, and an enable held high from the
       postamble counts the return itself.
     - breaks the C3 classes and idle_gate_edges
     - Positions are classed by their place against the pass run; the re-read is used only without a run, and
       only a gain of exactly two is early. The strobe bench keeps its enable low until 20 ns past the release.
     - Logic bench case ``idle_noise`` (60 mV of idle noise, late positions stay late); bench ``strobe`` at
       every corner.
   * - D3
     - One repeated idle glitch makes a one-point false run, and the isolated-point alarm fires beside a full
       window; taking the first run opens the gate ahead of the preamble.
     - blocks gate placement
     - Several runs raise only the false-window alarm; the last run of 2 to 4 positions whose low stretch follows
       an opening on the idle high is taken; the isolated-point alarm only when the single run has one position.
     - Logic bench cases ``glitch_alone`` and ``false_window``.
   * - D4
     - At ff the pass run is cut by the end of the code range, so its middle is off by half the cut.
     - risks centre_error
     - The insertion is held between +20 and +50 ps at ff; centre_train flags a run that touches code 0 or 48.
     - The lane prints the relative insertion at every corner; bench ``model`` prints for every arrival the
       centring error and whether the run touched an end. At tt the run starts at code 0 at every arrival
       (listed in signoff/pending as ``centring_run_at_code0``).
   * - D5
     - The timing budget quoted twice the one-sided margin.
     - misleads read_margin_1e12
     - The read margin at 1e-12 is the window's width; the sampling margin of the agreement row is one-sided.
     - Bench ``model`` prints ``model.read_margin_ui`` with its jitter and noise, and the sampling margin;
       ``make budget`` prints the budget table (window 369 ps, 0.74 UI; one-sided 144.5 ps).

Review of the landed lane
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - fix
     - test or run
   * - L1
     - lane.read_bits and lane.write_bits printed the constant 64, so their rows could not fail; a lost word was
       folded into the error count.
     - The lane prints the bits actually compared; a lost word lowers read_bits and raises read_errors.
     - tests/test_lane.py (``CompareRead``: a lost word gives 56 bits and 8 errors).
   * - L2
     - The C1 rule needs the strobe's level at each opening, and no port carried it.
     - gate gains lvl, a flop on en's rising edge taking the strobe level, cleared by rstn.
     - Bench ``gate`` prints lvl for an opening in the idle high, in the preamble and in a low and a high burst UI
       (1, 0, 0, 1 at tt, ss and ff); the block runs measure ``lvl_setup_ps`` for the model.
   * - L3
     - dqdly's gain is about 0.3, so the pad's +-200 mV reaches the samplers as about +-60 mV.
     - The budget is corrected; the model takes the DQ step responses at the sampler input from the block runs.
     - ``make budget``; the block runs' read probe (``dq_rise_mv``, ``dq_fall_mv``); the lane's eye agreement row.
   * - L4
     - The demux has no done input; its dividers are cleared by rstn.
     - The logic pulses slice_rstn after every read burst, in mission mode too.
     - doc/logic.rst; the logic bench reads many mission bursts back with no error (``dbi_prbs``: 79 reads of
       PRBS7 and of PRBS31) and checks at every read command that the edge count was cleared.


Third round: the landed logic, model and sampler, and the plan for the flow and the read path
---------------------------------------------------------------------------------------------

Held after the logic, the model and the drawn sampler landed, on a timed clean-clone CI run, the netlists,
waveforms and notes, and held-back training cases run on copies. The plan was changed for the logic's budget and
the read timing, and then read once more by a reviewer who had no part in it (E7 to E11). No limit was eased. Rows
whose parts are not built yet stand in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The logic (27,410 cells, 5,334 flip-flops) could not pass the kit's stock flow in CI's time: 2,275 CPU s
       to global routing and about 2,650 s a detailed-route iteration, with 23,974 violations after the first. It
       missed setup at the slow view by 2.8 ns on structural paths: a two-burst FIFO read through two mux4 levels
       in clk2x, a wide write decode, a combinational register read and half-cycle paths from clk to clk2x.
     - blocks the six flow rows
     - A budget of 2,000 flip-flops and 10,000 cells. One-burst read buffer read in clk; one PRBS generator and
       one checker taking a pin a cycle; the curve as class and lvl in a shift register; a running centring run;
       offset calibration one sampler at a time; overrides written into the trained registers; a registered
       register read; every slice output from a flip-flop; the gearbox taking beats only at the clk2x edges
       shared with clk.
     - ``make rtl-synth`` fails above the budget (9,586 cells and 1,868 flip-flops, doc/logic.rst with each
       module's share); bench ``flow`` in CI with the six rows (doc/flow.md).
   * - E2
     - Centring sees only the right edge of the eye. Code 0 samples 94, 73 and 96 ps after DQ's crossing at tt,
       ss and ff while the eye opens about 22 ps after it, so nearly every bring-up starts its pass run at code 0
       and takes a code late by half the cut; at ff the span (418 ps) is shorter than the eye.
     - degrades margin
     - Code 0 at least 25 ps before the eye opens at every corner, crossed ones included; the ff span at least
       560 ps; a run touching an end a centring error. *Not built yet* (``centring_run_at_code0``).
     - Bench ``model`` counts the bring-ups whose run touches an end (``model.centring_at_end``).
   * - E3
     - Two repeatable idle glitches 3 UI apart ahead of the preamble: the slow return to idle merges their low
       with the preamble's into one stretch from the first scan position, and the rule that took the run following
       an opening on the idle high refused the real run, so training failed with no window (tt at one phase, ss at
       two).
     - blocks training on a noisy idle
     - The last run is taken, since no pass can follow the first burst edge, and the gate opens one position
       before its last; more than five low openings raise the false-window alarm.
     - Logic bench cases on two glitches at two phases, a glitch merged into the preamble and a one-point glitch
       run ahead of a full run, each at the tt and the ss parameter file (see doc/logic.rst).
   * - E4
     - In the model's Verilator build a sampler clock edge still in the delay line when the next one is scheduled
       took that edge's arrival, so R decided a period late once the line holds more than one strobe period.
     - breaks centring once the line grows
     - Each edge keeps its own arrival. *Not built yet* (``model_clock_fork``).
     - A model check with a delay longer than a strobe period, in Verilator and Icarus.
   * - E5
     - dqdly's stage gain falls to 0.92 at ss cold and 0.86 at ff hot with low supply; raised to the fifteenth
       power it leaves 32.9 and 23.8 mV of read eye at the samplers. dqdly also takes half the lane's energy.
     - breaks reads at the crossed corners
     - A stage gain set by a resistor ratio. *Not built yet* (``crossed_dqdly_eye``).
     - dqdly and lane benches at the locked corners; ``make crossed`` and the model bench at the crossed corners.
   * - E6
     - CI had no room for the flow: 20.6 minutes and 132 CPU minutes without it, and a probe of 10,627 cells took
       96 CPU minutes through the same flow.
     - risks CI time
     - The tally with the flow is about 17,000 CPU s; the flow starts first; CI is held to 40 minutes against the
       30-minute aim.
     - The clean-clone CI run timed; the CPU of every bench in the README.
   * - E7
     - A longer delay line lengthens code 0: about 35 ps at tt for each loaded stage, and 560 ps of span needs
       about three more, so dqdly would grow to about 20 stages.
     - blocks the read timing
     - The mix of cells is chosen on the model first, preferring a code-0 delay that does not grow with the
       span. *Not built yet* (``read_path_mix``).
     - A model study recorded as a note; the delay bench's span, step and code-0 delay at every corner.
   * - E8
     - A code-0 window of -100 to -25 ps at tt, ss and ff together cannot be met, and its ss bound leaves ss cold
       inside the eye.
     - blocks bring-up at ss cold
     - Only the late side is bounded at every corner, the early side at ff through the span. *Not built yet*
       (``code0_before_eye``).
     - Bench ``model`` at tt, ss, ff and the two crossed corners.
   * - E9
     - More gain or more stages in dqdly push its offset at the samplers past the trim's reach (59 to 100 mV
       against +60.9 and -55.4 mV at ss).
     - breaks offset_residual
     - Worst-seed offset at the samplers within 45 mV at every corner, the input pairs sized for it. *Not built
       yet* (``dqdly_offset_corners``).
     - Bench ``offset``, ten seeds at every corner, with the untrimmed spread printed.
   * - E10
     - The registers were budgeted at half of what they hold (about 400 flip-flops against 250).
     - risks the flow rows
     - Registers 420; offset calibration one sampler at a time; overrides written into the trained registers.
     - ``make rtl-modules`` (regs 289 flip-flops with the host's registered inputs, and each module's share in
       doc/logic.rst).
   * - E11
     - The plan's training hold of preamble + BL - 2 UI undid a landed fix: with 66 UI an opening in the
       preamble's first UI keeps every edge, so on the grid runs reach 5 and would raise the false-window alarm.
     - misleads
     - The hold stays at preamble + BL - 3 = 65 UI, as landed.
     - Logic bench on-grid cases; bench ``model`` over 81 arrivals at every corner (no false alarm).
   * - E12
     - Driver enables skipped ser8's word of latency: writes lost their last 11 UI, calibration bursts their last
       strobe edges.
     - breaks writes
     - Enables retimed with their words; the calibration strobe starts one word early.
     - Bench ``lane``: write rows, ``cal_burst_edges``, ``cal_burst_words``.
