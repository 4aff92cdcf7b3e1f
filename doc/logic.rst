Controller logic
================

The controller logic brings the lane up and then carries host bursts. After a controller reset and a vref
settling wait it calibrates the offset of every sampler, places the read gate with a preamble-checked scan, and
centres the strobe in the read eye with the delay line. It then serves 64-bit write and read bursts for eight DQ
bits with DBI-DC on pin 8, and a PRBS write and read loop on all nine pins. The logic is synthesisable
SystemVerilog in ``rtl/``, one module a file, on clk (125 MHz) and clk2x (250 MHz) from one source, with the
read buffer written by the slices' word clock.

We count everything in clk cycles and in UI positions. The training rules below are the ones built, and each
names the design review case that it answers (doc/design_review.rst).

Size and timing structure
-------------------------

The logic is held to 2,000 flip-flops and 10,000 cells, counted by Yosys (read_slang) after a flat synthesis to
its generic cells. ``make rtl-synth`` prints both and fails above either. The budget is what lets the logic pass
the kit's stock flow inside CI (doc/flow.md), and it shapes the design:

- the read buffer holds one burst, because rstn is pulsed and the buffer flushed after every read;
- one PRBS generator serves the nine pins, and one checker takes a read beat a pin at a time;
- the gate curve keeps only the pass and lvl of each position, in a shift register filled in scan order, and the
  early bit of the re-read;
- centring keeps a running pass run and no table;
- offset calibration works on one sampler at a time;
- overrides are written into the registers that training writes, and the register interface is registered at its
  inputs and at its read data.

The timing structure is chosen for the slow view. In clk2x and wclk a path from register to register passes at
most one mux level or one small compare. Every output to the slices comes from a flip-flop. The gearbox's clk2x
flip-flops take data from clk only at the clk2x edges shared with clk, so every data path from clk to clk2x has a
whole clk period. The one clk flip-flop that clk2x samples at every edge is the gearbox's phase_seen, which marks
the shared edges: it holds still once the clocks run, reaches its clk2x flip-flop through one gate and is timed
as the half cycle that it is.

``make rtl-modules`` synthesises with the hierarchy kept and prints the cells and flip-flops of each module (the
table below). The counts are Yosys's generic cells. Kept apart, the modules come to about 300 cells fewer than
the flat synthesis that the budget counts, because abc maps the flat netlist's muxes differently; the budget is
held to the flat count.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - module
     - cells
     - flip-flops
     - function
   * - ``aargate_ctrl``
     - 601
     - 52
     - Top. Routes the burst engine to the step that owns it, drives sel and cal between bursts, offers read
       beats to the host.
   * - ``prbs``
     - 2,155
     - 316
     - One PRBS7, PRBS15 or PRBS31 generator for the nine pins, its checker and the nine 16-bit error counters.
   * - ``regs``
     - 1,782
     - 289
     - Register file: the host's registered inputs, control, status, flags, the code registers (trims, gate
       position, delay code), results, curve dump, the PRBS counters' read and timing.
   * - ``rdbuf``
     - 1,085
     - 595
     - One-burst read buffer from wclk to clk, words paired into beats.
   * - ``gate_train``
     - 852
     - 194
     - Gate scan over 32 positions, run rules, early and late classes, curve store.
   * - ``dbi``
     - 659
     - 0
     - DBI-DC encode and decode of the 16 bytes of a beat.
   * - ``burst``
     - 545
     - 62
     - Burst engine shared by every step: reads, writes and calibration bursts, read spacing, the edge and level
       capture after a read, the slice reset and the buffer flush.
   * - ``offset_cal``
     - 400
     - 68
     - Sampler offset calibration over trim codes -15 to +15, one sampler at a time.
   * - ``centre_train``
     - 383
     - 74
     - PRBS write, delay sweep 0 to 48, pin mask and longest pass run.
   * - ``seq``
     - 394
     - 25
     - Bring-up sequencer with a time-out on every step.
   * - ``gearbox``
     - 251
     - 167
     - 16-bit beats on clk to 8-bit words on clk2x.
   * - ``dline_code``
     - 97
     - 0
     - Delay code to the 48 thermometer selects.
   * - ``mission``
     - 48
     - 9
     - Host bursts and the PRBS loop after bring-up.
   * - ``reset_sync``, ``bit_sync``
     - 20
     - 20
     - Reset release (two instances) and the two-flop synchroniser of edges and lvl.
   * - total
     - 9,272
     - 1,871
     - flat synthesis (``make rtl-synth``): 9,586 cells and 1,868 flip-flops

