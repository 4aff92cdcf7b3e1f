Controller logic
================

The controller logic brings the lane up and then carries host bursts. After a controller reset and a vref
settling wait it calibrates the offset of every sampler, places the read gate with a preamble-checked scan, and
centres the strobe in the read eye with the delay line. It then serves 64-bit write and read bursts for eight DQ
bits with DBI-DC on pin 8, and a PRBS write and read loop on all nine pins. The logic is synthesisable
SystemVerilog in ``rtl/``, one module a file, on clk (125 MHz) and clk2x (250 MHz) from one source, with the
read FIFO written by the slices' word clock.

We count everything in clk cycles and in UI positions. The training rules below are the ones built, and each
names the design review case that it answers (doc/design_review.rst).

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - module
     - function
   * - ``aargate_ctrl``
     - Top. Routes the burst engine to the step that owns it, drives the static outputs (sel, trims, cal)
       between bursts, holds the PRBS units and the DBI path.
   * - ``seq``
     - Bring-up sequencer: reset, vref wait, offset calibration, gate training, centring, then done or error,
       with a time-out on every step.
   * - ``regs``
     - Register file: control, status, flags, trained codes and overrides, curve dumps, PRBS counters and timing.
   * - ``burst``
     - Burst engine shared by every step: read, write and calibration bursts, read spacing, the edge and level
       capture after a read, the slice reset and the FIFO flush.
   * - ``offset_cal``
     - Sampler offset calibration over trim codes -15 to +15.
   * - ``gate_train``
     - Gate scan over 32 positions, run rules, early and late classes, curve store.
   * - ``centre_train``
     - PRBS write, delay sweep 0 to 48, pin mask and longest pass run.
   * - ``mission``
     - Host bursts and the PRBS loop after bring-up.
   * - ``prbs``
     - PRBS7, PRBS15 or PRBS31 generator and checker of one pin, 16 bits a cycle.
   * - ``dbi``
     - DBI-DC encode and decode of the 16 bytes of a beat.
   * - ``gearbox``
     - 16-bit beats on clk to 8-bit words on clk2x, and read words paired back into beats.
   * - ``rdfifo``
     - 16-word Gray-pointer FIFO from wclk to clk2x.
   * - ``dline_code``
     - Delay code to the 48 thermometer selects.
   * - ``reset_sync``, ``bit_sync``
     - Reset release and two-flop synchroniser.

Ports
-----

Pin p of a 72-bit bus is bits [8p+7:8p], of a 45-bit bus bits [5p+4:5p], and of a 128-bit host beat bits
[16p+15:16p], bit 0 first on the wire.

.. list-table::
   :header-rows: 1
   :widths: 14 6 7 12 61

   * - port
     - dir
     - width
     - clock
     - meaning
   * - clk
     - in
     - 1
     -
     - 125 MHz
   * - clk2x
     - in
     - 1
     -
     - 250 MHz, rising edges on clk's
   * - rst_n
     - in
     - 1
     - async
     - controller reset, low active, at any time
   * - reg_addr
     - in
     - 8
     - clk
     - register word address
   * - reg_write
     - in
     - 1
     - clk
     - write strobe
   * - reg_wdata
     - in
     - 32
     - clk
     - write data
   * - reg_rdata
     - out
     - 32
     - clk
     - data of reg_addr, combinational from the registers
   * - host_write
     - in
     - 1
     - clk
     - starts a write burst, beats on host_wdata in this and the next 3 cycles
   * - host_read
     - in
     - 1
     - clk
     - starts a read burst
   * - host_wdata
     - in
     - 128
     - clk
     - write beat
   * - host_ready
     - out
     - 1
     - clk
     - bring-up done, no burst in flight and the PRBS loop off
   * - host_rdata
     - out
     - 128
     - clk
     - read beat after DBI decoding
   * - host_rvalid
     - out
     - 1
     - clk
     - high in each cycle that carries one of the 4 read beats
   * - ready
     - out
     - 1
     - clk
     - bring-up done
   * - error
     - out
     - 1
     - clk
     - any error flag set
   * - alarm
     - out
     - 1
     - clk
     - any alarm flag set
   * - mem_read, mem_write
     - out
     - 1 each
     - clk
     - one-cycle commands to the bench memory die
   * - w
     - out
     - 72
     - clk2x
     - write words
   * - g
     - out
     - 8
     - clk2x
     - gate enable, one bit a UI
   * - oe_dq, oe_dqs
     - out
     - 1 each
     - clk2x
     - write drivers on, for the word on w in the same cycle
   * - sel
     - out
     - 48
     - static
     - delay-line thermometer code
   * - trim_r, trim_f
     - out
     - 45 each
     - static
     - sampler trims, bit 4 set for negative codes
   * - cal
     - out
     - 1
     - static
     - cal switches closed
   * - slice_rstn
     - out
     - 1
     - async
     - slice reset, low while rst_n is low
   * - word
     - in
     - 72
     - wclk
     - read words
   * - wclk
     - in
     - 1
     -
     - word clock of slice 0
   * - edges
     - in
     - 7
     - settled
     - gated edge count of the last read
   * - lvl
     - in
     - 1
     - settled
     - strobe level at the enable's last rising edge

