# aargate datasheet

aargate is the controller-side data slice of an HBM-style memory link on SKY130. A slice carries one
bidirectional DQ bit and a bidirectional differential strobe (DQS_t, DQS_c) over a 4 mm silicon-interposer trace
at 2 Gb/s. The bus is unterminated and swings 0.4 V from a push-pull driver on VDDQ, and the core runs at 1.8 V.
On reads the slice gates the returning strobe itself. The controller logic places the gate with a
preamble-checked scan in 1 UI steps and then centres the strobe in the read eye with a switched-capacitor delay
line. Reads are edge-aligned and the preamble is a static low, so DQ passes a linear delay (dqdly) matched to
the strobe path, and the first gated edge samples bit 0. The logic serves eight DQ bits and DBI on a 125 MHz
word clock, 16 bits a pin, and calibrates the offset of every sampler before training.

The IP is delivered as xschem schematics of its leaf cells, SPICE for the levels above them, a Magic script for
the drawn sampler pair, synthesisable SystemVerilog for the logic and a SystemVerilog real-number model of the
slice. The channel and the memory die are our own bench models, and no compliance with a standard is claimed.

## Block diagram

```
                 controller die (this IP)                                 interposer (coupled RLGC)   memory die (bench)

 w[7:0] ---------> ser8 --> predrv --> drv --------------------------------+--- DQ pad ===== 4 mm ===== pad <-> driver
 oe_dq --> oe_retime -------^
                                                                           |   (neighbours A and C beside it)
 word[7:0], wclk, edges <-- demux <-- sampler_pair <-- dqdly <-- cal switch+
                              ^            ^             ^
                              | ck         | ck, ckb     | vref
                              +------------+
                                           |
                                         dline <-- gate <-- strx <---------------- DQS_t, DQS_c pads == 4 mm == pads <-> driver
                                                    ^  |      ^
               g[7:0] --> ser8 ---- enable ---------+  lvl    bias_hi, bias_lo from the vref ladder, 2 kohm a leg

 ck1gq --> ser2 x2 --> predrv x2 --> drv x2 ---------------------------------------> DQS_t, DQS_c pads (write strobe)
 oe_dqs --> oe_retime --^
```

The read strobe passes strx, the gate and the delay line (dline) to the sampler clock pair. Sampler R decides on
the rising edge of ck and F on the falling edge, and the demux groups their decisions into 8-bit words clocked
by a strobe-derived wclk. The gate's enable comes from a second ser8 in 1 UI steps, and its lvl output gives the
strobe level at each opening of the enable. Each driver enable passes a retimer of three ser2 stages on the clocks
of one ser8 branch, so it reaches its predrivers with bit 0 of the word it came with and leaves with the end of
that word's bit 7.

## Pads and supplies

| pad | direction | function |
|---|---|---|
| DQ | in and out | data, 0.4 V push-pull out of drv (48 ohm at tt), into dqdly against vref on reads |
| DQS_t, DQS_c | in and out | strobe, driven on writes with its edges in the middle of the DQ bits and received by strx on reads. Each leg is tied through 2 kohm of res_high_po to a vref tap, DQS_t to vddq/2 + vddq/6 and DQS_c to vddq/2 - vddq/6 |
| vdd | supply | 1.8 V core: serialisers, pre-drivers, dqdly, samplers, demux, strx, gate, dline |
| vddq | supply | 0.4 V I/O: the three drivers and the vref ladder |
| vss | ground | ground of both supplies |

## Slice and logic boundary

One slice has these signals to the logic. Static signals change only between reads.

| signal | direction | width | clock | meaning |
|---|---|---|---|---|
| w | to slice | 8 | ck250 | write word, bit 0 sent first |
| g | to slice | 8 | ck250 | gate enable, one bit a UI, whose first one opens the gate |
| oe_dq, oe_dqs | to slice | 1 each | ck250 | write drivers on over the bits of the word taken with them |
| sel | to slice | 48 | static | delay-line thermometer code, code c sets sel[c-1:0] |
| trim_r, trim_f | to slice | 5 each | static | sampler trim, bit 4 set for negative codes, bits 3 to 0 the magnitude |
| cal | to slice | 1 | static | cal switch closed, DQ input tied to vref |
| rstn | to slice | 1 | asynchronous | clears the gate latch, lvl and the demux dividers |
| word, wclk | from slice | 8 + 1 | wclk | read word and its strobe-derived clock |
| edges | from slice | 7 | settled after a read | gated edge count of the last read |
| lvl | from slice | 1 | settled after a read | strobe level at the enable's last rising edge |