Figures of ``make rtl-modules`` and ``make rtl-synth`` on the RTL of this page (Yosys 0.69).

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
     - data of the address set two cycles before, from flip-flops
   * - host_write
     - in
     - 1
     - clk
     - starts a write burst; its beats follow on host_wdata in the next four cycles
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
     - read beat after DBI decoding, in the cycles of host_rvalid; 0 otherwise
   * - host_rvalid
     - out
     - 1
     - clk
     - high in each cycle that carries one of the 4 read beats; the beat is taken at the cycle's end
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

A burst is 64 bits a pin: four clk beats of 16 bits, or eight clk2x words. The gearbox takes a beat at a clk2x edge
shared with clk, sends its first word in the next 4 ns and its second word in the 4 ns after, so the serialiser
takes the two words half a clk period and one clk period after that edge. The beat is set up in the clk cycle
before. The gearbox finds the shared edges from a clk2x toggle that a clk flip-flop samples: clk always finds the
toggle at the value it holds ahead of a shared edge, so toggle and sample agree at exactly those edges.

Let T\ :sub:`r` be the clk rising edge at which mem_read is high when sampled, one clk period after the edge that
raises it. Gate position p is the UI counted from T\ :sub:`r` at which the first enable one leaves the gate
serialiser:

    t(p) = T\ :sub:`r` + LAUNCH + p UI, with LAUNCH = 1.6 ns and UI = 0.5 ns.

The first enable beat is taken at T\ :sub:`r`, so its first word reaches the serialiser 4 ns (8 UI) later and beat
n of the enable holds UI 16n + 8 to 16n + 23. Positions below 8 cannot be sent. The enable stays high for the hold
that the read asks for. The scan covers positions ``scan_first`` to ``scan_first`` + 31. ``scan_first`` is a
register, 24 after reset, which keeps the whole pass run inside the scan for a preamble that reaches the gate
about 13 to 27 ns after T\ :sub:`r`. A testbench with another read latency sets it.

A write's command comes first. Let T\ :sub:`w` be the clk edge that samples mem_write high; the engine sets up the
four write beats in the four cycles after the command's, so bit 0 leaves at T\ :sub:`w` + LAUNCH + 4 ns, and oe_dq
and oe_dqs are high with the eight words of the burst (doc/notes/write-command-order.md). The slices take each
enable with its word, so the drivers are on over the burst's 64 UI. A calibration burst has no command. Its
enable ones cover 64 UI counted the same way from one clk period after its first beat, and oe_dqs covers the same
words and the one before them, so the strobe toggles for 4 ns before the gate opens
(doc/notes/calibration-strobe-lead.md).

The testbench must give clk and clk2x rising edges in the same time step (both set in the active region, for
example from one process).

Bring-up sequence
-----------------

After rst_n the sequencer holds the slices in reset for four cycles and waits in IDLE for ``start``. ``restart``
clears every trainer, result and flag from any state and runs the sequence again from the vref wait. It keeps the
code registers, so that codes written by the host survive it. The ``skip`` bits of CONTROL skip steps, and a
skipped step leaves its code registers as they are.

.. list-table::
   :header-rows: 1
   :widths: 8 20 52 20

   * - step
     - name
     - what happens
     - limit (clk cycles)
   * - 0
     - RESET
     - slice_rstn low, trainers, burst engine, buffer and flags cleared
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
     - ``timeout_offset``, 24,576
   * - 4
     - GATE
     - gate training
     - ``timeout_gate``, 32,768
   * - 5
     - CENTRE
     - read centring
     - ``timeout_centre``, 8,192
   * - 6
     - DONE
     - ready high, host bursts and the PRBS loop
     -
   * - 7
     - ERROR
     - ready low, error high, no bursts until a restart
     -