Burst timing and gate positions
-------------------------------

A burst is 64 bits a pin: four clk beats of 16 bits, or eight clk2x words. The engine registers beat n of a
burst on the n-th clk edge after it starts. The gearbox loads the first word of a beat at the clk2x edge in the
middle of the next clk cycle and the second word at the edge after, which coincides with clk, so the serialiser
takes the two words one and one and a half clk periods after the beat was registered.

Let T\ :sub:`r` be the clk rising edge at which mem_read is high when sampled, one clk period after the edge that
raises it. Gate position p is the UI counted from T\ :sub:`r` at which the first enable one leaves the gate
serialiser:

    t(p) = T\ :sub:`r` + LAUNCH + p UI, with LAUNCH = 1.6 ns and UI = 0.5 ns.

The enable bit of UI p is bit (p mod 8) of the g word that the serialiser takes at T\ :sub:`r` + 4 ns ×
floor(p / 8). The enable stays high for the hold that the read asks for and the stream ends with the beat that
holds its last one. Positions run from 0 to 255. The scan covers positions ``scan_first`` to ``scan_first`` + 31.
``scan_first`` is a register, 24 after reset, which keeps the whole pass run inside the scan for a preamble that
reaches the gate about 13 to 27 ns after T\ :sub:`r`. A testbench with another read latency sets it.

Writes keep the same grid. Bit 0 of a write burst leaves at T\ :sub:`w` + LAUNCH, where T\ :sub:`w` is the clk
edge that samples mem_write high, and oe_dq and oe_dqs are high with the eight words of the burst. A calibration
burst has no command. Its enable ones and oe_dqs cover UI 0 to 63 counted the same way from one clk period after
its first beat.

The testbench must give clk and clk2x rising edges in the same time step (both set in the active region, for
example from one process). The gearbox finds the phase of clk by comparing a clk-domain toggle with its last
clk2x sample, and every clk2x register that the clk domain reads changes only on the mid-cycle edge.

Bring-up sequence
-----------------

After rst_n the sequencer holds the slices in reset for four cycles and waits in IDLE for ``start``. ``restart``
clears every trainer and flag from any state and runs the sequence again from the vref wait. The ``mode`` bits
of CONTROL skip steps, and a skipped step leaves its codes at zero unless an override is set.

.. list-table::
   :header-rows: 1
   :widths: 8 20 52 20

   * - step
     - name
     - what happens
     - limit (clk cycles)
   * - 0
     - RESET
     - slice_rstn low, trainers, burst engine, FIFO and flags cleared
     - 4
   * - 1
     - IDLE
     - waits for ``start``
     -
   * - 2
     - VREF
     - waits for vref to settle
     - ``vref_wait``, 250
   * - 3
     - OFFSET
     - offset calibration, cal closed
     - ``timeout_offset``, 4096
   * - 4
     - GATE
     - gate training
     - ``timeout_gate``, 32768
   * - 5
     - CENTRE
     - read centring
     - ``timeout_centre``, 8192
   * - 6
     - DONE
     - ready high, host bursts and the PRBS loop
     -
   * - 7
     - ERROR
     - ready low, error high, no bursts until a restart
     -