The serialisers take words at 250 MHz from bench clock phases (ck250, ck500, ck1g and the quadrature ck1gq, each
with its complement). A word taken at a ck250 edge at T sends bit m at T + 1.6 ns + m × 500 ps, and the enables
taken with it turn their drivers on and off at the bit boundaries T + 1.6 ns and T + 5.6 ns.

## Controller logic ports

Module aargate_ctrl (rtl/aargate_ctrl.sv) serves nine slices, eight DQ bits and DBI on pin 8. Pin p of a 72-bit
bus is bits [8p+7:8p], of a 45-bit bus bits [5p+4:5p], and of a 128-bit host beat bits [16p+15:16p].

| port | direction | width | clock | meaning |
|---|---|---|---|---|
| clk, clk2x | in | 1 each | | 125 MHz and 250 MHz from one source, rising edges together |
| rst_n | in | 1 | asynchronous | controller reset, low active |
| reg_addr, reg_write, reg_wdata | in | 8, 1, 32 | clk | register word address, write strobe and data |
| reg_rdata | out | 32 | clk | data of the reg_addr set two cycles before, from flip-flops |
| host_write, host_read | in | 1 each | clk | start a 64-bit write or read burst, only while host_ready is high |
| host_wdata | in | 128 | clk | write beat, in each of the four cycles after host_write |
| host_rdata, host_rvalid | out | 128, 1 | clk | read beat after DBI decoding (0 outside a valid cycle), and its 4 valid cycles, each taken at the cycle's end |
| host_ready | out | 1 | clk | bring-up done, no burst in flight and the PRBS loop off |
| ready | out | 1 | clk | bring-up done |
| error, alarm | out | 1 each | clk | any error flag, any alarm flag set |
| mem_read, mem_write | out | 1 each | clk | one-cycle commands to the memory die |
| w, g, oe_dq, oe_dqs | out | 72, 8, 1, 1 | clk2x | to the slices' serialisers and enable retimers |
| sel, trim_r, trim_f, cal | out | 48, 45, 45, 1 | static | delay code, sampler trims, cal switches |
| slice_rstn | out | 1 | asynchronous | the slices' rstn, low while rst_n is low |
| word, wclk, edges, lvl | in | 72, 1, 7, 1 | | from the slices (wclk, edges and lvl from slice 0) |

A burst is 64 bits a pin: four clk beats or eight clk2x words. doc/logic.rst gives the burst timing, the bring-up
sequence and the training rules.

## Registers

32-bit registers at word addresses; a write takes effect and a read returns two clk edges after the host sets
the address, strobe and data. W1C flags clear where a one
is written. The host overrides a code by writing it into the register that training writes. Such a write is
refused, and sets the alarm for refused writes, when the code is out of range, a burst is in flight or a training
step runs.

| address | register | fields | reset |
|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] restart, [4:2] skip offset, gate, centre, [5] dbi, [7:6] PRBS 7/15/31, [8] prbs_run, [9] prbs_clear | dbi 1, others 0 |
| 0x01 | STATUS | [0] ready, [1] error, [2] alarm, [3] host_ready, [4] busy, [10:8] step | 0 |
| 0x02 | ERRORS (W1C) | [2:0] offset, gate, centre time-out, [3] calibration, [4] short burst, [5] absent preamble, [6] short preamble, [8] no centre, [9] pin masked | 0 |
| 0x03 | ALARMS (W1C) | [0] false window, [1] isolated point, [2] centring run at an end, [3] refused write | 0 |
| 0x04 | CAL_FAIL | R of pin p at bit p, F at bit 9 + p | 0 |
| 0x05 | GATE_RESULT | [7:0] gate position, [15:8] run first, [23:16] run last, [24] taken | 0 |
| 0x06 | GATE_COUNTS | [5:0] runs, [13:8] low openings | 0 |
| 0x07 | CENTRE_RESULT | [5:0] delay code, [13:8] run first, [21:16] run last, [24] at end | 0 |
| 0x08 | PIN_MASK | [8:0] pins left out of centring | 0 |
| 0x09 | CODES | [7:0] gate position (SCAN_FIRST to SCAN_FIRST + 31), [13:8] delay code (up to 48); read and write | 0 |
| 0x10 + p | TRIMS | [7:0] R, [15:8] F (signed, -15 to 15; read and write), [20:16] and [28:24] as driven | 0 |
| 0x40 | SCAN_FIRST | [7:0] first scan position, 8 to 224 | 24 |
| 0x41 | HOLDS | [7:0] training hold, [15:8] mission hold (UI) | 65, 67 |
| 0x42 | READ_GAP | [7:0] clk cycles, reads at least READ_GAP + 5 apart | 5 |
| 0x43 | SETTLE | [7:0] clk cycles from the last enable beat to taking edges and lvl | 8 |
| 0x44 to 0x47 | VREF_WAIT, TIMEOUT_OFFSET, TIMEOUT_GATE, TIMEOUT_CENTRE | [15:0] clk cycles | 250, 24576, 32768, 8192 |
| 0x50 | PRBS_BITS | bits checked on each pin | 0 |
| 0x51 + p | PRBS_ERRORS | [15:0] bit errors of pin p, saturating | 0 |
| 0x60 + i | GATE_CURVE | [7] lvl, [8] pass, [10:9] class, [11] scanned, for position SCAN_FIRST + i, 0 until the scan is over | 0 |