A time-out sets the error flag of its step and ends the sequence in ERROR. A step that ends with an error flag
does the same. Alarms and a masked pin are flagged and the sequence goes on. The offset time-out covers the
calibration's worst case, 558 bursts of about 13 cycles.

A reset at any time returns every trainer, the burst engine and the sequencer to idle with nothing kept, and
slice_rstn goes low at once.

Burst engine
------------

Every step asks the engine for bursts, and only the owner of the current step is heard. A read registers
mem_read and starts setting up the enable beats on the same clk edge. The engine waits ``settle`` cycles
(default 8) after its last enable beat, and longer while a beat of the burst still waits for the checker, then
takes edges and lvl from their synchronisers, holds slice_rstn low for two cycles and flushes the read buffer for
four. Only then does it report the read done. Every read is flushed, mission reads included, so a word made by a
glitch never reaches the next read.

Read commands are at least ``read_gap`` + 5 cycles apart. A preamble and its burst last 34 ns, under five
cycles, so the bus is idle for at least 8 ns × ``read_gap`` + 6 ns between the end of one burst and the next
preamble (46 ns at the default of 5). A calibration burst sends no command and drives the strobe itself, so it
starts at once and ends once its four beats are in.

The read buffer takes the eight words of a burst on wclk into two banks, words 2k and 2k + 1 making beat k. Its
write count crosses to clk as a Gray code through two flip-flops, and a beat may be taken once both its words are
in. The buffer is read in clk through one mux4 level. Its write side is held in reset from a clk flip-flop during
the flush, while wclk has no edges.

Offset calibration
------------------

With cal closed and oe_dq low, each burst holds the gate enable high over 64 UI and oe_dqs over them and the
word before, so the controller's own strobe driver gives each sampler 32 decisions with its input tied to vref.
The samplers are calibrated one at a time: R of pins 0 to 8, then F of pins 0 to 8. The rising-edge sampler's
ones are counted from the even word bits of its pin, the falling-edge sampler's from the odd ones.

- The sampler's trim register steps from -15 upwards, one burst a code, and the step stops at the first crossing
  of 16 ones: a code with exactly 16 is kept, otherwise of the two codes about the crossing the one nearer to 16
  (the earlier one on a tie). The rule does not depend on the direction of the trim.
- A sampler without a crossing up to +15 keeps code 0 and is marked in CAL_FAIL, which is a calibration error.
- A burst that returns other than four beats sets its own error flag.
- slice_rstn is pulsed and the buffer flushed after each burst.

A sampler near zero offset takes about 15 bursts, and all 18 take about 270; the worst case is 558.

Gate training
-------------

The scan reads four times at each of the 32 positions, with the enable held for ``train_hold`` UI (default 65,
preamble + BL - 3, doc/notes/gate-train-hold.md). A position passes when lvl is 0 and edges is exactly 64 in all
four reads (C1, C2, R5). The curve keeps, for every position, its pass bit and lvl (1 when any read saw the strobe
high at the opening), and the class is formed when the curve is read. The curve reads 0 until the scan is over.
After every training read slice_rstn is pulsed and the buffer flushed, once edges and lvl have been taken (C4).

The rules are counted in positions (D1, E3):

- A run is a stretch of consecutive passing positions. The low openings of a run are the consecutive lvl 0
  positions from the start of the stretch that holds it to the first position after the run. Openings further
  on lie in the burst, and on the grid they can read low as well (doc/notes/gate-low-openings-grid.md).
- No run is an absent-preamble error (R3).
- The last run is taken. No opening after the first rising edge of the burst can pass, so a run made by an idle
  glitch always comes earlier, whatever its length, and whatever merged into the lower end of the real run.
- The gate opens one position before the last of the taken run: the first rising edge sets the run's upper end,
  so the position before it keeps a whole UI of margin on the early side. A run of one opens at its position, a
  run of two at its first, three at its middle and four at its third.
- Fewer than three low openings is a preamble error (C1). More than five means an idle glitch merged with the
  preamble and raises the false-window alarm (E3).
