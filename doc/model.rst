Lane model
==========

The lane model (module ``lane_model``, model/lane_model.sv with its package model/lane_pkg.sv) is a
SystemVerilog real-number model of one slice with one strobe path and nine DQ paths (eight DQ and DBI). It sits
on the controller boundary of ``aargate_ctrl`` and on the memory-side pads, so the RTL and a bench memory die
connect to it directly. It is written as the equations below and is event driven: every edge is scheduled at the
time the equations give it, to a femtosecond, and no waveform is integrated. It builds in Verilator 5
(``--binary --timing``) and runs unchanged in Icarus, with the same output for the same seed.

Every figure on this page comes from the model, run by ``make model-check`` on the tt parameter
file in tests/cases/model_nominal.txt, unless it is said to come from the schematic.

Equations
---------

Times are in ps and voltages in mV. UI is 500 ps. Names in ``code`` are parameters of the file.

Controller side
  A word (w, g, oe_dq, oe_dqs) is taken at a rising edge of clk2x at T. Bit m leaves at
  L = T + 1600 + 500 m. The gate enable en takes g[m] at L + ``enable_ps``. The write data of pin p reaches the
  far pad at L + ``write_ps``.

  The DQ drivers turn on at L\ :sub:`0` + ``write_ps`` + ``oe_dq_on_ps``, where L\ :sub:`0` is bit 0 of a
  word taken with oe_dq high after one taken with it low, and off at L\ :sub:`0` + ``write_ps`` +
  ``oe_dq_off_ps`` of the first word taken with it low again. far_dq is the data while they are on and low
  while they are off. The strobe drivers turn on and off alike with ``oe_dqs_on_ps`` and ``oe_dqs_off_ps``. The
  four figures are each driver's turn-on and turn-off at its gates less the start of bit 0 and the end of the
  last bit there, measured on the slice as it is wired, so a slice whose enables miss their words moves its
  drivers by the miss.

  The write strobe serialiser rises at L + 250 + ``write_ps`` of every even bit and falls at that of every odd
  bit, in the words taken with oe_dqs high and in the word after them, and the pads follow it while the strobe
  drivers are on, so far_dqs edges sit in the middle of the write bits. A strobe driver that turns on takes the
  serialiser's level at that time, low in the first half of bit 0. The same strobe drives the controller's own
  pads at the far-pad time, which is how offset calibration clocks the samplers.