## Operating conditions

Both supplies are held within 5 % over -40 to 125 C. The locked corners of the specification are:

| corner | process | vdd | vddq | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 0.40 V | 25 C | typical |
| ss | ss | 1.71 V | 0.38 V | 125 C | high |
| ff | ff | 1.89 V | 0.42 V | -40 C | low |

The channel is three coupled RLGC ladders with skin-effect and dielectric branches: 4 mm, -2.00 dB at 1 GHz,
mutual capacitance of 5 % of the ground capacitance to each neighbour, and 200 fF of pad and ESD at each end. Its
pulse agrees with an inverse FFT of its own S21 to 0.15 % of the peak. The two neighbouring DQ lines switch
PRBS7 of their own. The memory die is a bench driver of kit transistors on a 0.4 V supply, about 48 ohm at tt,
which idles its strobe at high impedance and drives a 2 ns low preamble, 64 bits and a 1 ns low postamble.

Crossed corners (ss at -40 C, ff at 125 C with low supplies, and the passives against the transistors) are run
outside CI on each block's bench (doc/crossed_corners.md). Several blocks miss there, as listed at the end of
this page.

## Results

Unless a row says otherwise, the figures come from the clean-clone CI run of 54fda04, `signoff run
signoff/aargate.toml` on a fresh clone, at tt, ss and ff. That run met all 34 rows and caught its three faults.
Every figure names its source:

- transistors: every block of the data path from its schematic, with junction areas and estimated wire loads,
  and sampler_pair from the capacitance extraction of its layout
- model: the lane model, with parameters that the block runs measured on those netlists in the same run
- RTL: the controller logic in Verilator and Icarus

A transistor run of 128 bits proves no low error rate. Bit counts are the bits actually compared, each by its
index. A rate from the model is an estimate with the noise and jitter that the model assumes.

### Lane (bench `lane`, transistors)

A 64-bit PRBS7 write burst to the far pad, then a 64-bit PRBS7 read burst back through the receive path, both
neighbours switching, on the trims, gate position and delay code that the logic found on the model at the lane's
own read arrival. Eye height and sampling margin are taken at the sampler input at the trained codes, by the
same definitions in the model and on the transistors (doc/model.rst). The controller's words and driver enables
come as the logic launches them. A second deck runs one offset-calibration burst on the same slice, as the logic
sends it.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| write bit errors / bits compared | 0 | 0 / 64 | 0 / 64 | 0 / 64 |
| read bit errors / bits compared (8 words, 64 gated edges) | 0 | 0 / 64 | 0 / 64 | 0 / 64 |
| write eye height at the far pad (mV) | at least 230 | 388.9 | 337.0 | 415.7 |
| write eye width at the far pad (UI) | at least 0.7 | 0.88 | 0.825 | 0.905 |
| calibration burst: gated edges, demux words | 64, 8 | 64, 8 | 64, 8 | 64, 8 |
| read eye height at the sampling instants (mV) | | 109.3 | 110.4 | 117.0 |
| sampling margin, R and F (ps) | | 218.1, 225.0 | 214.3, 236.2 | 219.1, 222.3 |
| model against transistors, eye height | at most 20 % | 0.89 % | 7.28 % | 1.08 % |
| model against transistors, sampling margin | at most 20 % | 2.03 % | 5.60 % | 2.35 % |
| relative insertion at code 0 (ps) | -100 to +50 | +8.1 | -1.6 | +17.3 |
| trained codes: trim R, F, delay code, gate position | | -1, -1, 16, 38 | -1, -1, 11, 38 | -1, -1, 23, 38 |
| energy, every supply, strobe path included (pJ/bit) | at most 12 at tt | 5.58 | 4.81 | 6.89 |