A time-out sets the error flag of its step and ends the sequence in ERROR. A step that ends with an error flag
does the same. Alarms and a masked pin are flagged and the sequence goes on. On the testbench stand-in the
steps took about 700, 3,200 and 1,300 cycles, so the defaults leave a margin of six or more.

A reset at any time returns every trainer, the burst engine and the sequencer to idle with nothing kept, and
slice_rstn goes low at once.

Burst engine
------------

Every step asks the engine for bursts, and only the owner of the current step is heard. A read registers
mem_read and the first enable beat on the same clk edge. The engine then waits ``settle`` cycles (default 8)
after its last enable beat, takes edges and lvl from their synchronisers, holds slice_rstn low for two cycles
and, for training reads, flushes the read FIFO and the gearbox pairing for four. Only then does it report the
read done.

Read commands are at least ``read_gap`` + 5 cycles apart. A preamble and its burst last 34 ns, under five
cycles, so the bus is idle for at least 8 ns × ``read_gap`` + 6 ns between the end of one burst and the next
preamble (46 ns at the default of 5). The same spacing holds before calibration bursts.

Offset calibration
------------------

With cal closed and oe_dq low, each burst holds oe_dqs and the gate enable high over the same 64 UI, so the
controller's own strobe driver gives each sampler 32 decisions with its input tied to vref. All 18 trims step
together from -15 to +15. For each sampler the ones are counted over its 32 decisions, the rising-edge sampler (R) from the even
word bits and the falling-edge sampler (F) from the odd ones.

- The code kept is the first one that gives exactly 16 ones, or of the two codes about the first crossing of 16
  the one nearer to 16 (the earlier one on a tie). The rule does not depend on the direction of the trim.
- A sampler without a crossing in range keeps code 0 and is marked in CAL_FAIL, which is a calibration error.
- A burst that returns fewer than four beats sets its own error flag.
- slice_rstn is pulsed and the FIFO flushed after each burst.

Gate training
-------------

The scan reads four times at each of the 32 positions, with the enable held for ``train_hold`` UI (default 65,
preamble + BL - 3, see doc/notes/gate-train-hold.md). A position passes when lvl is 0 and edges is exactly 64 in
all four reads (C1, C2, R5). The curve keeps, for every position, the edge count of its last read, lvl (1 when
any read saw the strobe high at the opening) and the pass bit. After every training read slice_rstn is pulsed
and the FIFO and the gearbox pairing are flushed, once edges and lvl have been taken (C4).

The rules are counted in positions (D1):

- A run is a stretch of consecutive passing positions. The low openings of a run are the consecutive lvl 0
  positions from the start of the stretch that holds it to the first position after the run. Openings further
  on lie in the burst, and on the grid they can read low as well (doc/notes/gate-low-openings-grid.md).
- No run is an absent-preamble error (R3).
- One run is taken whatever its length. A run of five or more raises the false-window alarm (C2), and a run of
  one position raises the isolated-point alarm.
- Several runs raise the false-window alarm. The run taken is the last run of 2 to 4 positions whose low stretch
  follows an opening on the idle high, which is any stretch that does not start at the first scan position
  (D3). The last is taken because an opening after the preamble falls inside the burst and cannot pass, so a
  run made by an idle glitch always comes earlier. Several runs with none to take is an error.
- A taken run with fewer than three low openings is a preamble error (C1).
- The gate opens at the lower middle of the taken run, its first position plus (length - 1) / 2 rounded down.
- With a run taken, failing positions ahead of it are early and those after it late (C3). Without one, each
  failing position is read once more with the gate held 2 UI longer. A count that rises by exactly two marks it
  early and any other change, none included, marks it late (D2).

The classes are 1 pass, 2 early, 3 late, and 0 for a position not judged.

Read centring
-------------

With the gate fixed, centring loads the PRBS7 generators of all nine pins with their seeds, writes one burst to
the memory die through the normal write path (mem_write and four beats, DBI bypassed, so that pin 8 also
carries PRBS), and then reads it back at every delay code from 0 to 48 with the mission gate.

