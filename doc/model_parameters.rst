Model parameters
================

The lane model takes every figure of the transistor blocks from a parameter file that benches/blocks.py writes
at one corner. The script runs short ngspice decks of the real blocks through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, and writes params.txt there with one ``name value`` line for each name of the
interface, under a comment that names the corner. Every figure is measured in the run that writes it; nothing
is cached or shared between runs. A deck whose measurement fails stops the run with an error, so a missing
crossing never becomes a zero in the file.

``signoff sim signoff/aargate.toml blocks --corner C`` runs it alone (bench ``blocks``, no rows) and prints a
few figures and the CPU seconds of each deck. ``make model-nominal`` runs it at tt and copies the file to
tests/cases/model_nominal.txt, the nominal file of the logic bench. The model bench calls the same function
(``blocks.write_parameters``) before it builds the model.

Decks
-----

Four decks run at once, each ngspice on one thread. Clocks and data reach the blocks through 50 ohm and 200 ohm
source resistors with real edges, and each block is loaded by its next stage.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - deck
     - blocks
     - what it measures, and how
   * - trim
     - sampler_pair alone, on a 1 GHz bench clock, input through 1 kohm and 15 fF a side at 90 mV common mode
     - ``trim_r_mv_N`` and ``trim_f_mv_N`` at all 32 codes. Both samplers search their thresholds at once by
       successive approximation, R on the rising and F on the falling clock edges, as the sampler bench does:
       ten decisions over 96 mV for code -15, then five decisions over 4 mV from the last threshold plus 3.2 mV
       for each code up to +15, so each threshold is found to 0.125 mV. A search that ends at the edge of its
       reach fails the run.
   * - delay
     - gate (enable high), dline, sampler_pair and a small load for the demux clock input
     - ``dline_rise_ps_C`` and ``dline_fall_ps_C`` at every code 0 to 48, from the gate's out crossing to the
       sampler ck crossing (vdd/2). Each code has a 5.5 ns slot: the selects change, and after 1 ns a burst of
       1 GHz pulses follows whose last pulse is measured, the second below code 32 and the third from code 32
       up (see doc/notes/blocks-delay-table.md). Nothing is interpolated. The codes are split into four decks of
       12 or 13 codes that run side by side; a later deck starts with the selects below its first code already
       high, so its first slot starts from the operating point as code 0's does. Split and whole tables differed
       by at most 0.4 ps at ff (blocks bench, schematic with the extracted sampler).
   * - read
     - memory driver, pads, chan3 with both neighbours, the controller's DQ driver held off, dqdly (cal open,
       vref from its cell) and sampler_pair with its clocks held
     - ``dq_rest_mv`` from the operating point, and the four step tables on a 10 ps grid of 350 points
       (3.5 ns): DQ rising from a long low, DQ falling, and neighbour A rising and falling with DQ driven low.
       Time zero is the 50 % crossing of the driver's logic input. The steps are 4 ns apart, and a table whose
       last 500 ps still moves by more than 0.5 mV fails the run.
   * - strobe
     - two memory drivers, pads, chan1 each leg, strx with its bias from vref, gate (enable high), dline at
       code 0
     - From high impedance: a 2 ns preamble, eight strobe edges, a 1 ns postamble and release, then 16 ns of
       idle. ``dqs_pad_*`` (driver input to the pad differential zero crossing), ``strx_*`` and ``gate_*`` are
       means over the burst edges. ``idle_mv`` is the operating point before the drivers turn on,
       ``dqs_swing_mv`` the largest differential of either sign while driven. ``idle_tau_ps`` is the time
       constant of an exponential from ``-dqs_swing_mv`` at release (the enable's input crossing) towards
       ``idle_mv`` that crosses zero when the pads do.
   * - setup
     - gate with its enable from a 200 ohm source (60 ps edges), dline at code 0 as its load
     - ``gate_setup_ps``: isolated strobe pulses at ck, the enable rising (opening) or falling (closing) at a
       phase before each. A coarse round of 13 phases 25 ps apart, then 10 phases inside the bracket found;
       the boundary is the midpoint of the measured phases either side. The parameter is the mean of the
       opening and closing boundaries.
   * - low
     - gate with its enable from a 200 ohm source, dline at code 0 as its load
     - ``gate_low_ps``: a long strobe low with the enable low leaves 0 in the latch, the enable rises while the
       strobe is high, and the strobe then goes low for a trial width and rises. The boundary between the widths
       whose rise is blocked and those whose rise passes is searched as the gate setup is, over 50 to 550 ps.
   * - drive
     - the slice with its pads, chan3 and chan1, the memory die and the neighbours at high impedance
     - ``oe_dq_on_ps``, ``oe_dq_off_ps``, ``oe_dqs_on_ps``, ``oe_dqs_off_ps``: a write of two words with oe_dq
       and oe_dqs launched with them, as the logic sends them. A driver is on while one of its gates (pu, pd)
       is above vdd/2. Its turn-on is timed against bit 0's arrival at the DQ driver gates and its turn-off
       against the end of the last bit there, both the ck1g crossing plus the data's own delay to the gates,
       the mean over the changes inside the burst while the DQ driver is on.
   * - lvl
     - gate with the lvl output, as the setup deck
     - ``lvl_setup_ps``: a first enable pulse sets lvl to the strobe's old level, the strobe changes, and the
       enable rises again at a phase after the change. Rising and falling strobe changes are searched as the
       gate setup is, and the parameter is their mean. A gate without the lvl port fails the deck.
   * - aperture
     - sampler_pair on a 1 GHz bench clock, input through 1 kohm and 15 fF a side
     - ``aperture_r_ps``, ``aperture_f_ps``: the input flips between -60 and +60 mV on a 300 ps ramp at a
       phase from the sampler's own clock crossing, and the trial tells whether the decision still took the
       old level. The boundary is searched as the gate setup is, for rising and falling flips of each sampler,
       and their mean takes the threshold out.
   * - word
     - demux with its dividers cleared, sampler outputs from logic sources
     - ``word_ps``: eight clock edges at 1 GHz, static low after them; last falling clock crossing at the
       demux to the one wclk rise.
   * - launch
     - last ser2 stage of the write and of the enable serialiser on ck1g, predrv, drv, pads and chan3 to the
       memory pads (dqdly and the samplers on the DQ pad), the gate's en
     - ``write_ps``: ck1g crossing that launches a bit to the far-pad crossing at vddq/2, the mean over the
       six changes of 01101010. ``enable_ps``: ck1g crossing to the en crossing at vdd/2, the mean of its rise
       and fall.

CPU
---

CPU seconds of each deck's ngspice process (user and system, from the process's own accounting, so two decks
running at once do not mix), as the runs in the results below printed them. Other work kept the machine's load
average between 3.6 and 4.9 during these runs, and the CPU of a deck moves with that load: an earlier tt run of
the same netlist took 204 s in all at a lower load.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12

   * - deck
     - tt
     - ss
     - ff
   * - delay
     - 129
     - 80
     - 114
   * - trim
     - 31.4
     - 29.5
     - 31.8
   * - setup (two rounds)
     - 15.7
     - 13.0
     - 12.4
   * - word
     - 13.9
     - 10.1
     - 8.0
   * - aperture (two rounds)
     - 13.1
     - 11.1
     - 13.1
   * - read
     - 11.9
     - 7.8
     - 11.9
   * - strobe
     - 10.2
     - 10.1
     - 13.5
   * - launch
     - 9.0
     - 5.9
     - 6.4
   * - lvl (two rounds)
     - 8.9
     - 7.1
     - 7.3
   * - total
     - 243
     - 175
     - 218