The write eye is narrowest at bit 0, which starts from the undriven pad as its driver turns on 34 to 66 ps after
the bit's boundary at the driver gates; over bits 1 to 63 alone the tt waveform gives 0.99 UI
(doc/notes/driver-enable-latency.md).

Over the three corners that is 384 bits compared with no error. doc/plots/eyes_tt.png, eyes_ss.png and
eyes_ff.png show the write eye at the far pad and the read eye at the controller's pad and at the sampler
input of this run.

![eyes at tt](plots/eyes_tt.png)

### Energy by block (bench `energy` at tt, transistors)

The energy bench is the lane at tt with every block's supply taken through a 0 V source of its own, and the
energy of each block is integrated over the same two bursts as the total, 128 bits. It is not part of the CI
run. The figures come from `make energy` (`signoff sim signoff/aargate.toml energy --corner tt`) on 830d36b, which
has the circuits and model parameters of 2aba2c5, before the enable retimers, and the logic before its changes
for the layout flow. The retimers add six ser2 stages, and the lane's total at tt rose from 5.579 to 5.583 pJ/bit
between the two CI runs. The
lane trained to the same codes in both runs.

| block | path | supply | pJ/bit | share |
|---|---|---|---|---|
| dqdly | read DQ | vdd | 2.793 | 50.1 % |
| sampler_pair | read DQ | vdd | 0.273 | 4.9 % |
| demux | read DQ | vdd | 0.229 | 4.1 % |
| dline | read strobe | vdd | 0.818 | 14.7 % |
| strx | read strobe | vdd | 0.706 | 12.7 % |
| gate | read strobe | vdd | 0.176 | 3.2 % |
| ser8 of the gate enable | read strobe | vdd | 0.004 | 0.1 % |
| ser2 x2 | write strobe | vdd | 0.057 | 1.0 % |
| predrv x2 | write strobe | vdd | 0.236 | 4.2 % |
| drv x2 | write strobe | vddq | 0.137 | 2.5 % |
| ser8 | write DQ | vdd | 0.050 | 0.9 % |
| predrv | write DQ | vdd | 0.050 | 0.9 % |
| drv | write DQ | vddq | 0.030 | 0.5 % |
| vref ladder and strobe idle bias | | vddq | 0.022 | 0.4 % |
| pads (DQ, DQS_t, DQS_c) and the neighbours' near pads | | vddq | 0.000 | 0.0 % |
| sum of the blocks | | | 5.579 | |
| total from the two supplies (energy_pj_per_bit) | | | 5.579 | |

By path, the read DQ path takes 3.29 pJ/bit (59 %), the read strobe path 1.70 (31 %), the write strobe 0.43 (8 %)
and the write DQ path 0.13 (2 %). dqdly's fifteen linear stages draw 3.1 mA without a break and take half of the
slice's energy, and half of their share falls in the write burst. strx, with its low-threshold tail and mirror,
draws 784 uA over the bursts, and only dqdly and the delay line take more. The strx bench at tt (outside CI) gave
the same 784 uA for this cell and 436 uA for the cell before it. The three 0.4 V drivers take 0.17 pJ/bit
together. The pads draw nothing net over a burst, because their clamps carry only the displacement current of
their junctions, which returns.

The blocks add up to the total within 6e-6 pJ/bit, and the bench fails if they differ by more than 0.1 %. The
total is 5.5793 pJ/bit against 5.5787 pJ/bit in the CI run's lane without meters. With the meters the lane runs
on ngspice's sparse solver instead of KLU (doc/notes/lane-supply-meters.md). Against the CI run that moved the
energy by 0.01 %, the model agreement on eye height from 0.870471 to 0.870547 % and the relative insertion from
+8.11478 to +8.11481 ps. Every other figure of the lane, CPU time aside, printed the same.

### Training (bench `model`, model)