- A code passes for a pin when all four beats arrive and every bit matches at zero shift, beat 0 included (R5).
- Pins that pass at no code are set in PIN_MASK and left out, which is an error flag that does not stop the
  sequence. A code passes when every pin left in passes.
- The code is the lower middle of the longest pass run (the first of equal runs). There is no unwrap (R6). A run
  that touches code 0 or 48 raises an alarm (D4). No passing code, or every pin masked, is an error.

Mission mode
------------

When ready is high, host_write and host_read start a burst on the clk edge that samples them, and host_ready
stays low until the burst is done. A host write takes its four beats from host_wdata in the cycle of host_write
and the next three. Each byte (the eight DQ pins in one UI) with more than four zeros is sent inverted with pin 8
low, so no more than four of the nine pins are low in any UI. With DBI off, pin 8 stays high and nothing is
inverted. A host read returns its beats on host_rdata with host_rvalid high, decoded the same way.

Mission reads open the gate at the trained position, or its override, for ``mission_hold`` UI (default 67). A
gate at the middle of the preamble then closes in the middle of the 2 UI postamble. slice_rstn is pulsed after
every mission read (L4). The FIFO is not flushed in mission mode.

With ``prbs_run`` set the host port is closed and the loop writes a PRBS burst on all nine pins and reads it
back, over and over. The generator of each pin runs on from burst to burst. The checker is the same register,
restored to the state that started the write, because the memory returns the burst written last. Each read
adds 64 to PRBS_BITS and the errors of each pin to its counter, with 16 errors for every beat that never came.
The counters saturate and are cleared when a run starts or by ``prbs_clear``. Seeds are all ones with the low 4
bits inverted by the pin number, so pin 0 starts from 0x7F like the bench stimulus.

Registers
---------