- More than one run, or a run of five or more, raises the false-window alarm (C2, D3). The taken run of one
  position raises the isolated-point alarm, which nothing else does.
- With a run taken, failing positions ahead of it are early and those after it late (C3). Without one, each
  position is read again twice, with the training hold and with 2 UI more. A count that rises by exactly two
  marks it early and any other change, none included, marks it late (D2).

Several runs no longer end in an error, since the last run is always taken; bit 7 of ERRORS is never set.

The classes are 1 pass, 2 early, 3 late, and 0 for a position not judged.

Read centring
-------------

With the gate fixed, centring loads the PRBS7 generator with its seed, writes one burst to the memory die
through the normal write path (mem_write and four beats, DBI bypassed, so that pin 8 also carries PRBS), and then
reads it back at every delay code from 0 to 48 with the mission gate.

- A code passes for a pin when all four beats arrive and every bit matches at zero shift, beat 0 included (R5).
- Pins that pass at no code are set in PIN_MASK and left out, which is an error flag that does not stop the
  sequence. A code passes when every pin left in passes.
- The code is the lower middle of the longest pass run (the first of equal runs). There is no unwrap (R6). A run
  that touches code 0 or 48 raises an alarm (D4). No passing code, or every pin masked, is an error.

One sweep finds this without a table. The logic keeps the set of pins that have failed at every code so far. A
code passes against that set when it fails on no other pin. When a pin passes for the first time the set shrinks;
every code before failed on that pin, so the runs found so far are dropped and counting starts afresh.

Mission mode
------------

When ready is high, host_write and host_read start a burst on the clk edge that samples them, and host_ready
stays low until the burst is done. A host write takes its four beats from host_wdata in the four cycles after
host_write. Each byte (the eight DQ pins in one UI) with more than four zeros is sent inverted with pin 8 low, so
no more than four of the nine pins are low in any UI. With DBI off, pin 8 stays high and nothing is inverted. A
host read returns its beats on host_rdata with host_rvalid high, decoded the same way. The beat is offered straight
from the read buffer in the cycle at whose end it is taken, so both come from flip-flops through the buffer's read
mux and the DBI decode, with no register of their own.

Mission reads open the gate at the gate position register for ``mission_hold`` UI (default 67). A gate at the
middle of the preamble then closes in the middle of the 2 UI postamble. slice_rstn is pulsed and the buffer
flushed after every mission read (L4).

With ``prbs_run`` set the host port is closed and the loop writes a PRBS burst on all nine pins and reads it
back, over and over. The generator runs on from burst to burst, and the checker regenerates each read's sequence
from the state that started its write, because the memory returns the burst written last. Each read adds 64 to
PRBS_BITS and the errors of each pin to its counter, with 16 errors for every beat that never came. The counters
saturate and are cleared when a run starts or by ``prbs_clear``.

PRBS generator and checker
--------------------------

The generator keeps 31 bits of history and forms the next 144 bits in one cycle, pin p taking bits 16p to
16p + 15, so every pin carries the one sequence, pin p 16p bits ahead of pin 0. The window uses a multiple of the
polynomial that reaches far back, so that no bit lies more than six XOR gates from the history: x^28 + x^24 + 1 for
PRBS7 (x^7 + x^6 + 1), x^30 + x^28 + 1 for PRBS15 (x^15 + x^14 + 1) and x^31 + x^28 + 1 for PRBS31. Each
polynomial has its own chain of XOR gates and the choice is made at their ends, from a flip-flop, which keeps the
select off the long paths. Loading
puts the last 7, 15 or 31 bits at all ones and the older bits on the sequence run backwards, so that pin 0 of
PRBS7 starts like the bench's stimulus from 0x7F.

The checker takes a read beat one pin a cycle. It steps the history 16 bits a pin, so the pin's expected bits are
always the first 16 of the window, and winds it back after the last pin to where the next beat starts, which is
where pin 1 of this beat started. The beat leaves the buffer with its last pin, so a checked read takes about
40 cycles. A pin's mismatches are registered, counted in the next cycle and added in the one after, by one adder
that serves all nine counters. The counters turn as a ring past the adder, one place an addition; the checker and
the walk that adds missing beats both go through the pins in order, so the ring is back in place after each, and
the register read finds pin p the ring's count of turns back from its own place.