The logic brings the model up at 81 read arrivals over 4 ns in 50 ps steps, once quiet and once with 66 mV peak
of seeded noise on the idle strobe at the strx pins, and at four arrivals with a 1 UI preamble. After each
bring-up one read at the trained codes is checked on all nine pins. The read margin at 1e-12 is an estimate
that assumes 1.5 ps rms of random jitter and 1 mV rms of sampler noise, and takes 14 sigma of the jitter, the
strobe's duty-cycle error and a 40 ps aperture allowance off the eye width.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| arrivals trained in both sweeps | at least 81 | 81 | 81 | 81 |
| gate opening from either end of the preamble's low period, least (ps) | at least 400 | 627.7 | 643.4 | 597.4 |
| trained strobe from the read eye's centre, largest (ps) | at most 40 | 25.8 | 18.7 | 23.1 |
| isolated-point alarms on wider windows | 0 | 0 | 0 | 0 |
| one-point windows without the alarm | 0 | 0 | 0 | 0 |
| trainings on a one-point window | at least 1 | 4 | 4 | 4 |
| read timing margin at 1e-12, estimate (UI) | at least 0.3 (stretch) | 0.813 | 0.769 | 0.845 |
| read bits at the trained codes, errors | | 93,312, 0 | 93,312, 0 | 93,312, 0 |
| first gated edge samples bit 0 (checks, failures) | | 162, 0 | 162, 0 | 162, 0 |

The 93,312 bits per corner are model decisions with noise and jitter, and prove no error rate either.

### Idle strobe (bench `strobe`, transistors)

The strobe pads, strx and the gate with its ser8, with seeded noise band-limited to about 2 GHz coupled onto each
strx pin through a kit MIM capacitor while the strobe idles at high impedance and the enable is high, before
each of two reads 40 ns apart.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| edges through the gate before the preambles | 0 | 0 | 0 | 0 |
| peak noise at the strx pins, first and second idle (mV) | at least 60 | 71.0, 83.9 | 70.9, 86.3 | 71.1, 81.9 |
| settled idle difference at the strx pins (mV) | | 133.3 | 126.7 | 140.0 |

### Sampler and offset (benches `sampler` and `offset`, transistors with the extracted sampler)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| time to a full-swing decision for 20 mV (ps) | at most 500 at ss | | 480.8 | |
| residual offset after calibration, worse sampler, worst of 10 seeds (mV) | at most 12 | 3.32 | 2.99 | 3.86 |
| untrimmed offset, sigma over 10 seeds (mV) | reported | 21.7 | 25.8 | 20.5 |
| untrimmed offset, largest magnitude (mV) | reported | 47.9 | 52.7 | 46.3 |

The untrimmed offset is mostly dqdly's own and common to both samplers (doc/offset.md).

### Delay line (bench `delay`, transistors)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| span over the code range (ps) | at least 400 at ff | 629.5 | 890.1 | 417.9 |
| largest step between adjacent codes (ps) | at most 25 at ss | 14.7 | 21.5 | 10.2 |
| steps that do not add delay | 0 | 0 | 0 | 0 |

The sign-off judges the span at ff and the step at ss. The other corners' figures are taken from the same run's
delay printout in the same way: the span is the lesser of the rising and the falling edge's, and the step the
largest of either edge.

### Logic (bench `logic`, RTL)

| figure | limit | value |
|---|---|---|
| failed checks of the self-checking bench around the model | 0 | 0 |
| cases run | at least 9 | 31 |
| outputs unknown after reset (Icarus) | 0 | 0 |

### Sampler pair layout (signoff/sampler_pair.toml)

DRC clean in the kit's KLayout deck and Magic's full rules, LVS match of 164 devices and 18 ports, 31.59 x 34.14
um (doc/sampler_pair_layout.md).

![sampler_pair layout](plots/sampler_pair_layout.png)

## Plots

Every plot is drawn by a committed script through `make plots` (matplotlib needed).

| plot | what | source | script |
|---|---|---|---|
| channel_loss.png | S21 of the victim line and its pulse against an inverse FFT | channel model | benches/plot_channel.py |
| eyes_tt.png, eyes_ss.png, eyes_ff.png | write eye at the far pad, read eye at the controller pad and at the sampler input | transistors, clean-clone CI run of 54fda04 | benches/plot_eyes.py |
| training_trace.png | gate scan and centring sweep of one bring-up at the lane's read arrival | model, tt parameters | benches/plot_training.py |
| bathtub.png | bit error ratio against sampling offset, an estimate | model, tt parameters | benches/plot_training.py |
| sampler_pair_layout.png | the drawn sampler pair | layout | benches/plot_layout.py |