32-bit registers at word addresses. W1C flags clear where a one is written. A write of a code out of range is
refused, the old value stays, and the range alarm is set. The code field is checked whether the use bit is set
or not, so an override is switched off by writing its use bit low with a code in range.

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 10 52

   * - address
     - register
     - field
     - reset
     - meaning
   * - 0x00
     - CONTROL
     - [0] start
     - 0
     - starts bring-up from IDLE, reads 0
   * -
     -
     - [1] restart
     - 0
     - clears and reruns bring-up from any state, reads 0
   * -
     -
     - [4:2] mode
     - 0
     - skip offset calibration (bit 2), gate training (bit 3), centring (bit 4)
   * -
     -
     - [5] dbi
     - 1
     - DBI-DC on host bursts
   * -
     -
     - [7:6] prbs_select
     - 0
     - 0 PRBS7, 1 PRBS15, 2 PRBS31
   * -
     -
     - [8] prbs_run
     - 0
     - PRBS loop in mission mode
   * -
     -
     - [9] prbs_clear
     - 0
     - clears the PRBS counters, reads 0
   * - 0x01
     - STATUS
     - [0] ready, [1] error, [2] alarm, [3] host_ready, [4] busy, [10:8] step
     - 0
     - busy is a burst in flight, step as in the sequence table
   * - 0x02
     - ERRORS (W1C)
     - [0] offset time-out, [1] gate time-out, [2] centre time-out
     - 0
     - step time-outs
   * -
     -
     - [3] calibration, [4] short burst
     - 0
     - a sampler without a crossing, a calibration burst of other than four beats
   * -
     -
     - [5] absent, [6] short preamble, [7] no window
     - 0
     - gate training errors
   * -
     -
     - [8] no centre, [9] pin masked
     - 0
     - no passing delay code, a pin left out (does not stop the sequence)
   * - 0x03
     - ALARMS (W1C)
     - [0] false window, [1] isolated point, [2] run at an end, [3] range
     - 0
     - none stops the sequence
   * - 0x04
     - CAL_FAIL
     - [17:0]
     - 0
     - R of pin p at bit p, F of pin p at bit 9 + p
   * - 0x05
     - GATE_RESULT
     - [7:0] position, [15:8] first, [23:16] last, [24] taken
     - 0
     - trained gate position and the taken run
   * - 0x06
     - GATE_COUNTS
     - [5:0] runs, [13:8] low openings
     - 0
     - runs in the scan (saturating), low openings of the taken run
   * - 0x07
     - CENTRE_RESULT
     - [5:0] code, [13:8] first, [21:16] last, [24] at end
     - 0
     - trained delay code and its pass run
   * - 0x08
     - PIN_MASK
     - [8:0]
     - 0
     - pins left out of centring
   * - 0x09
     - CODES
     - [7:0] gate position, [13:8] delay code
     - 0
     - codes in use, overrides applied
   * - 0x10 + p
     - TRIMS, p = 0 to 8
     - [7:0] R, [15:8] F, [20:16] R out, [28:24] F out
     - 0
     - trained trims (signed) and the codes on trim_r and trim_f (sign and magnitude)
   * - 0x20
     - GATE_OVERRIDE
     - [7:0] position, [31] use
     - 0
     - refused outside ``scan_first`` to ``scan_first`` + 31
   * - 0x21
     - DELAY_OVERRIDE
     - [7:0] code, [31] use
     - 0
     - refused above 48
   * - 0x22 + p
     - TRIM_R_OVERRIDE
     - [7:0] trim (signed), [31] use
     - 0
     - refused below -15 or above 15
   * - 0x2B + p
     - TRIM_F_OVERRIDE
     - [7:0] trim (signed), [31] use
     - 0
     - as TRIM_R_OVERRIDE
   * - 0x40
     - SCAN_FIRST
     - [7:0]
     - 24
     - first scan position, refused above 224
   * - 0x41
     - HOLDS
     - [7:0] training, [15:8] mission
     - 65, 67
     - enable holds in UI
   * - 0x42
     - READ_GAP
     - [7:0]
     - 5
     - clk cycles, read commands at least ``read_gap`` + 5 apart
   * - 0x43
     - SETTLE
     - [7:0]
     - 8
     - clk cycles from the last enable beat to taking edges and lvl
   * - 0x44
     - VREF_WAIT
     - [31:0]
     - 250
     - clk cycles
   * - 0x45
     - TIMEOUT_OFFSET
     - [31:0]
     - 4096
     - clk cycles
   * - 0x46
     - TIMEOUT_GATE
     - [31:0]
     - 32768
     - clk cycles
   * - 0x47
     - TIMEOUT_CENTRE
     - [31:0]
     - 8192
     - clk cycles
   * - 0x50
     - PRBS_BITS
     - [31:0]
     - 0
     - bits checked on each pin
   * - 0x51 + p
     - PRBS_ERRORS
     - [31:0]
     - 0
     - bit errors of pin p
   * - 0x60 + i
     - GATE_CURVE, i = 0 to 31
     - [6:0] edges, [7] lvl, [8] pass, [10:9] class, [11] scanned, [22:16] re-read edges, [23] re-read
     - 0
     - scan position ``scan_first`` + i
   * - 0x80 + c
     - CENTRE_TABLE, c = 0 to 48
     - [8:0]
     - 0
     - pins that passed at delay code c

Other addresses read 0.

Clock crossings
---------------

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - signal
     - from, to
     - how
   * - tx beats, gate and oe bits
     - clk, clk2x
     - same source; the gearbox picks the word by clk phase and samples beats half and one clk period after they
       are registered
   * - clk_toggle
     - clk, clk2x
     - same source; sampled every clk2x edge to find the mid-cycle edge
   * - rx beat and its valid
     - clk2x, clk
     - same source; changed only on the mid-cycle clk2x edge, so clk samples them half a period later
   * - flush
     - clk, clk2x
     - same source; clears the read pointers and the pairing synchronously
   * - word
     - wclk, clk2x
     - rdfifo: data written on wclk, read after the Gray write pointer has crossed two clk2x flops
   * - read pointer
     - clk2x, wclk
     - Gray code through two wclk flops, for the full flag only
   * - FIFO write-side reset
     - clk2x, wclk
     - asynchronous clear from a clk2x flop, asserted and released only between bursts while wclk has no edges
   * - edges, lvl
     - slice, clk
     - two flops each; quasi-static after a read and taken ``settle`` cycles after the last enable beat
   * - sel, trim_r, trim_f, cal
     - clk, slices
     - static; loaded only while no burst is in flight
   * - slice_rstn
     - clk, slices
     - flop output, cleared at once by rst_n, pulsed two cycles after each read
   * - rst_n
     - async, clk and clk2x
     - asserted at once, released on the second edge of each clock