The delay deck is half of it: the sampler pair, which must load the line, regenerates on every edge, and the
table takes 115 pulses, which is why it is split into four decks. The low and drive decks came later: at tt
21.9 and 202 CPU s, at ss 28.7 and 188 (``make model-nominal``, ``make model-ss``). The drive deck simulates the
whole slice on its pads and lines.

Results
-------

Runs of 2026-12-20 on the schematics, before sampler_pair was drawn, netlisted by xschem with junction areas and
estimated wire loads. strx (low-threshold tail and mirror) and the delay line (wider stage PMOS) have changed
since: tests/cases/model_nominal.txt holds the tt parameters of the current netlists (strx 133.2 ps rising and
135.3 ps falling at tt), and every CI run writes those of its corner into the run folders of the lane and model
benches. The runs below were:
``make model-nominal`` at tt and ``signoff sim signoff/aargate.toml blocks --corner ss|ff``. The gate is the one
with the lvl output (ports ``ck en rstn out lvl vdd vss``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - parameter
     - tt
     - ss
     - ff
   * - write_ps
     - 338.6
     - 443.5
     - 267.3
   * - enable_ps
     - 29.3
     - 35.3
     - 25.2
   * - dqs_pad_rise_ps, dqs_pad_fall_ps
     - 273.7, 276.2
     - 346.9, 349.0
     - 222.5, 224.3
   * - dqs_swing_mv
     - 385.4
     - 364.0
     - 410.8
   * - idle_mv
     - 133.3
     - 126.7
     - 140.0
   * - idle_tau_ps (zero crossing after release, ns)
     - 4322 (5.87)
     - 5330 (7.22)
     - 3490 (4.78)
   * - strx_rise_ps, strx_fall_ps
     - 154.0, 150.0
     - 198.6, 197.0
     - 115.0, 112.2
   * - gate_rise_ps, gate_fall_ps
     - 154.6, 149.3
     - 200.4, 192.0
     - 120.2, 118.6
   * - gate_setup_ps (opening, closing)
     - 115.9 (103.4, 128.4)
     - 143.2 (130.7, 155.7)
     - 93.2 (82.9, 103.4)
   * - lvl_setup_ps (strobe rising, falling)
     - -28.4 (-35.2, -21.6)
     - -30.7 (-30.7, -30.6)
     - -23.8 (-32.9, -14.8)
   * - aperture_r_ps, aperture_f_ps
     - 54.1, 54.2
     - 57.9, 57.9
     - 45.3, 45.3
   * - word_ps
     - 1450
     - 1912
     - 1125
   * - dq_rest_mv
     - -60.9
     - -83.1
     - -59.5
   * - dline_rise_ps at codes 0 and 48, step range
     - 401.9, 1068.9, 10.7 to 17.0
     - 518.7, 1460.6, 15.4 to 23.1
     - 318.0, 771.6, 6.7 to 12.0
   * - dline_fall_ps at codes 0 and 48, step range
     - 387.8, 1059.6, 11.9 to 16.1
     - 494.9, 1414.9, 12.0 to 22.2
     - 309.9, 766.7, 8.3 to 11.0
   * - trim_r_mv at codes -15 (31), 0, +15
     - -46.16, -0.07, 46.46
     - -46.78, -0.19, 46.91
     - -50.85, -0.21, 50.11
   * - trim_f_mv at codes -15 (31), 0, +15
     - -46.16, -0.07, 46.26
     - -46.90, -0.13, 46.76
     - -50.86, 0.03, 50.08
   * - dq_rise_mv, dq_fall_mv at the end
     - 121.5, -121.5
     - 165.8, -165.9
     - 118.9, -118.8
   * - xt_rise_mv, xt_fall_mv, peak
     - 0.088, -0.065
     - 0.135, -0.091
     - 0.078, -0.064

A negative ``lvl_setup_ps`` means that lvl still takes a strobe change that comes that long after the enable's
rising crossing.

The driver and low decks, from the block runs of the model bench in the clean-clone CI run of 54fda04
(schematic with the extracted sampler):

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - parameter
     - tt
     - ss
     - ff
   * - oe_dq_on_ps, oe_dq_off_ps
     - 44.4, 74.3
     - 66.0, 96.4
     - 34.2, 62.8
   * - oe_dqs_on_ps, oe_dqs_off_ps
     - 65.5, 79.0
     - 87.4, 102.9
     - 49.8, 67.2
   * - gate_low_ps
     - 297.7
     - 370.5
     - 243.2

Every driver comes on a few tens of ps after bit 0 reaches its gates and goes off about as long after the end of
the last bit. Every delay-line step is positive at every corner, and the largest trim step is 3.5 mV at tt
and ss and 4.0 mV at ff.

Since then every bench simulates the extraction of the drawn sampler_pair, with its longer trim unit. The block
runs within the lane runs of 2026-12-20 (``signoff sim signoff/aargate.toml lane --corner tt|ss|ff``, parameter
file params.txt in each run folder) gave these rows anew; the write, enable, strobe, strx, gate, setup and idle
rows above moved by less than 1 %.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - parameter (extracted sampler)
     - tt
     - ss
     - ff
   * - aperture_r_ps, aperture_f_ps
     - 74.1, 74.1
     - 77.0, 77.1
     - 63.9, 64.0
   * - word_ps
     - 1450
     - 1912
     - 1125
   * - dq_rest_mv
     - -60.9
     - -83.1
     - -59.6
   * - dline_rise_ps at codes 0 and 48, step range
     - 404.3, 1071.2, 10.6 to 17.0
     - 521.4, 1463.2, 15.9 to 23.0
     - 320.0, 773.6, 6.7 to 12.3
   * - dline_fall_ps at codes 0 and 48, step range
     - 390.1, 1061.7, 12.0 to 16.0
     - 497.9, 1418.0, 11.9 to 22.6
     - 311.6, 768.6, 8.1 to 10.9
   * - trim_r_mv at codes -15 (31), 0, +15
     - -60.30, 3.21, 66.22
     - -54.60, 3.14, 60.37
     - -61.28, 3.17, 67.55
   * - trim_f_mv at codes -15 (31), 0, +15
     - -59.99, 3.23, 65.10
     - -54.60, 3.25, 60.28
     - -61.48, 3.75, 67.62
   * - largest trim step, R and F
     - 6.39, 5.31
     - 6.37, 6.37
     - 5.32, 6.34
   * - dq_rise_mv, dq_fall_mv at the end
     - 121.5, -121.5
     - 165.8, -165.9
     - 118.8, -118.8

The extraction's wiring lengthened the aperture by about 20 ps and loads the delay line with 8 fF more of sampler
clock, which adds 2 to 3 ps to every code. The trim now reaches about 55 to 68 mV either side of a threshold of
about 3 mV at code 0, in steps of up to 6.4 mV.

Limits
------

- The contract gives the gate one setup time, but the opening and closing boundaries differ by 20 to 25 ps at
  every corner. The file carries their mean, so the model places each boundary about 12 ps off.
- At a quiet-low victim the crosstalk tables peak at about 0.1 mV, because dqdly sits at its low limit there
  and passes almost nothing of the 4.5 mV that reach the controller's pad (tt, same deck with the pad saved).
  The tables therefore hold little of the crosstalk that a victim meets in its own transitions.
- The read probe holds the sampler clocks, so its tables carry no kickback, and the aperture deck uses one
  300 ps input ramp at every corner, while dqdly's own edges are slower at ss.