training_trace.png is one bring-up of the logic on the model at tt at the lane's read arrival, with the
parameter file that the block runs write at tt (tests/cases/model_nominal.txt, the same values as the lane's at
tt in the CI run). Both panels are register dumps. The gate scan (GATE_CURVE) shows early positions that open on
the idle high and keep 50 to 62 edges, a run of three passing positions (37 to 39) with four openings on the
low strobe (36 to 39), and late positions after it. The gate opens at 38, the middle of the run. The centring
sweep (CENTRE_TABLE) passes every pin from code 0 to 32 and none from 33. The code is 16, the middle of 0 to 32,
and because the run touches code 0 the run-at-an-end alarm is raised. The read at these codes matched all 576
bits, and the lane at tt in the CI run took the same codes.

![training trace](plots/training_trace.png)

bathtub.png takes the eye edges of pin 4's two samplers at their thresholds from the same bring-up (R from
-273.7 to +222.5 ps and F from -267.6 to +228.6 ps about the trained instants), takes the strobe's duty-cycle
error at code 16 (5.5 ps) and the 40 ps aperture allowance off them, half on each side, and puts 1.5 ps rms of
Gaussian random jitter on both edges. Sampler noise (1 mV rms in the model) enters the model's decisions, not
this width, and is left out here as in the model's read window. Each sampler is open for 429.5 ps (F) and 429.6
ps (R) at 1e-12, which is the model's read window of that pin (429.6 ps, 0.859 UI). This is an estimate that
rests on those assumptions. The model bench's read margin, the least over pins and arrivals, is 0.813 UI at tt.

![read bathtub](plots/bathtub.png)

## Changes from the HBM-style original

The technique is the DDR family's read-strobe gating, a preamble-checked gate scan followed by read centring,
carried onto an HBM-style interposer bus. Five things had to change on SKY130. Each chapter says what the
original does, what changed and why, and which bench figure shows that the change works. The reference
documents describe the DDR-family technique. Where they say nothing about a point, the original is described in
general terms only.

### Rate: 2 Gb/s

HBM-style PHYs are built on advanced CMOS and run their interposer pins at several Gb/s, with a DLL placing the
sampling clock in the eye.

SKY130's 1.8 V devices are several times slower, and the rate is set by what the read path can resolve in a
UI. The StrongARM samplers need close to 500 ps at ss to make a full-swing decision from 20 mV, strx takes about
185 ps at ss and the gate about 200 ps. We run the pins at 2 Gb/s (500 ps UI) and keep every high-speed stage at
half rate or below:

- the strobe toggles at 1 GHz and two samplers share it, R on the rising and F on the falling edge of the
  sampler clock, so each sampler has a whole 1 ns period to reset and resolve
- the serialisers are trees of 2:1 stages from 250 MHz words, so only the last stage runs at 1 GHz
- there is no DLL. The strobe is delayed by an inverter line with switched MIM loads, and training centres it.

| figure | bench | corner | run | source |
|---|---|---|---|---|
| 480.8 ps to resolve 20 mV, limit 500 ps | sampler | ss | clean-clone CI run of 54fda04 | transistors, extracted sampler |
| 0 bit errors in 128 bits (64 written, 64 read) at each corner | lane | tt, ss, ff | clean-clone CI run of 54fda04 | transistors |
| write eye width 0.825 UI, limit 0.7 | lane | ss | clean-clone CI run of 54fda04 | transistors |

### Swing: 0.4 V, unterminated push-pull

The read bus of the DDR family is terminated, and when no read is in flight the termination pulls the strobe to
a middle level (DDR DQS gate training verification, section 1). HBM-style interposer links leave their short lines
unterminated and keep the swing low, so that a bit costs the charge of the line and pads and no static current.

We keep that. VDDQ is 0.4 V, the drivers pull DQ and both strobe legs fully to VDDQ or ground, and nothing
terminates the line. The 4 mm line has a flight time far below a UI, so its reflections settle within the bit,
and the pads' 200 fF at each end dominate the load. The reference for the receivers is vddq/2 from a
res_high_po ladder. Note that the 0.4 V swing lies at or below the thresholds of SKY130's 1.8 V devices, which
sets the polarity of the drivers and the receivers (next chapter), and that dqdly passes it to the samplers with a gain
of about 0.3, so the read eye there is about 110 mV.