wclk runs only inside a burst, so the FIFO's write side sees the read pointer only on wclk edges and its copy is
stale when a burst starts. The FIFO holds 16 words, two bursts, so that a stale full flag can never refuse a word
of a burst. Its pointers are cleared only by rst_n, a restart or the flush after a training read. If rst_n is
released while wclk is running, the write side can start out of step; the next training flush puts it right.

Checks
------

``make rtl-lint`` runs ``verilator --lint-only -Wall`` on the top with no warning and no waiver other than the
unconnected full flag of the FIFO. ``make rtl-synth`` runs Yosys with read_slang on every file, synthesises
``aargate_ctrl``, and fails on an error, a missing or unlisted file, a latch cell or a logic loop (``check
-assert``; an incomplete ``always_comb`` comes out of read_slang as a loop rather than a latch). Both first
compile every file with ``iverilog -g2012``.

``make rtl-unit`` builds each unit testbench in ``benches/logic/unit`` with ``verilator --binary --timing``,
runs it, prints its failure count and fails on any failure.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - testbench
     - what it checks
   * - prbs_tb
     - PRBS7 from 0x7F against 240 bits of the bench stimulus (``benches.stimulus.prbs7``), its period, PRBS15
       and PRBS31 against a serial register, and the check of a written burst with one error
   * - dbi_tb
     - every byte in every UI with DBI on and off: round trip, inversion for more than four zeros, at most four
       low pins of nine
   * - dline_code_tb
     - every 6-bit code
   * - gearbox_tb
     - beat to word latency and order, pairing at the word clock rate (eight beats on eight consecutive cycles),
       random arrivals, a flush of a half pair, and no receive change on a clk edge
   * - rdfifo_tb
     - 30 bursts from a word clock of 4.0, 3.87 and 4.21 ns against a 4 ns clk2x, full, a flush with words
       unread, and a reset mid-burst
   * - gate_train_tb
     - a behavioural strobe, gate latch, lvl flop and edge counter: off the grid, on the grid with each tie both
       ways, a 2 UI preamble, no strobe, no preamble with a noisy return, idle glitches 1.6 and 0.7 UI ahead, a
       glitch after an idle-high opening, a one-point window, a 6 UI preamble, three given curves for the run
       rules, a reset and a clear mid-scan
   * - offset_cal_tb
     - crossings rising and falling, exactly 16, a tie, none in range either way, both ends of the range, a
       short burst, a clear and a reset
   * - aargate_ctrl_tb
     - the top around a behavioural stand-in of the slices and the memory die: bring-up to the expected gate
       position, delay code and trims, host bursts with DBI on and off, the PRBS loop at every polynomial with
       and without a closed eye, refused and accepted overrides, a reset mid-scan, a dead pin, a failed
       calibration, no strobe and a gate time-out; it also checks the read spacing, a slice reset after every
       read and no static change during a burst

Results of ``make rtl-synth``, ``make rtl-lint`` and ``make rtl-unit`` on this machine (Yosys 0.69 with
read_slang, Verilator 5.046, Icarus 13.0):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - result
   * - rtl-synth
     - 26,646 cells (generic Yosys gates), 5,041 flip-flops, no latch, no logic loop, about 20 s
   * - rtl-lint
     - no warning
   * - rtl-unit
     - 8 testbenches, 0 failures

Logic bench
-----------

The logic bench closes the logic's loops around the lane model (doc/model.rst) and the bench memory die. Its
testbench, benches/sv/logic_bench.sv, holds ``aargate_ctrl``, ``lane_model`` and ``mem_die``, with clk and clk2x
set by one process. The model reads the tt parameter file (tests/cases/model_nominal.txt) and the sampler
offsets of tests/cases/logic_die_spread.txt, which lie between -30 and +30 mV. One Verilator binary runs one
case a run (``+case=NAME``), bounded by 60,000 clk cycles. Every case starts from a controller reset, runs a
whole bring-up and checks:

- the flags: ERRORS, ALARMS, the error, alarm and ready outputs, and the step it ends in;
- the trims: each sampler's code is one of the two about the zero crossing of its trim threshold plus its die
  offset, the nearer one or either whose threshold lies within 2.5 times the sampler noise (rms) of zero, or
  either when the nearer one lies more than 1.2 times the noise from zero (both counts may then read 0 and 32 and
  tie; doc/notes/logic-bench-trim-ties.md), and a sampler without a crossing keeps code 0 and is marked in
  CAL_FAIL;
- the gate training: position, run, number of runs, low openings, and every curve word (edges, lvl, pass,
  class, re-read count);
- the centring: the delay code, its run, the at-end flag and the pin mask follow the rules from the table the
  logic dumps, and that table agrees with the model's eye at the trained code (a code more than 10 ps inside
  both eye edges of a pin's samplers must pass on that pin, and one more than 10 ps outside must fail);
- the data: the first mission read returns the burst the die sent, with bit 0 sampled inside bit 0, and a host
  write of known data is checked at the die for its DBI-DC code and read back equal.

The expected training results are worked out in the testbench from the model's timing. For the die's settings it
places the strobe's edges at the gate's ck (pad and strx delays, and the return to the idle high after a
release), then gives each opening its lvl and edge count from the gate's equations, and applies the rules above.
A case also checks that its set-up gives the scan it is meant to give, for example one run of 3 with 4 low
openings. At every read command the gate must be closed and the edge count cleared, and model errors and
overlapping reads at the die are counted as failures.

Positions are placed by the die's read latency, given as the time by which one opening precedes bit 0's rise at the gate's
ck. Off the grid the middle of the three passing positions leads by ``gate_setup_ps`` + 750 ps, the middle of
the pass window. On the grid an opening samples lvl within a few ps of bit 0's rise, and the one four positions
earlier as close to the preamble's fall. At tt the low period at the gate is 4.7 ps shorter than 4 UI (pad and
strx together fall 4.7 ps later than they rise, tests/cases/model_nominal.txt), so half that gap past bit 0's
rise puts both ties high, and each tie case puts one tie 2 ps on its high side and the other on its low side.
The cases place their openings from the sign of the gap, because it changes with the receiver: the strx before
its low-threshold tail made the low period 1.5 ps longer than 4 UI and both ties low. In the model a released strobe
relaxes from its full driven level and crosses back to its idle high about 6.3 ns later at the gate, so the
glitch cases drive their 0.3 UI glitch 12 to 12.5 UI ahead of the preamble for its low to end within the last
UI before the preamble's fall.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - case
     - set-up and what it checks
     - what it gave
   * - bringup
     - off the grid, run about position 40; host write and read of known data
     - gate 40, run 39 to 41, 4 low openings; no error
   * - calfail
     - R sampler of pin 3 at +80 mV (tests/cases/logic_die_calfail.txt), beyond the trim range; the others trained
     - CAL_FAIL bit 3 alone, calibration error, ERROR; no gate training
   * - no_preamble
     - no preamble (C3 as well: early and late without a run, by the re-read)
     - absent error, ERROR; positions 24 to 38 early, 39 to 55 late
   * - no_strobe
     - the die does not answer reads
     - absent error, ERROR; every position late with 0 edges
   * - false_window
     - a glitch whose low ends 140 ps before the preamble's fall; a one-point glitch run at 37 and the preamble's
       run in one low stretch
     - 2 runs, false-window alarm, run 39 to 41 taken, gate 40, 16 low openings
   * - one_point
     - 1 UI preamble, off the grid
     - run of 1 at 40, isolated-point alarm, preamble error, ERROR
   * - step_boundary
     - on the grid, both lvl ties on the same side, each half the gap from its edge (D1)
     - gate 39, run 38 to 40, 3 low openings (both ties high); no error
   * - failing_bit
     - pin 3 inverted by the die
     - PIN_MASK 0x008, pin masked error, ready; data right on the other pins
   * - stuck_bit
     - pin 6 stuck high
     - PIN_MASK 0x040, pin masked error, ready; data right on the other pins
   * - reset_mid_scan
     - rst_n three cycles after a read command, once ten positions are scanned
     - slice_rstn low at once, every trainer, the engine and the sequencer idle, no result kept; then a clean
       bring-up to gate 40
   * - dbi_prbs
     - four more host bursts (one with DBI off), then the PRBS loop with PRBS7 and PRBS31 for 2,500 cycles each
     - data equal; 79 reads and 5,056 bits with 0 errors for each polynomial
   * - beats_2, beats_4, beats_6
     - 2, 4 and 6 extra strobe edges ahead of the preamble (R5)
     - every position ahead of the run early; gate 40
   * - preamble_2
     - 2 UI preamble (C1)
     - run 40 to 41, 2 low openings, preamble error, ERROR
   * - preamble_1
     - 1 UI preamble on the grid, the opening at the preamble's fall half the gap after it (C1)
     - run of 1 at 40, 1 low opening, preamble error and isolated-point alarm, ERROR
   * - glitch_alone
     - a glitch whose return lies between the openings at 37 and 38, off the grid (C2, D3)
     - 2 runs, false-window alarm and no isolated-point alarm, run 39 to 41 taken, gate 40, 4 low openings
   * - reread
     - 1 UI preamble with no passing opening (C3)
     - absent error, ERROR; positions 24 to 37 early, 38 to 55 late
   * - late_open
     - run about position 33, so that positions 48 to 55 hold the gate open into the strobe's return to its idle
       high (C4)
     - gate 33; the late positions' counts include the return's edge and no read found the gate open
   * - idle_noise
     - as late_open with 60 mV of idle noise, seed 3 (D2)
     - gate 33; the late positions stay late, no re-read
   * - tie_rise_high, tie_fall_high
     - on the grid, the tie at bit 0's rise or at the preamble's fall high (D1)
     - gate 39, run 38 to 40, 4 low openings; no error
   * - tie_setup_pass, tie_setup_fail
     - on the grid of the gate's setup, 2 ps either side (D1)
     - run 39 to 41 or 38 to 40; 4 low openings; no error