Registers
---------

32-bit registers at word addresses. The logic registers the host's address, write strobe and data first, so a
write takes effect and a read returns two clk edges after the host sets them. W1C flags clear where a one is
written. A code write (CODES or TRIMS) is refused, the old value kept and the alarm for refused writes raised, if
a code is out of range, a burst is in flight or a training step runs.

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
     - [4:2] skip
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
     - [5] absent, [6] short preamble
     - 0
     - gate training errors; bit 7 is not used
   * -
     -
     - [8] no centre, [9] pin masked
     - 0
     - no passing delay code, a pin left out (does not stop the sequence)
   * - 0x03
     - ALARMS (W1C)
     - [0] false window, [1] isolated point, [2] run at an end, [3] refused write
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
     - the gate position register and the taken run
   * - 0x06
     - GATE_COUNTS
     - [5:0] runs, [13:8] low openings
     - 0
     - runs in the scan (saturating), low openings of the taken run
   * - 0x07
     - CENTRE_RESULT
     - [5:0] code, [13:8] first, [21:16] last, [24] at end
     - 0
     - the delay code register and its pass run
   * - 0x08
     - PIN_MASK
     - [8:0]
     - 0
     - pins left out of centring
   * - 0x09
     - CODES
     - [7:0] gate position, [13:8] delay code
     - 0
     - read and write; the codes in use. A write is refused outside ``scan_first`` to ``scan_first`` + 31 or
       above 48
   * - 0x10 + p
     - TRIMS, p = 0 to 8
     - [7:0] R, [15:8] F, [20:16] R out, [28:24] F out
     - 0
     - trims (signed) and the codes on trim_r and trim_f (sign and magnitude); a write of [7:0] and [15:8] is
       refused below -15 or above 15
   * - 0x40
     - SCAN_FIRST
     - [7:0]
     - 24
     - first scan position, refused below 8 or above 224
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
     - [15:0]
     - 250
     - clk cycles
   * - 0x45
     - TIMEOUT_OFFSET
     - [15:0]
     - 24,576
     - clk cycles
   * - 0x46
     - TIMEOUT_GATE
     - [15:0]
     - 32,768
     - clk cycles
   * - 0x47
     - TIMEOUT_CENTRE
     - [15:0]
     - 8,192
     - clk cycles
   * - 0x50
     - PRBS_BITS
     - [31:0]
     - 0
     - bits checked on each pin, 64 a read
   * - 0x51 + p
     - PRBS_ERRORS
     - [15:0]
     - 0
     - bit errors of pin p, saturating
   * - 0x60 + i
     - GATE_CURVE, i = 0 to 31
     - [7] lvl, [8] pass, [10:9] class, [11] scanned
     - 0
     - scan position ``scan_first`` + i; reads 0 until the scan is over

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
     - same source; taken only at the clk2x edges shared with clk, a whole clk period after they are set up
   * - shared-edge marker
     - clk2x, clk, clk2x
     - a clk2x toggle sampled by a clk flip-flop (phase_seen), which is static once both clocks run; the clk2x flag
       aligned compares the two at every clk2x edge, a half-cycle path of one gate
   * - word
     - wclk, clk
     - rdbuf: written on wclk, read in clk after the Gray write count has crossed two clk flip-flops
   * - rdbuf write-side reset
     - clk, wclk
     - asynchronous clear from a clk flip-flop, asserted and released only between bursts while wclk has no edges
   * - edges, lvl
     - slice, clk
     - two flip-flops each; quasi-static after a read and taken ``settle`` cycles after the last enable beat
   * - sel, trim_r, trim_f, cal
     - clk, slices
     - static; changed only while no burst is in flight
   * - slice_rstn
     - clk, slices
     - flip-flop output, cleared at once by rst_n, pulsed after each read
   * - rst_n
     - async, clk and clk2x
     - asserted at once, released on the second edge of each clock

If rst_n is released while wclk is running, the buffer's write side can start out of step; the flush after the
next read puts it right.