| figure | bench | corner | run | source |
|---|---|---|---|---|
| write eye at the far pad 337.0 mV and 0.825 UI, limits 230 mV and 0.7 UI (388.9 mV and 415.7 mV at tt and ff) | lane | ss | clean-clone CI run of 54fda04 | transistors |
| read eye at the sampler input 109.3, 110.4 and 117.0 mV, 0 read errors in 64 bits at each corner | lane | tt, ss, ff | clean-clone CI run of 54fda04 | transistors |
| energy 5.58 pJ/bit with the strobe path, limit 12 | lane | tt | clean-clone CI run of 54fda04 | transistors |
| the three 0.4 V drivers 0.17 pJ/bit of it | energy, outside CI | tt | `make energy` on 830d36b, same circuits | transistors |

### Driver and sampler polarity

A push-pull driver usually pulls up with a PMOS and down with an NMOS, and a strobe-clocked sampler usually has
an NMOS input pair. Both assume a signal or supply well above the device thresholds.

At 0.4 V neither works on SKY130. A PMOS pull-up to VDDQ would see at most 0.4 V of gate drive, below its
threshold, so both driver transistors are NMOS. The pull-up is a follower from VDDQ whose gate the 1.8 V
pre-driver takes to vdd, which leaves it at least 1.33 V of gate drive at the top of the swing. It is drawn
wider than the pull-down (25.3 against 22 um) because its source rises with the pad. On the read side the
input sits about vddq/2, 0.2 V, below an NMOS threshold, so dqdly's stages, the StrongARM samplers and strx all
have PMOS input pairs. The PMOS pairs and dqdly bring an offset of about 20 mV sigma, which the capacitive trim
on the samplers' integrating nodes takes out at bring-up.

| figure | bench | corner | run | source |
|---|---|---|---|---|
| write eye 337.0 mV at ss from the NMOS-over-NMOS driver, limit 230 mV | lane | ss | clean-clone CI run of 54fda04 | transistors |
| PMOS-input sampler resolves 20 mV in 480.8 ps, limit 500 ps | sampler | ss | clean-clone CI run of 54fda04 | transistors, extracted sampler |
| residual offset after calibration at most 3.86 mV over 10 seeds a corner, limit 12 mV | offset | tt, ss, ff | clean-clone CI run of 54fda04 | transistors, extracted sampler, with the logic on the model |
| untrimmed offset 20.5 to 25.8 mV sigma over the same seeds | offset | tt, ss, ff | clean-clone CI run of 54fda04 | transistors, extracted sampler |

### Strobe idle handling: high-impedance idle, gate enable, idle noise

In the original the memory leaves DQS at high impedance between reads, and crosstalk, leakage and noise leave
edges on it. A receiver that stayed open would take them as strobe edges, so the PHY gates the strobe and opens
the gate only in the window where the read is expected. Gate training measures that window. Opening early lets
idle edges in, and opening late cuts the preamble (DDR DQS gate training verification, section 1).

Our bus has no termination, so nothing but the slice itself sets the idle level. A strobe left floating, or
relaxing slowly to vref, reads as a low and passes as a preamble. Design review case R3 found a gate placed
about 2 ns early that way (doc/design_review.rst). We therefore:

- bias each leg through 2 kohm of res_high_po, DQS_t to vddq/2 + vddq/6 and DQS_c to vddq/2 - vddq/6, so the
  idle reads a definite high of about 130 mV at the strx pins, twice the 60 mV of noise that the specification
  sets
- make the gate a latch that is transparent while the strobe is low, ANDed with the strobe, so an enable that
  rises in the idle high passes nothing until the next low, and clear it with rstn after every read
- give the gate an output lvl that takes the strobe level at each rising edge of the enable, so training can
  tell an opening in the idle high from one on the preamble's low
- serialise the enable through a second ser8, so it moves in 1 UI steps on the same clocks as the data.

The bias settles slowly (16.4 ns at tt and 19.8 ns at ss in the strx bench, outside CI), so training reads are
spaced, and the default READ_GAP leaves the bus idle for at least 46 ns between a postamble and the next preamble.