Strobe at the pads
  A change of the memory strobe driver (mem_dqs, mem_dqs_oe) at t reaches the pads at t + ``dqs_pad_rise_ps``
  when DQS_t goes high and t + ``dqs_pad_fall_ps`` when it goes low. A driven strobe is at plus or minus
  ``dqs_swing_mv``. When neither end drives it, the differential relaxes from its last driven level v0 at the
  release t_r as

  ::

     v(t) = idle_mv + (v0 - idle_mv) exp(-(t - t_r) / idle_tau_ps) + n(t)

  where n(t) is the idle noise. Without noise the zero crossing is solved directly. With noise, v(t) is stepped
  every 62.5 ps, crossings are interpolated between steps, and the stepping stops once the relaxed level
  exceeds the noise peak. The receiver output (strx out, the gate's ck) follows the sign of the differential
  after ``strx_rise_ps`` or ``strx_fall_ps``.

Gate and lvl
  The latch is transparent while ck is low and closes on each rising edge of ck, taking en as it was
  ``gate_setup_ps`` before that edge. It opens only once ck has been low for ``gate_low_ps``, so a rising edge
  that ends a shorter low leaves it holding the enable it took last. out is ck and the latch, delayed by ``gate_rise_ps`` or ``gate_fall_ps``.
  An enable that falls while ck is high therefore holds the gate until ck falls, so a closing in the high half
  of bit 62 still passes bit 63's falling edge. lvl takes ck as it was ``lvl_setup_ps`` before each rising edge
  of en, or after it when the figure is negative (doc/notes/model-lvl-setup.md). rstn low clears the latch (out
  falls), lvl, the edge count and the demux phase, and en has no effect while it is low.

Delay line
  The code c is the number of ones in sel, which must be a thermometer code. A sampler clock edge follows each
  gate out edge by ``dline_rise_ps_c`` or ``dline_fall_ps_c``.

DQ at the sampler input
  For pin p, with its own transitions j at t_j and those of pins p - 1 and p + 1 (pins 0 and 8 have one
  neighbour) at t_i, taken at the memory driver input (mem_dq, held low while mem_dq_oe is low):

  ::

     v_p(t) = dq_rest_mv + sum_j step_j(t - t_j) + sum_i crosstalk_i(t - t_i)

  where a rising transition uses ``dq_rise_mv`` and a falling one ``dq_fall_mv`` (``xt_rise_mv`` and
  ``xt_fall_mv`` for a neighbour), interpolated linearly on the ``step_dt_ps`` grid and held at the last point.
  A transition older than the tables is folded into the settled level of the state it left (rising step's last
  point for a high pin), so tables whose last points differ slightly cause no drift over a long stream.

Samplers
  Sampler R decides at each rising sampler clock edge and F at each falling one. The instant is the edge plus
  ``aperture_r_ps`` or ``aperture_f_ps`` plus random jitter. The decision is
  v_p(instant) + noise > ``trim_r_mv_N`` + ``offset_r_mv_p`` (F alike), where N is the pin's 5-bit trim code
  read as a number (bit 4 the sign). With cal high the input is 0 mV plus noise. For a memory strobe edge
  launched at t_k, the R instant is therefore
  t_k + ``dqs_pad_rise_ps`` + ``strx_rise_ps`` + ``gate_rise_ps`` + ``dline_rise_ps_c`` + ``aperture_r_ps``.

Demux
  Every gated edge (rising and falling) counts in edges. Decisions form words of eight in the order first R,
  first F, second R and so on (bit 0 first). word is written 150 ps before wclk, which rises ``word_ps`` after
  the fourth falling edge of each group and falls 500 ps later. A partial last group is never written.

Ports
-----

The controller ports have the widths and meanings of ``aargate_ctrl`` (pin p of a 72-bit bus is bits 8p+7 to
8p, of a 45-bit bus bits 5p+4 to 5p).

.. list-table::
   :header-rows: 1
   :widths: 25 8 12 55

   * - port
     - dir
     - width
     - meaning
   * - clk2x
     - in
     - 1
     - the ck250 grid
   * - w, g
     - in
     - 72, 8
     - write words and gate enable, taken at clk2x rising edges
   * - oe_dq, oe_dqs
     - in
     - 1, 1
     - write drivers on, taken with the word and applied to its bits
   * - sel
     - in
     - 48
     - delay-line thermometer code
   * - trim_r, trim_f
     - in
     - 45, 45
     - sampler trim codes, bit 4 of each pin the sign
   * - cal
     - in
     - 1
     - DQ inputs tied to vref
   * - rstn
     - in
     - 1
     - slice_rstn
   * - word, wclk
     - out
     - 72, 1
     - read words and their clock
   * - edges, lvl
     - out
     - 7, 1
     - gated edge count and the strobe level at the enable's last rise
   * - mem_dq, mem_dq_oe
     - in
     - 9, 1
     - memory DQ driver inputs and enable
   * - mem_dqs, mem_dqs_oe
     - in
     - 1, 1
     - memory DQS_t driver input and strobe enable
   * - far_dq, far_dqs, far_dqs_oe
     - out
     - 9, 1, 1
     - write data and strobe at the memory's pads

Plusargs
--------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - plusarg
     - default
     - meaning
   * - +params=FILE
     - required
     - parameter file
   * - +die=FILE
     - none
     - die offsets offset_r_mv_P and offset_f_mv_P, P = 0 to 8, all 18 needed
   * - +idle_noise_mv=X
     - 0
     - peak of the idle strobe noise at the strx pins
   * - +sampler_noise_mv=X
     - 1.0
     - input-referred sampler noise, rms
   * - +jitter_ps=X
     - 1.5
     - random jitter of each sampling instant, rms
   * - +seed=N
     - 1
     - seed of the three random streams

The model prints the files, the corner, the noise, the jitter and the seed at time zero and again with every
window estimate.

Parameters
----------

The file holds one ``name value`` line per parameter, with ``#`` starting a comment. Every name must appear
exactly once. The model stops with a message naming the file and the parameter on a missing, repeated,
garbled (not a number, no value, or more than one) or unknown name, and on a value outside the range below.
``step_points`` must be a whole number, no table element may lie beyond it, the rising step must settle above
its start and the falling step below. The ranges are held in one table in model/lane_pkg.sv. The file is
written at the corner by the block runs (benches/blocks.py).

.. list-table::
   :header-rows: 1
   :widths: 34 8 20 38

   * - name
     - unit
     - range
     - measured by
   * - vdd_v, vddq_v, temp_c
     - V, V, C
     - 1 to 2.5, 0.1 to 1, -60 to 175
     - the corner
   * - write_ps
     - ps
     - 0 to 5000
     - ser8, predrv, drv and the channel
   * - enable_ps
     - ps
     - 0 to 3000
     - ser8 (enable copy) into the gate's en
   * - oe_dq_on_ps, oe_dq_off_ps, oe_dqs_on_ps, oe_dqs_off_ps
     - ps
     - -10000 to 10000
     - the slice's write side, enables sent with their words
   * - dqs_pad_rise_ps, dqs_pad_fall_ps
     - ps
     - 0 to 3000
     - memory-die driver and channel
   * - dqs_swing_mv
     - mV
     - 50 to 2000
     - strx
   * - idle_mv
     - mV
     - 1 to 1000
     - strx
   * - idle_tau_ps
     - ps
     - 10 to 100000
     - strx
   * - strx_rise_ps, strx_fall_ps
     - ps
     - 1 to 2000
     - strx
   * - gate_rise_ps, gate_fall_ps
     - ps
     - 1 to 2000
     - gate
   * - gate_setup_ps, lvl_setup_ps
     - ps
     - -500 to 500
     - gate
   * - gate_low_ps
     - ps
     - 0 to 2000
     - gate
   * - dline_rise_ps_C, dline_fall_ps_C (C 0 to 48)
     - ps
     - 1 to 5000
     - delay
   * - aperture_r_ps, aperture_f_ps
     - ps
     - -500 to 500
     - sampler
   * - trim_r_mv_N, trim_f_mv_N (N 0 to 31)
     - mV
     - -500 to 500
     - sampler
   * - word_ps
     - ps
     - 200 to 10000
     - demux
   * - dq_rest_mv
     - mV
     - -1000 to 1000
     - memory-die driver, channel and dqdly
   * - step_dt_ps
     - ps
     - 0.1 to 100
     - grid of the step runs
   * - step_points
     - count
     - 2 to 4096
     - grid of the step runs
   * - dq_rise_mv_K, dq_fall_mv_K
     - mV
     - -2000 to 2000
     - memory-die driver, channel and dqdly
   * - xt_rise_mv_K, xt_fall_mv_K
     - mV
     - -500 to 500
     - channel with both neighbours, and dqdly
   * - offset_r_mv_P, offset_f_mv_P (die file, P 0 to 8)
     - mV
     - -200 to 200
     - offset

tests/cases/model_nominal.txt is the tt file that the block runs write (``make model-nominal``, schematic),
and serves the model check and the logic bench.

Noise and jitter
----------------

- Idle noise: a seeded Gaussian sequence at 250 ps points with an rms of a third of the stated peak, clipped at
  the peak and interpolated linearly (about 2 GHz of bandwidth). It is added only while the strobe is
  released.
- Sampler noise: Gaussian, input referred, drawn for every decision.
- Random jitter: Gaussian, drawn for every sampling instant of every pin.
- The three streams are xorshift64* generators seeded through splitmix64 from +seed, with Box-Muller, so
  Verilator and Icarus draw the same numbers and one stream never shifts another.

Reports for the benches
-----------------------

A read is the last 64 edges of the memory strobe before it is released, and it is closed once its last edge
can have reached the samplers (reads_done then counts up). For each read the model keeps the preamble's low
period at the gate's ck, the enable's last rise at the gate before the first gated edge of the burst, and the
nominal sampling instant (jitter left out) of every gated edge, matched to the memory edge that launched it.
The preamble's low period runs from the memory driving the strobe low to bit 0's rise, both carried to the
gate's ck through the pad and strx delays, so an idle glitch that merges with it does not move it. A bench calls the functions below through a
hierarchical reference (``tb.model.gate_margin_ps()``). A figure that cannot be made counts a model error,
prints why and returns -1e9.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - call
     - returns, for the last closed read
   * - gate_margin_ps()
     - least distance of the enable's rise at the gate from either end of the preamble's low period at the gate's ck (ps)
   * - read_eye_mv(pin)
     - lowest one less highest zero of the gated bits, each at its own sampler's instant (mV)
   * - sampling_margin_ps(pin)
     - the lesser, over R and F, of the distance from the instants to the nearer eye edge at that sampler's threshold (ps), negative when the eye is closed at the instants
   * - centring_error_ps(pin)
     - the larger, over R and F, of the distance of the instants from the middle of that sampler's eye at its threshold (ps)
   * - first_bit_position()
     - where the sampling instant of bit 0's rising edge lies in bit 0 at the sampler input, 0 at its start and 1 at its end
   * - read_window_ps(pin)
     - read timing window at 1e-12 (ps), printed with its parts and assumptions
   * - reads_done, r1_checks, r1_failures, model_errors
     - counters

Eye edges are found by shifting all instants of one sampler together in 2 ps steps, then by bisection to below
0.01 ps. The read window is the narrower sampler's eye width at its threshold, less the strobe's duty-cycle
error at the code (the rise less fall delays of pad, strx, gate and delay line), an aperture allowance of 40 ps
and 14 sigma of the random jitter. Sampler noise enters the decisions, not this width.

Whenever bit 0's rising edge is gated, the model checks that its instant lies inside bit 0 at the sampler
input, bounded by the half points of the rising step launched with bit 0 and with bit 1 (design review R1). A
failure is printed as an R1 assertion and counted in r1_failures. The model also counts and prints a sel that
is not a thermometer code, a strobe driven from both ends and a DQ history too short for a report.

What it leaves out
------------------

- The strobe is a step at each pad crossing. Its own ISI, the crosstalk onto it and any ringing are left out,
  and noise is ignored while it is driven.
- The controller's own strobe reaches its pads at the far-pad time. The 4 mm flight only matters to offset
  calibration, which does not depend on timing.
- The gate's metastable window (gate-latch-race.md), the delay line's first-edge excess after a long low and
  the demux capture windows are not modelled. A decision is made at its instant with no resolve time.
- The samplers have no memory between decisions (about 0.3 mV in the schematic) and no kickback.
- Supply, vref disturbance and temperature are fixed for a run.
- Writes are logic levels at the far pads. The write eye is a transistor figure only.

Memory die for the benches
--------------------------

benches/sv/mem_die.sv is the bench memory die. On a clk rising edge that finds mem_write high it takes the next
64 far_dqs edges, one bit a pin at each, while far_dqs_oe is high. On a clk rising edge that finds mem_read high
it drives, after ``read_latency_ps``, a low preamble, 64 bits with DQS_t rising at bit 0 and toggling at the
start of every bit, a 1 ns low postamble, and then high impedance. The data are the bits last written, or
before any write a PRBS7 (x^7 + x^6 + 1) from ``prbs_seed[p]``. The bits of the last read are in ``sent[p]``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting (task or variable)
     - effect in every read
   * - set_latency(ps)
     - clk edge to the preamble's start (ps, real)
   * - set_preamble(ui)
     - preamble of 0 (absent), 1, 2 or 4 UI (default 4)
   * - set_glitch(from_ui, to_ui)
     - DQS_t driven low between these times, in UI from the preamble's start
   * - set_extra_beats(n)
     - n strobe edges ahead of the preamble, the first a fall from the idle
   * - set_failing_pin(pin, mode)
     - data of one pin inverted (1), stuck low (2) or stuck high (3)
   * - set_neighbours(pin, mode)
     - both neighbours of a pin send its bits (1), their complement (2) or zeros (3)
   * - set_pattern(pin, bits)
     - a fixed 64-bit pattern for one pin, bit 0 first
   * - prbs_seed[p]
     - PRBS7 seed of pin p before any write
   * - clear_knobs()
     - back to a clean read with a 4 UI preamble

Running it
----------

benches/verilate.py builds and runs Verilator benches for this and the other SystemVerilog benches:
``build(sources, top, folder)`` makes the binary (``--binary --timing --assert``, C++ at -O1, unknown initial
values random from a fixed seed), and ``run(binary, plusargs, expect)`` returns the output. Either raises
VerilatorError on a build error, a non-zero exit, a fatal message or a missing expected line. A bench bounds
its own run by a cycle count; the wall-clock guard of ``run`` only catches a hung process.

``make model-check`` builds benches/sv/model_check.sv once and runs tests/test_model.py. The testbench drives the
model with a behavioural controller and the memory die. Its cases and what they gave (model, tt file of
the block runs):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - result
   * - openings from -5.5 to +2.5 UI of bit 0's rise at the gate's ck, held 65 UI
     - 60, 62, 62, 64, 64, 64, 62, 62, 60 edges; lvl 1 in the idle and in bits 0 and 2; gate margin as computed (750 ps at -1.5 UI)
   * - rstn after a read
     - edges 64 and then 0, lvl 0
   * - openings after the postamble, before and after the return to idle
     - 1 edge and 0 edges, lvl 1 after (the strobe crosses zero 78.5 UI after bit 0)
   * - read and write-back at the centred code (13)
     - 0 of 576 bits wrong each; bit 0 sampled at 0.494 of bit 0; eyes 106.8 to 107.1 mV, margins 232.0 to 232.4 ps, windows 416.1 to 416.9 ps
   * - linear-ramp steps and a 5 mV crosstalk box (hand computed, at two codes, one with R and one with F further from the eye's middle)
     - eye 100.0 mV on pin 4 and 110.0 mV on pin 0; margin, centring and window each as computed
   * - the same with a +30 mV die offset on pin 4's R sampler
     - the margin moves by 50 ps as computed
   * - memory die settings
     - a 2 UI preamble gives two low-strobe openings; without a preamble the gate starts at bit 2; two extra
       beats add two edges; the glitch turns lvl to 0; an inverted pin, a fixed pattern and a stuck pin are
       read back as sent
   * - 1,000 reads
     - 0 bit errors, 1,000 R1 checks and no failure
   * - DQ tables one UI early (deliberate bug in a copy)
     - the R1 assertion fires in both reads (bit 0 sampled at 1.50)
   * - idle noise of 60 and 300 mV peak, gate open in the idle
     - 64 edges, then more than 64, repeated exactly for one seed
   * - cal closed, trim codes 0, 1, 16 and 17
     - near half (as the file's threshold at that code predicts against 1 mV of noise), none, near half and all ones of 288 decisions
   * - sel of 0x5
     - reported, code 2 taken
   * - missing, repeated, garbled, unknown and out-of-range names, in small files and in table elements
     - the run stops with the file and the parameter named
   * - Icarus on the noise, calibration and memory die cases
     - the same output as Verilator

A Verilator build of the model, the memory die and the check bench takes about 40 CPU seconds (two compile
jobs), and the 1,000-read case 0.7 CPU seconds. The whole check takes about 46 CPU seconds.

Model bench
-----------

The ``model`` bench trains the controller logic on the model at one corner. ``python3 -m benches.lane model``
first runs the block decks at the corner through ``blocks.write_parameters``, which writes params.txt into the
run folder, and then builds benches/sv/model_sweep.sv (``aargate_ctrl``, ``lane_model`` and ``mem_die``) in
Verilator there. Nothing is taken from another run. The testbench reads every result through the registers and
the model's report functions, and benches/training.py turns its lines into figures.

Each bring-up starts with a controller reset, so the logic keeps nothing from the arrival before. Start is
written with DBI off and the default registers: first scan position 24, training hold 65 UI, read gap 5, so read
commands are 80 ns apart and the bus idles for at least 46 ns between a postamble and the next preamble. Once
ready is high, one host read is made at the trained codes. Its beats are compared with the bits that the memory
die sent on all nine pins, and the model's reports of that read are taken: the gate margin, and on every pin the
centring error, eye height, sampling margin and read window.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - run
     - bring-ups
   * - quiet
     - 81 read latencies from 18.0 to 22.0 ns in 50 ps steps, 4 UI preamble, no idle noise
   * - noise
     - the same latencies with idle noise of 66 mV peak at the strx pins (seed 7), the level that the strobe
       bench scales its own noise to
   * - one_point
     - 1 UI preamble at four latencies, each placing the enable of gate position 31, 35, 39 or 43 in the middle
       of the range that both sees the preamble's low at lvl and passes bit 0's rise (from the corner's
       ``dqs_pad_*``, ``strx_*``, ``lvl_setup_ps`` and ``gate_setup_ps``)

The preamble reaches the gate 18.3 to 24.5 ns after the clk edge that samples mem_read at every corner, so the
whole pass run and at least ten idle-high openings ahead of it fall inside the scan. The latency steps move the
arrival across the UI grid ten times, so the ties of review case D1 are covered.

The two sweeps run at once, then the one-point run. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - figure
     - meaning
   * - arrivals
     - latencies that reach ready with no error flag in both the quiet and the noise sweep
       (arrivals_quiet and arrivals_noise count each sweep)
   * - gate_margin_ps
     - least ``gate_margin_ps()`` over every trained read
   * - centre_error_ps
     - largest ``centring_error_ps(pin)`` over pins and trained reads
   * - false_alarms
     - 4 UI bring-ups that raised the isolated-point alarm
   * - missed_alarms
     - one-point bring-ups without the isolated-point alarm
   * - one_point_runs
     - one-point bring-ups whose steps ended without a time-out
   * - read_margin_ui
     - least ``read_window_ps(pin)`` over pins and trained reads, in UI, printed with the jitter and sampler noise
       that the model states
   * - read_eye_mv, sampling_margin_ps
     - least eye height and sampling margin over pins and trained reads
   * - centring_at_end
     - trained reads whose centring pass run touched code 0 or 48 (D4)
   * - read_bits, read_errors
     - bits compared in the reads at the trained codes, and those wrong
   * - r1_checks, r1_failures
     - the model's R1 check in the reads at the trained codes
   * - cpu_blocks_s, cpu_build_s, cpu_sweeps_s, cpu_s
     - CPU seconds of the block decks, the Verilator build, the sweeps, and of every child process

A line for every bring-up gives the latency, gate position, delay code with its pass run, gate margin,
centring error, narrowest window, the R1 position of bit 0 and the read errors. A bring-up without ready shows
its error and alarm flags and its scan, one letter a position: P passed, h failed with lvl 1, l failed with lvl
0. The run fails on a build error, a crash, a model error, a report line that does not read, or a ready
bring-up without its reports. During centring the codes past the eye make the model print R1 assertions, because
the delay line spans more than a UI at tt and ss. Those reads are not the trained ones, so only the R1 counts of
the reads at the trained codes are figures.

Results of ``signoff sim signoff/aargate.toml model --corner tt|ss|ff`` (runs build/signoff/model_tt,
model_ss and model_ff), from the model with parameters that the block runs measured on the schematics in the
same run:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - figure
     - tt
     - ss
     - ff
   * - arrivals (quiet, noise)
     - 81 (81, 81)
     - 81 (81, 81)
     - 81 (81, 81)
   * - gate_margin_ps
     - 648.4
     - 660.1
     - 612.4
   * - centre_error_ps
     - 27.8
     - 14.6
     - 29.1
   * - false_alarms, missed_alarms, one_point_runs
     - 0, 0, 4
     - 0, 0, 4
     - 0, 0, 4
   * - read_margin_ui
     - 0.828
     - 0.790
     - 0.856
   * - read_eye_mv
     - 108.2
     - 118.8
     - 115.6
   * - sampling_margin_ps
     - 218.1
     - 225.9
     - 219.4
   * - gate positions, delay codes
     - 36 to 44, 14 and 15
     - 36 to 44, 10
     - 36 to 44, 21 and 22
   * - centring pass runs
     - 0 to 29 or 30
     - 0 to 21
     - 0 to 43 or 44
   * - centring_at_end
     - 162 of 162
     - 162 of 162
     - 162 of 162
   * - read_errors of read_bits
     - 0 of 93,312
     - 0 of 93,312
     - 0 of 93,312
   * - r1_failures of r1_checks (bit 0 sampled at)
     - 0 of 162 (0.53, 0.55)
     - 0 of 162 (0.50)
     - 0 of 162 (0.54, 0.56)
   * - cpu_s (blocks, build, sweeps)
     - 290 (203, 47, 60)
     - 246 (166, 42, 56)
     - 260 (184, 42, 51)

The read margin assumes 1.5 ps rms of random jitter and 1 mV rms of sampler noise, with 14 sigma of the jitter
taken off. Every one-point bring-up found exactly one passing position and ended with the isolated-point alarm
and the short-preamble error, as the training rules ask.

The pass run of centring begins at code 0 at every corner and every arrival, so the run-at-end alarm is raised
in every bring-up. With a relative insertion of +14 to +36 ps the code-0 instant already lies inside the eye, and
the middle of the run sits late by half of what the run loses below code 0. This is the case of review item D4,
and it is what the centring error above measures. It stays inside the 40 ps of the specification at the three
corners.

The fault fault_circuit_model (tests/faults/circuit_model.patch) draws the low-threshold tail of strx's
amplifier B 3.5 um long instead of 0.35 um. Amplifier B then switches late: the block runs measure strx at
335 ps rising and 133 ps falling at tt (133 and 135 ps clean), and with the two sampler instants skewed the
trained code can no longer sit in the middle of both eyes. In a patched copy at tt the row centre_error read
148.8 ps while every other row of the bench still passed; the fault run of the clean-clone CI run gives the other
corners.

The lane bench builds the same testbench and makes one bring-up at the lane's own arrival, then reads the lane's
burst at the trained codes. Its comparison with the transistor lane is in doc/notes/lane-model-agreement.md.