Checks
------

``make rtl-lint`` runs ``verilator --lint-only -Wall`` on the top; its one waiver is the upper half of
reg_wdata, which no register field uses. ``make rtl-synth`` runs Yosys with read_slang on every file, synthesises
``aargate_ctrl``, and fails on an error, a missing or unlisted file, a latch cell, a logic loop (``check
-assert``) or a count above the budget. Both first compile every file with ``iverilog -g2012``.

``make rtl-unit`` builds each unit testbench in ``benches/logic/unit`` with ``verilator --binary --timing``,
runs it, prints its failure count and fails on any failure.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - testbench
     - what it checks
     - last run
   * - prbs_tb
     - pin 0 of PRBS7 against the bench stimulus (``benches.stimulus.prbs7``); every pin of each polynomial
       against a serial register of it; mark and restore; the one-pin-a-cycle checker with planted errors (counts
       and clean flags per pin), missing beats, saturation at 65,535, ``clear_counts``
     - 643 checks, 0 failures
   * - dbi_tb
     - every byte in every UI with DBI on and off: round trip, inversion for more than four zeros, at most four
       low pins of nine
     - 20,993 checks, 0 failures
   * - dline_code_tb
     - every 6-bit code
     - 64 checks, 0 failures
   * - gearbox_tb
     - every clk2x word (w, g, oe_dq, oe_dqs) against a reference just after its edge and just before the next,
       random beats on consecutive cycles, and seven reset releases with the clk2x reset at a shared or a
       middle edge
     - 9 cases, 2,935 checks, 0 failures
   * - rdbuf_tb
     - 30 bursts from a word clock of 4.0, 3.87 and 4.21 ns, a late start, a reader that waits, 7 and 9 to 20
       words, a flush with words unread, two resets mid-burst; ``ready`` only with a whole beat waiting
     - 47 cases, 554 checks, 0 failures
   * - gate_train_tb
     - a behavioural strobe, gate latch, lvl flop and edge counter against a reference of the rules: off and on
       the grid with each tie, short and long preambles, no strobe, no preamble, glitches ahead of the preamble
       (two 3 UI apart, one merged into the preamble, a one-point run ahead of a full run), runs of 1 to 5, five
       low openings, a run cut by the scan's end, the re-reads, a reset and a clear mid-scan
     - 35 cases, 10,974 checks, 0 failures
   * - offset_cal_tb
     - every trim write against a reference sweep (R then F, one burst a code, the stop at the first crossing),
       crossings rising and falling, exactly 16, a tie, none in range, both ends, short and long bursts, a clear
       and a reset
     - 8 cases, 11,486 checks, 0 failures
   * - regs_tb
     - the error counters' ring read at every one of its nine turns, code writes in range, past either end of the
       scan, above code 48 and while codes are closed, trims at +-15 and -16 written and read, calibration's trim
       write, an error flag raised and cleared
     - 93 checks, 0 failures
   * - aargate_ctrl_tb
     - the top around a behavioural stand-in of the slices and the memory die: bring-up, host bursts with DBI on
       and off, the PRBS loop at every polynomial with and without a closed eye and without a strobe, code writes
       accepted and refused, a restart that keeps written codes, a reset mid-scan, a dead pin, a pin with no
       passing code, a failed calibration, a gate time-out; the read spacing, write bit 0 at T\ :sub:`w` + 5.6 ns,
       a slice reset after every burst and no static output change during one
     - 23 cases, 18,133 checks, 0 failures