| figure | bench | corner | run | source |
|---|---|---|---|---|
| 0 edges through the gate before each of two preambles, with 70.9 to 86.3 mV peak noise at the strx pins, limits 0 edges and at least 60 mV | strobe | tt, ss, ff | clean-clone CI run of 54fda04 | transistors |
| settled idle difference 133.3, 126.7 and 140.0 mV at the strx pins | strobe | tt, ss, ff | clean-clone CI run of 54fda04 | transistors |
| 81 of 81 arrivals trained with 66 mV peak of idle noise on the model | model | tt, ss, ff | clean-clone CI run of 54fda04 | model |

### Preamble length: a two-cycle low preamble

The original's memory drives a short known preamble ahead of the strobe's first valid edge, a low period and a
toggle in DDR4. The gate detector should check the preamble's shape rather than look for any edge, treat an
absent preamble as an error, and raise an alarm on an isolated pass point, which nearly always means noise taken
for a preamble (DDR DQS gate training verification, sections 2 and 3).

Our memory die drives a static low of two strobe cycles (2 ns, 4 UI) and then bit 0's rising edge. The preamble
has no toggle because reads are edge-aligned, so the first edge that the gate passes must be bit 0's rise, and
the gate and demux then count exactly 64 edges. It is two cycles long because the gate moves in 1 UI steps. A
position passes only if lvl reads the low and the edge count is exactly 64 in all four reads, and the check
asks for three to five openings on the low strobe and a pass run of two to four positions. A 4 UI low gives
that at every arrival, on the step grid and off it, and lets the gate open at the lower middle of the run, well
inside the low period. A 1 UI preamble leaves a single passing position, and a 2 UI one a run of two with two
low openings, and the trainer flags both.

| figure | bench | corner | run | source |
|---|---|---|---|---|
| gate opening at least 627.7, 643.4 and 597.4 ps from either end of the low period over 81 arrivals, limit 400 ps | model | tt, ss, ff | clean-clone CI run of 54fda04 | model |
| 1 UI preamble at four arrivals: one passing position, the isolated-point alarm and the short-preamble error in every bring-up | model | tt, ss, ff | clean-clone CI run of 54fda04 | model |
| 2 UI preamble: a run of two with two low openings and the short-preamble error | logic (case preamble_2) | tt parameters | clean-clone CI run of 54fda04 | RTL on the model |
| absent preamble: no run and the absent-preamble error | logic (case no_preamble) | tt parameters | clean-clone CI run of 54fda04 | RTL on the model |

## Open items

signoff/pending lists what is not met or not built. For a user of the IP these matter:

- The strobe legs settle to their idle difference 16.4 ns (tt) and 19.8 ns (ss) after release, against a 10 ns
  target of the plan, which is why reads are spaced (strobe idle chapter). These figures are from the strx bench,
  outside CI.
- The gate takes 155 ps at tt (154.5 ps rising and 150.4 ps falling in the block runs of the CI run) against a
  40 ps target of the plan. dqdly carries the difference with more stages.
- The centring pass run starts at code 0 in all 162 bring-ups at tt and ss and in 161 of the 162 at ff, so the
  run-at-an-end alarm is raised in nearly every normal bring-up and carries no information. The trained code then
  lies late by about half of what the run loses below code 0, which is most of the centring error of up to
  25.8 ps.
- In the Verilator build of the lane model, a forked sampler clock takes the next rising edge's arrival time once
  the delay line holds more than one strobe period (1000 ps). At ss this would cut every centring run at code 24.
  No figure of the locked corners reaches it, since the ss runs end at code 21 or 22 in the CI run.
- At the crossed corners (block benches, outside CI) the read eye at the samplers falls to 32.9 mV at ss cold and
  23.8 mV at ff hot with low supplies, against about 94 mV needed. The relative insertion leaves its window of
  -100 to +50 ps at ss cold and at ss with low passives (+103 and +69 ps recomputed with the low-threshold strx).
  At ss cold the drawn sampler resolves 20 mV in 534 ps, over the 500 ps limit, and its trim range is not
  measured there (about +33 and -30 mV against +-45 mV in a copy of the bench). strx and the delay line now meet
  their own bounds at every crossed corner (strx 185.9 / 179.5 ps with a 6.4 ps duty-cycle error and a largest
  delay step of 23.8 ps at ss cold). The read path's duty-cycle error at ss cold still adds to about 70 ps at the
  delay line's top code (strx 6.4, gate 6.7 and the delay line 57.2 ps) against the 30 ps of the timing budget.
  The slice is therefore specified at the three locked corners only.