Every bring-up that reaches DONE chose delay code 15 from a pass run of codes 0 to 31. The run touches code 0,
so the run-at-an-end alarm is raised in every such case: at tt the model's read eye reaches past the shortest
delay. The model's pass window is exactly 3 UI, so on the grid the run stays at 3 positions and a setup tie
moves it by one position. With no preamble (four positions) or a 1 UI preamble (three), the openings up to about
2 ns ahead of the first strobe edge keep every edge in both reads and are classed late, as the re-read rule
reads them.

The reset test, benches/sv/reset_test.sv, runs the logic alone in Icarus (``iverilog -g2012``) with every input
at a known value. It asserts rst_n, releases it, reads every register address, starts a bring-up with word clock
bursts and a fixed edge count on the slice inputs, asserts rst_n again in the middle of a burst, and runs a
second bring-up to its end. Each output bit is sampled at every clk2x falling edge from the first reset on, and
a bit found x or z at any sample counts once.

``make logic`` runs both through ``signoff sim signoff/aargate.toml logic --corner tt``. benches/logic_bench.py
builds the two benches in its run folder, runs every case and prints logic.failures (failed checks),
logic.cases and logic.reset_unknowns with a line for each case. A case that crashes or runs out of cycles, or
whose output cannot be read, stops the bench with a non-zero exit. Its last run on this machine gave:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - result (model, tt parameter file)
   * - logic.failures
     - 0 of 13,546 checks
   * - logic.cases
     - 24
   * - logic.reset_unknowns
     - 0 of 389 output bits
   * - CPU
     - 75 s, of which the Verilator build takes 63 s and the reset test 5 s

The fault fault_logic (tests/faults/logic_gate_upper_middle.patch) opens the gate at the upper middle of the
taken run. ``signoff run signoff/aargate.toml --only faults`` reports it caught by the logic_failures row: the
preamble_2 case, whose run has two positions, finds the gate at 41 instead of 40.

What is not built
-----------------

The logic has not been taken through the kit's OpenROAD flow, so no slack or area is known, and the cell count
above is of Yosys's generic gates. The logic bench runs at the tt parameter file only, and the model has no
noise or jitter on the strobe or the enable, so on-grid ties are set by latency offsets rather than drawn at
random. The behavioural stand-ins in the unit testbenches are ours and are no substitute for the model.