Figures of ``make -j2 rtl-unit`` on the RTL of this page. Each testbench was also run on copies of the RTL with
one planted fault each (a wrong PRBS15 tap, a stuck phase flop, ``ready`` on one word, the tie rule, the gate at
the run's middle, low openings counted wrong, codes writable during a burst and others). Each was caught but two:
a change to the Gray synchroniser that behaved exactly like the original, and a false-window rule of five low
openings where the rule says more than five, for which gate_train_tb then gained two scenarios that catch it. The
copies are not kept.

Logic bench
-----------

The logic bench closes the logic's loops around the lane model (doc/model.rst) and the bench memory die. Its
testbench, benches/sv/logic_bench.sv, holds ``aargate_ctrl``, ``lane_model`` and ``mem_die``, with clk and clk2x
set by one process. The model reads the tt parameter file (tests/cases/model_nominal.txt) and the sampler
offsets of tests/cases/logic_die_spread.txt, which lie between -30 and +30 mV. The idle-glitch cases also run on
the ss parameter file (tests/cases/model_ss.txt, written by ``make model-ss`` from the block runs at ss), under
the case's name with ``_ss``. One Verilator binary runs one case a run (``+case=NAME``), bounded by 60,000 clk
cycles. Every case starts from a controller reset, runs a whole bring-up and checks:

- the flags: ERRORS, ALARMS, the error, alarm and ready outputs, and the step it ends in;
- the trims: each sampler's code is one of the two about the zero crossing of its trim threshold plus its die
  offset, the nearer one or either whose threshold lies within 2.5 times the sampler noise (rms) of zero, or
  either when the nearer one lies more than 1.2 times the noise from zero (both counts may then read 0 and 32 and
  tie; doc/notes/logic-bench-trim-ties.md), and a sampler without a crossing keeps code 0 and is marked in
  CAL_FAIL;
- the gate training: position, run, number of runs, low openings, and every curve word (scanned, lvl, pass and
  class, the rest of the word 0);
- the centring: the testbench takes each code's verdict per pin from the logic at the end of each centring read,
  every code from 0 to 48 exactly once. The delay code, its run, the at-end flag and the pin mask must follow the
  rules on that table, and the table must agree with the model's eye at the trained code (a code more than 10 ps
  inside both eye edges of a pin's samplers must pass on that pin, and one more than 10 ps outside must fail);
- the data: the first mission read returns the burst the die sent, with bit 0 sampled inside bit 0, and a host
  write of known data is checked at the die for its DBI-DC code and read back equal.

The expected training results are worked out in the testbench from the model's timing. For the die's settings it
places the strobe's edges at the gate's ck (pad and strx delays, and the return to the idle high after a
release), then gives each opening its lvl and edge count from the gate's equations, and applies the rules above.
The edge counts decide pass and, without a run, the class from the longer re-read; the logic keeps no count. A
case also checks that its set-up gives the scan it is meant to give, for example one run of 3 with 4 low
openings. At every read command the gate must be closed and the edge count cleared, and model errors and
overlapping reads at the die are counted as failures.

Positions are placed by the die's read latency, given as the time by which one opening precedes bit 0's rise at
the gate's ck. Off the grid the middle of the three passing positions leads by ``gate_setup_ps`` + 750 ps, the
middle of the pass window. On the grid an opening samples lvl within a few ps of bit 0's rise, and the one four
positions earlier as close to the preamble's fall. At tt the low period at the gate is 4.7 ps shorter than 4 UI
(pad and strx together fall 4.7 ps later than they rise), so each tie case puts one tie 2 ps on its high side and
the other on its low side, from the sign of that gap. In the model a released strobe relaxes from its full driven
level and crosses back to its idle high about 6.3 ns later at the gate, so a glitch case drives a 0.3 UI glitch
about 12 UI ahead of the preamble for its low to end where the case wants it. A pair of glitches 3 UI apart holds
the strobe low for about 15 UI at the gate, longer than from the first scan position to the preamble, so the
pair's low always reaches position 24; its two phases differ in whether an opening on the idle high separates it
from the preamble's low. The glitch cases place themselves from the parameter file, so the same scan comes out at
tt and at ss.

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
     - absent error, ERROR; early and late positions by the re-read
   * - no_strobe
     - the die does not answer reads
     - absent error, ERROR; every position late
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
     - data equal; 42 reads and 2,688 bits with 0 errors for each polynomial
   * - beats_2, beats_4, beats_6
     - 2, 4 and 6 extra strobe edges ahead of the preamble (R5)
     - every position ahead of the run early; gate 40
   * - preamble_2
     - 2 UI preamble (C1)
     - run 40 to 41, 2 low openings, preamble error, ERROR
   * - preamble_1
     - 1 UI preamble on the grid, the opening at the preamble's fall half the gap after it (C1)
     - run of 1 at 40, preamble error and isolated-point alarm, ERROR
   * - glitch_alone, glitch_alone_ss
     - a one-point glitch run at 37 ahead of the full run, between two openings on the idle high (C2, D3, E3)
     - 2 runs, false-window alarm and no isolated-point alarm, run 39 to 41 taken, gate 40, 4 low openings
   * - pair_apart, pair_apart_ss
     - two glitches 3 UI apart whose low starts at the first scan position; the opening at 38 sees the idle high
       between their low and the preamble's (E3)
     - 2 runs, false-window alarm, run 39 to 41 taken, gate 40, 4 low openings
   * - pair_first, pair_first_ss
     - the same pair returning just before the preamble's fall, so one low stretch runs from the first scan
       position through the preamble: the case that failed with no window under the earlier rule (E3)
     - 2 runs, false-window alarm, run 39 to 41 taken, gate 40, 18 low openings
   * - glitch_merged, glitch_merged_ss
     - one glitch whose low runs into the preamble's without an edge, low from position 35 (E3)
     - 1 run, run 39 to 41, gate 40, 7 low openings, false-window alarm only
   * - reread
     - 1 UI preamble with no passing opening (C3)
     - absent error, ERROR; early and late positions by the re-read
   * - late_open
     - run about position 33, so that positions 48 to 55 hold the gate open into the strobe's return to its idle
       high (C4)
     - gate 33, run 32 to 34; no read found the gate open
   * - idle_noise
     - as late_open with 60 mV of idle noise, seed 3 (D2)
     - gate 33; the late positions stay late
   * - tie_rise_high, tie_fall_high
     - on the grid, the tie at bit 0's rise or at the preamble's fall high (D1)
     - gate 39, run 38 to 40, 4 low openings; no error
   * - tie_setup_pass, tie_setup_fail
     - on the grid of the gate's setup, 2 ps either side (D1)
     - run 39 to 41 or 38 to 40; 4 low openings; no error

Every bring-up that reaches DONE chose delay code 15 from a pass run of codes 0 to 31 at tt, and 11 from 0 to 22
at ss. The run touches code 0, so the run-at-an-end alarm is raised in every such case: the model's read eye
reaches past the shortest delay (``centring_run_at_code0`` in signoff/pending).

The reset test, benches/sv/reset_test.sv, runs the logic alone in Icarus (``iverilog -g2012``) with every input
at a known value. It asserts rst_n, releases it, reads every register address, starts a bring-up with word clock
bursts and a fixed edge count on the slice inputs, asserts rst_n again in the middle of a burst, and runs a
second bring-up, with offset calibration skipped, to its end in ERROR (doc/notes/reset-test-second-bring-up.md).
Each output bit is sampled at every clk2x falling edge from the first reset on, and a bit found x or z at any
sample counts once.

``make logic`` runs both through ``signoff sim signoff/aargate.toml logic --corner tt``. benches/logic_bench.py
builds the two benches in its run folder, runs every case and prints logic.failures (failed checks),
logic.cases and logic.reset_unknowns with a line for each case. A case that crashes or runs out of cycles, or
whose output cannot be read, stops the bench with a non-zero exit. Its last run on this machine gave:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - result (model, tt and ss parameter files)
   * - logic.failures
     - 0 of 17,395 checks
   * - logic.cases
     - 31
   * - logic.reset_unknowns
     - 0 of 389 output bits
   * - CPU
     - 94 s, of which the Verilator build takes 75 s, the cases 19 s and the reset test 0.5 s

The fault fault_logic (tests/faults/logic_gate_run_last.patch) opens the gate at the last position of the taken
run. On a patched copy the logic bench found 25 failures: every case with a run of two or more finds the gate one
position late, and the cases without a run or with a run of one cannot see it.

What is not built
-----------------

The logic bench runs the model without noise or jitter on the strobe or the enable, so on-grid ties are set by
latency offsets rather than drawn at random. The behavioural stand-ins in the unit testbenches are ours and are
no substitute for the model.
