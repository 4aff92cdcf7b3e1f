# aargate

aargate is the controller-side data slice of an HBM-style memory link on SKY130. One slice carries a
bidirectional DQ bit and a bidirectional differential strobe (DQS_t, DQS_c) over a 4 mm silicon-interposer trace
at 2 Gb/s. The bus is unterminated and swings 0.4 V, driven push-pull from VDDQ, and the core runs at 1.8 V. On
reads the slice gates the returning strobe itself: the gate is placed with a preamble-checked scan in 1 UI steps,
and the strobe is then centred in the DQ eye with a switched-capacitor delay line. Because reads are edge-aligned
and the preamble is a static low, DQ passes a linear delay (dqdly) matched to the strobe path, so the first
strobe edge samples bit 0.

Built:

- every block of the write and read data paths as a transistor schematic, the interposer channel and the
  memory-die bench model, and the lane bench that carries PRBS7 through them on the codes that the logic found
  on the model;
- the controller logic in rtl/ (doc/logic.rst), which calibrates the sampler offsets, trains the read gate with a
  preamble-checked scan, centres the strobe and then serves host bursts for eight DQ bits plus DBI;
- the lane model in model/ (doc/model.rst), a SystemVerilog real-number model of one strobe path and nine DQ
  paths whose parameters the block runs (benches/blocks.py, doc/model_parameters.rst) measure at each corner;
- the benches that close the logic around the model (`logic`, `model`), the strobe bench for the noisy idle and
  the offset bench (doc/offset.md), which calibrates ten mismatch seeds a corner;
- the drawn sampler pair (layout/sampler_pair.tcl, doc/sampler_pair_layout.md): a common-centroid layout drawn by
  one Magic script, clean in DRC and LVS, whose capacitance extraction every bench and the lane simulate;
- the logic's script for the kit's stock OpenROAD flow (flow/, doc/flow.md), which CI runs as the bench `flow`;
- the four faults (fault_logic, fault_circuit_model, fault_circuit, fault_layout), the timing, voltage and write
  budget (budget/, `make budget`) and the datasheet (doc/datasheet.md), with a chapter on each change from the
  HBM-style original.

## Open items

`signoff run` ends in SIGNOFF PASS for aargate.toml and sampler_pair.toml in the clean-clone CI run of 54fda04:
every row of the specification and the project's own rows are met. The items below are targets of the plan and
of the design review that no row carries. They stand in signoff/pending with their reason and best figure. Each
design item below has three recorded attempts in its note; the sampler's resolve time at ss cold, the read
path's duty-cycle error there and the model's forked clock do not yet.

| row | best figure | why it stands |
|---|---|---|
| strx_idle_settling (plan: 10 ns) | 16.4 ns at tt, 19.8 ns at ss | 10 ns needs about 1 kohm of idle bias, half the low end of the reviewed 2 to 5 kohm range; a vdd divider met it outside that range (doc/notes/strx-idle-settling.md) |
| gate_delay (plan: 40 ps) | 80.6 ps at tt, not kept | fewer clock inverters leave the latch too little time, and a faster gate moves the relative insertion out of its window unless dqdly drops stages (doc/notes/gate-delay.md) |
| centring_run_at_code0 (review D4) | the run touches an end in every bring-up at tt and ss and in 161 of 162 at ff; centre_error 25.8, 18.7 and 23.1 ps, within the 40 ps row | code 0 already samples inside the eye, by the relative insertion plus the sampler's aperture, so the run-at-an-end alarm carries no information (doc/notes/centring-code0.md) |
| crossed_dqdly_eye (ss cold, ff hot at low supply) | 32.9 mV and 23.8 mV against about 94 mV | fifteen stages raise a stage gain of 0.92 or 0.86 to the fifteenth power; no bias holds unity gain across the corners (doc/notes/dqdly-gain-corners.md) |
| crossed_insertion (ss cold, ss with low res and cap) | about +103 ps and +69 ps against -100 to +50 ps | dqdly follows its poly loads and triode mobility while the strobe path does not (doc/notes/dqdly-insertion-passives.md) |
| crossed_trim (ss cold) | about +33 / -30 mV against +-45 mV | the MOS trim capacitors stop adding capacitance past vdd - \|Vtp\| in the cold (doc/notes/sampler_pair-trim-cold.md) |
| crossed_sampler_resolve (ss cold) | 534 ps against 500 ps | found at the crossed corners in this round; no attempt yet |
| crossed_read_dcd (ss cold) | about 70 ps at the delay line's top code against 30 ps | the redrawn delay line halved its own share (57.2 ps from 115.5); within 9 ps over the codes that centring uses at ss (doc/notes/dline-cold-step.md) |
| model_clock_fork | no figure reaches it | in the Verilator build of the model a forked sampler clock takes the next edge's arrival once the delay line holds more than one strobe period; a fix needs checking in both simulators |

The crossed corners lie outside the locked ones and carry no row of the specification; their misses are the
design review's, judged by what the lane needs from each block (doc/crossed_corners.md).

## Block diagram

```
 logic 250 MHz              controller die (this IP)                            interposer        memory die (bench)
 w[7:0] ----> ser8 --> predrv --> drv ------------------------------- DQ pad ==== 4 mm ==== pad <-> memdrv
 oe_dq -> oe_retime ----^
                                                                        |   coupled RLGC,
 word[7:0] <-- demux <-- sampler_pair <======= dqdly <-- cal switch <---+   neighbours A, B     (bench drivers)
 wclk, edges    ^           ^    ^    ck, ckb        (vref on the other input)
                |           |    |
 g[7:0] -> ser8 -> gate -> dline ----+
                    ^
                    +-- strx <-------------------------- DQS_t, DQS_c pads ==== 4 mm ==== pads <-> memdrv
                         (idle bias: DQS_t to bias_hi, DQS_c to bias_lo, from vref)
 ck1gq ---> ser2 x2 --> predrv x2 --> drv x2 ------------------------^ (write strobe)
 oe_dqs -> oe_retime ----^
```

Leaf cells are xschem schematics of kit devices in xschem/, one block a file: ser2, predrv, drv, vref, dqdly,
strx, gate (with its lvl flop), dline, sampler_pair and demux. The levels above them (spice/ser8.sp,
spice/oe_retime.sp, spice/dq_path.sp, spice/strobe_path.sp and spice/slice.sp) are hand-written SPICE. Each driver
enable passes oe_retime, three ser2 stages on the clocks of one ser8 branch, so the drivers are on over the bits of
the words that the enables came with. The interposer channel, the pads and the memory
die are bench models in benches/.

## Results

Every block but sampler_pair is simulated from its schematic, netlisted by xschem with junction areas and
estimated wire loads. sampler_pair is simulated from the capacitance extraction of its layout in every bench,
the lane included; figures marked extracted rest on it. Figures marked model come from the lane model, whose
parameters the block runs measured on these netlists in the same run. The lane, model, offset, strobe, logic,
delay, sampler and flow figures are those of the clean-clone CI run of 54fda04 (`.ci/run`, 2026-12-21), all at the
locked corners (tt 1.8 V/0.40 V 25 C; ss 1.71 V/0.38 V 125 C; ff 1.89 V/0.42 V -40 C); other figures are runs of
`signoff sim signoff/aargate.toml BENCH --corner tt|ss|ff` on the same netlists unless said otherwise.

### Lane (bench `lane`, schematic with the extracted sampler; codes from the logic on the model)

A 64-bit PRBS7 write burst through ser8, predrv and drv to the far pad, then a 64-bit PRBS7 read burst from the
memory die through dqdly, strx, gate, dline, sampler_pair and demux, both neighbours switching with their own
seeds. w, g, oe_dq and oe_dqs change 0.5 ns after the ck250 edge before the one that takes their word, as the
logic launches them, and the enables come with their burst's words. A second deck runs one offset-calibration
burst on the same slice as the logic sends it (cal closed, the gate enable over eight words and oe_dqs over them
and the word before) and counts its gated edges and demux words. Every bit is compared with the bit sent by its
index, bit 0 and bit 63 included, and the bit counts are the bits actually compared. 128 bits a corner is a short
run and proves no low error rate.

The bench first runs the block decks of the corner, then the controller logic brings the lane model up at the
lane's own read arrival (model pin 4, with the lane's neighbours on pins 3 and 5), and the transistor lane runs
on the trims, the gate position and the delay code that the logic chose. The eye height and the sampling margin
are taken at the sampling instants (the sampler clock crossing plus the sampler's aperture) at the trained codes,
at the sampler input, by the same definitions in the model and on the transistors (doc/model.rst).

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors / bits compared (write and read) | 0 / 128 | 0 / 128 | 0 / 128 |
| write errors / bits | 0 / 64 | 0 / 64 | 0 / 64 |
| read errors / bits (8 words, 64 gated edges) | 0 / 64 | 0 / 64 | 0 / 64 |
| write eye at the far pad, height (mV) | 388.9 | 337.0 | 415.7 |
| write eye at the far pad, width (UI) | 0.88 | 0.825 | 0.905 |
| calibration burst, gated edges / demux words (cal_burst_edges, cal_burst_words: 64, 8) | 64 / 8 | 64 / 8 | 64 / 8 |
| codes from the logic: trim R and F, delay code, gate position (enable from UI) | -1, -1, 16, 38 (94) | -1, -1, 11, 38 (94) | -1, -1, 23, 38 (94) |
| read eye height at the sampling instants, transistors / model (mV) | 109.3 / 108.3 | 110.4 / 118.5 | 117.0 / 115.7 |
| difference (lane.eye_height_error_pct, at most 20) | 0.89 % | 7.28 % | 1.08 % |
| sampling margin, transistors / model (ps) | 218.1 / 222.5 | 214.3 / 226.3 | 219.1 / 224.2 |
| difference (lane.margin_error_pct, at most 20) | 2.03 % | 5.60 % | 2.35 % |
| relative insertion, strobe pad to sampler clock at code 0 less DQ pad to sampler input (ps) | +8.1 | -1.6 | +17.3 |
| energy per bit, every supply, strobe path included (pJ/bit) | 5.58 | 4.81 | 6.89 |

The write eye is narrowest at bit 0, which starts from the undriven pad as its driver turns on 34 to 66 ps after
the bit's boundary at the driver gates (oe_dq_on_ps of the block runs). A re-analysis of the tt run's waveform
over bits 1 to 63 alone gives 0.99 UI (doc/notes/driver-enable-latency.md).

The low-threshold strx shortened the strobe path by about 20 ps at tt (doc/notes/strx-cold-headroom.md), so the
relative insertion fell by 18 to 21 ps and the sampling margin grew by 8 to 14 ps against the run of 58af0cf; its
larger current raised the energy by 0.43 pJ/bit at tt. `make energy` splits the energy by block
(doc/datasheet.md): dqdly takes 2.79 of the 5.58 pJ/bit at tt in its run, which predates the enable retimers.

doc/plots/eyes_tt.png, eyes_ss.png and eyes_ff.png show the write eye at the far pad and the read eye at the
controller's DQ pad and at the sampler input of the clean-clone CI run of 54fda04 (benches/plot_eyes.py).

### Training on the model (bench `model`, model; parameters from the schematics and the extracted sampler)

The controller logic brings the model up at 81 read arrivals, a 4 ns sweep of the memory's read latency at 50 ps
steps, once without idle noise and once with 66 mV peak of seeded idle noise at the strx pins (reads 80 ns apart,
the logic's default gap), and at four arrivals with a 1 UI preamble (one-point windows). After each bring-up one
read at the trained codes is checked on all nine pins. An arrival counts as trained only if it trained in both
sweeps. The estimate of the read margin at 1e-12 assumes 1.5 ps rms of random jitter and 1 mV rms of sampler
noise (doc/model.rst).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| arrivals trained (model.arrivals) | at least 81 | 81 | 81 | 81 |
| gate margin, least (ps) | at least 400 | 627.7 | 643.4 | 597.4 |
| centring error, largest over pins and arrivals (ps) | at most 40 | 25.8 | 18.7 | 23.1 |
| isolated-point alarms on wider windows / missed on one-point windows | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| trainings on a one-point window | at least 1 | 4 | 4 | 4 |
| read margin at 1e-12, estimate (UI) | at least 0.3 (stretch) | 0.813 | 0.769 | 0.845 |
| read errors at the trained codes / bits | | 0 / 93,312 | 0 / 93,312 | 0 / 93,312 |
| first gated edge samples bit 0 (R1 checks, failures) | | 162, 0 | 162, 0 | 162, 0 |

The centring pass run touches an end of the code range in every bring-up at tt and ss and in 161 of 162 at ff,
so the run-at-an-end alarm is raised in almost every bring-up (listed in signoff/pending as
`centring_run_at_code0`). The faster strx brought the centring error down from 35.3, 27.0 and 35.1 ps in the run
of 58af0cf to the figures above.

### Logic (bench `logic`, RTL around the model, no process corner)

A Verilator testbench of the controller logic around the model on the tt parameter file
(tests/cases/model_nominal.txt, from the extracted sampler, the low-threshold strx and the redrawn delay line),
31 cases (the nine of the specification and the design review's cases, doc/logic.rst), and an Icarus reset test
of the RTL alone. The trim check accepts either
code about the crossing when both counts can read 0 and 32 (doc/notes/logic-bench-trim-ties.md).

| figure | limit | value |
|---|---|---|
| failed checks (logic.failures) | 0 | 0 of 17,395 |
| cases (logic.cases) | at least 9 | 31 |
| unknown outputs after reset (logic.reset_unknowns) | 0 | 0 of 389 output bits |

`make rtl-synth` synthesises the logic with Yosys (read_slang) to 9,566 generic cells and 1,871 flip-flops with no
latch, inside the budget of 10,000 and 2,000; `make rtl-lint` gives no Verilator warning; `make rtl-unit` runs
nine unit testbenches with no failure. The bench `flow` takes the logic through the kit's stock OpenROAD flow on
sky130hd (doc/flow.md):

| figure | limit | value |
|---|---|---|
| routing violations (flow.route_violations) | 0 | 0 |
| setup and hold slack at the slow view, ss_100C_1v60 (ns) | at least 0 | +0.336, +0.310 |
| setup and hold slack at the fast view, ff_n40C_1v95 (ns) | at least 0 | +0.958, +0.103 |
| derate (flow.derate_pct) | at least 5 % | 5.000 % |
| cells (taps left out), utilisation | | 10,569, 50.3 % |
| unknown outputs of the reset test on the routed netlist | | 0 |

### Sampler pair layout (signoff/sampler_pair.toml, extracted)

layout/sampler_pair.tcl draws the pair from the kit's device generators in one Magic script (`make layout`): each
input pair split as AABBBBAA with dummy fingers at the row ends, the trim arrays of d1 and d2 mirrored about each
sampler's axis, and sampler F a mirror copy of R beside it with the inputs and the clocks routed alike
(doc/sampler_pair_layout.md, doc/plots/sampler_pair_layout.png). `signoff run signoff/sampler_pair.toml` judges the
cell alone:

| figure | value |
|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation |
| LVS, Magic extraction against the schematic with netgen | 164 devices and 18 ports match |
| size, area (sampler_pair.area_um2) | 31.59 x 34.14 um, 1078 um2 |
| wiring capacitance of the extraction (sampler_pair.wiring_fF) | 317 fF |
| wiring of d1 and d2, o1 and o2, q and qb, ck and ckb (fF) | 8.56 and 8.60, 5.17 and 5.07, 4.34 and 4.18, 8.04 and 8.04 |
| fault_layout (a trim group's poly rung left out) | caught by LVS |

The sampler bench on the extraction (`signoff sim signoff/aargate.toml sampler --corner tt|ss|ff`), against the
schematic's figures before the layout:

| figure | tt | ss | ff | schematic tt, ss, ff |
|---|---|---|---|---|
| resolve time for 20 mV (ps, at most 500 at ss) | 401.8 | 480.8 | 327.6 | 311, 376, 247 |
| threshold at code +15 / -15 (mV) | 65.3 / -59.6 | 60.9 / -55.4 | 67.0 / -61.9 | about +-46 to +-50 |
| threshold at code 0 (mV) | 3.50 | 2.80 | 3.29 | 0.12 to 0.14 |
| largest trim step, mean step (mV) | 5.34, 4.16 | 5.94, 3.88 | 6.25, 4.30 | 3.35 to 3.85, 3.1 to 3.3 |
| ck and ckb load (fF) | 26.7, 26.9 | 27.0, 27.0 | 26.8, 27.1 | 19.1 to 19.4 |

The wiring made the trim step a third smaller and the resolve time about 100 ps longer than on the schematic. The
trim unit was then lengthened from 0.15 to 0.35 um, because dqdly's offset of about 20 mV sigma, common to both
samplers, left two of ten seeds without a crossing in the trim range (doc/notes/sampler_pair-trim-range.md). The
first layout, a row-and-channel plan, held 714 fF of wiring and resolved in 692 ps at ss
(doc/notes/sampler_pair-layout-resolve.md).

### Sampler offset (bench `offset`, dqdly schematic and extracted sampler, ten mismatch seeds a corner)

For each of the kit's mismatch seeds 1 to 10, the bench measures both samplers' thresholds at every trim code
through dqdly with the cal switch closed, lets the controller's offset calibration choose the codes on the lane
model with that table (Icarus), and measures the residual at those codes on the same transistors
(doc/offset.md). Figures of the clean-clone CI run of 54fda04, ten samples a corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| residual offset after calibration, worse sampler, worst seed (offset.residual_mv, mV) | at most 12 | 3.32 | 2.99 | 3.86 |
| untrimmed offset of the worse sampler, sigma over the seeds (offset.untrimmed_mv, mV) | reported | 21.7 | 25.8 | 20.5 |
| untrimmed offset, largest magnitude (offset.untrimmed_abs_mv, mV) | reported | 47.9 | 52.7 | 46.3 |
| seeds calibrated | | 10 of 10 | 10 of 10 | 10 of 10 |

The untrimmed offset is mostly dqdly's own, 15 to 20 mV sigma at the samplers and common to both; the samplers'
own thresholds spread by 7.6 mV.

### Idle strobe (bench `strobe`, schematic)

Seeded noise, band-limited to about 2 GHz, reaches each strx pin through a kit MIM capacitor while the strobe
idles at high impedance with the gate enable high, before each of two reads 40 ns apart (doc/notes/strobe-bench.md).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| edges through the gate before the preambles (strobe.idle_edges) | 0 | 0 | 0 | 0 |
| peak noise at the strx pins (strobe.noise_peak_mv, mV) | at least 60 | 71.0 | 70.9 | 71.1 |
| peak noise at its source, differential (mV) | | 1659 | 1509 | 1847 |

### Blocks (schematic; sampler_pair extracted)

strx is the receiver with the low-threshold tail and mirror (doc/notes/strx-cold-headroom.md), and dline the
line redrawn for its step at ss cold (doc/notes/dline-cold-step.md); its duty-cycle error at ss is at code 48, and
over the codes that centring uses it stays within 9 ps. The delay span and step at ff and ss are also rows of the
CI run (417.9 ps and 21.5 ps).

| block, bench | figure | tt | ss | ff |
|---|---|---|---|---|
| ser8, `ser8` | bit errors at q and at the pad, 64 bits | 0, 0 | 0, 0 | 0, 0 |
| ser8, `ser8` | last-stage clock to q (ps) | 35.7 | 39.6 | 31.1 |
| drv, `drv` | pull-up / pull-down resistance (ohm) | 48.5 / 47.3 | 71.4 / 69.0 | 35.1 / 35.0 |
| drv, `drv` | pad capacitance when off (fF) | 34.8 | 38.1 | 31.7 |
| vref, `vref` | vref, idle-bias taps about it (mV) | 200, +-66.7 | 190, +-63.3 | 210, +-70.0 |
| vref, `vref` | vref disturbance in a burst (mV) | 2.4 | 2.8 | 2.2 |
| strx, `strx` | delay pad to out, rise / fall (ps) | 132.3 / 134.8 | 180.8 / 185.2 | 99.4 / 102.1 |
| strx, `strx` | idle difference at the pins (mV), settling after release (ns) | 133, 16.4 | 126, 19.8 | 140, 13.5 |
| gate, `gate` | delay ck to out (ps), duty-cycle error (ps) | 154.8, 0.4 | 196.8, 2.8 | 122.9, -2.1 |
| gate, `gate` | pulses under 90 % of the high time, of 82 | 0 | 0 | 0 |
| gate, `gate` | lvl after an opening in the idle high, the preamble, a low and a high burst UI | 1, 0, 0, 1 | 1, 0, 0, 1 | 1, 0, 0, 1 |
| gate, `gate` | held open after a late enable fall; cleared by rstn | 1; 1 | 1; 1 | 1; 1 |
| dline, `delay` | delay at code 0 (ps) | 389 | 497 | 311 |
| dline, `delay` | span (ps), largest step (ps), reversals, largest duty-cycle error (ps) | 630, 14.7, 0, 13.0 | 890, 21.5, 0, 27.4 | 418, 10.2, 0, 15.8 |
| dqdly, `dqdly` | delay (ps), chain bandwidth (GHz), current (mA) | 677, 0.95, 3.10 | 884, 0.69, 2.85 | 516, 1.33, 3.71 |
| sampler_pair, `sampler` (extracted) | resolve time for 20 mV (ps) | 401.8 | 480.8 | 327.6 |
| sampler_pair, `sampler` (extracted) | trim range (mV), largest trim step (mV) | +65.3 / -59.6, 5.34 | +60.9 / -55.4, 5.94 | +67.0 / -61.9, 6.25 |
| demux, `demux` | words / gated edges / word errors for 64 edges and a static postamble | 8 / 64 / 0 | 8 / 64 / 0 | 8 / 64 / 0 |
| memory die, `memdie` | driver resistance up / down (ohm), far-pad edge (ps) | 48.5 / 47.9, 131 | 74.1 / 73.3, 200 | 33.8 / 33.5, 90 |

The channel model (`make channel`, benches/channel_check.py) has an S21 of -2.00 dB at 1 GHz and its pulse
response agrees with an inverse FFT of its own S21 to 0.15 % of the peak; doc/plots/channel_loss.png shows the
loss.

### Crossed corners (`make crossed`, schematic with the extracted sampler, outside CI)

Each block bench was run at four corners that the specification's ranges allow beyond the locked ones: ss at
-40 C, ff at 125 C with 1.71 V and 0.38 V, ss with low res and cap, and ff with high res and cap
(benches/crossed.toml). The full table is in doc/crossed_corners.md. The figures that matter most to the lane:

| block | ss cold | ff hot, low supply | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|
| strx delay / duty-cycle error (ps) | 182.7 / 6.4 | 134.6 / -2.2 | 181.9 / -4.8 | 101.3 / -2.6 |
| delay line, largest step (ps, at most 25) | 23.8 | 11.5 | 15.2 | 14.9 |
| dqdly eye at the samplers (mV, about 94 needed) | 32.9, missed | 23.8, missed | 104.7 | 170.8 |
| sampler resolve time (ps, at most 500) | 533.9, missed | 368.5 | 480.8 | 327.7 |
| sampler trim range (mV, +-45 wanted) / largest step (mV) | not measured, about +33 / -30, missed | +78.1 / -71.3, 6.38 | +60.9 / -55.4, 5.94 | +67.0 / -61.9, 6.25 |
| gate pulses under 90 % of the high time | 0 | 0 | 0 | 0 |
| relative insertion from the block benches (ps, -100 to +50) | about +103, missed | about -19 | about +69, missed | about -48 |

strx (its tail and mirror now low-threshold devices) and the delay line (stage PMOS wider) were changed for their
misses at ss cold and hold their locked corners. The trim steps exceed the 4 mV of the schematic sampler but not
the drawn cell's 7 mV. The insertion figures add the new strx to the earlier delay-line and dqdly runs. ser8, drv,
vref, demux and the memory die held at all four. The lane itself was not run at a crossed corner.

### CPU time of each bench (design review R8)

CPU seconds, user and system, from the bench's own tally of its child processes (`cpu_s`) in the clean-clone CI
run of 54fda04, where every bench shared the 8 cores with the others and with the flow's eight threads (which
moves them by 10 to 30 % and more); the rows below the strobe row are earlier runs of `signoff sim` under
/usr/bin/time. The lane and model benches run their block decks four at a time, the delay table split into four
decks (doc/notes/ci-run-time.md). The block runs now include the slice's driver deck (about 200 CPU s) and the
gate's minimum-low deck (about 25 CPU s), and the lane's transistor part its calibration burst beside the lane.
The lane, the model bench and the offset seeds went past the budget column, our own figure for each bench, at
every corner.

| bench | tt | ss | ff | budget | rows it carries |
|---|---|---|---|---|---|
| lane (block runs, Verilator build, training, transistor lane and calibration burst) | 1853 (837, 46, 0.4, 969) | 1724 (761, 48, 0.5, 914) | 2097 (900, 50, 0.6, 1146) | 900 | prbs_*, write_eye_*, model_*_agreement, energy, cal_burst_* |
| model (block runs, Verilator build, sweeps) | 1026 (865, 52, 158) | 942 (775, 58, 159) | 1053 (867, 62, 186) | 500 | training_arrivals, gate_margin, centre_error, alarm_*, read_margin_1e12 |
| logic (no corner) | 114 | | | 300 | logic_* |
| offset, a seed (mean and largest of ten) | 116, 159 | 133, 146 | 193, 211 | 100 | offset_* |
| flow (no corner, 8 threads; doc/flow.md) | 4,919 (19.8 min of wall time) | | | 900 | flow_* |
| strobe | 152 | 157 | 163 | 150 | idle_gate_edges, idle_noise |
| energy (`make energy`, outside CI; the lane with a meter on every block, sparse solver, before the enable retimers) | 1406 (418, 57, 0.4, 931) | | | | none |
| delay | 60 | 56 | 59 | | delay_span, delay_step, delay_monotone |
| sampler (extracted) | | about 90 | | | sampler_resolve |
| gate | 126 | 137 | 119 | | none; run by `signoff sim` only, and at tt by `make review` |
| ser8 | 81 | 62 | 77 | | none |
| drv | 7 | 8 | 10 | | none |
| vref | 39 | 34 | 41 | | none |
| strx | 57 | 62 | 55 | | none |
| dqdly | 23 | 20 | 26 | | none |
| demux | 98 | 91 | 96 | | none; run at tt by `make review` |
| memdie | 12 | 12 | 13 | | none |

`signoff run signoff/aargate.toml` runs the flow bench first, simulates the benches that carry rows (lane, model,
strobe, offset with ten seeds, delay and sampler at their corners, and logic once) and reruns the model bench at
three corners, the logic bench once and the delay bench at ss for the three faults on benches;
signoff/sampler_pair.toml, run beside it, adds DRC, LVS, extraction, the sampler bench at ss and fault_layout.
`make test` adds the unit tests, the logic's lint, synthesis and unit testbenches, the channel check and the
review runs, four at a time, and the layout. The whole of .ci/run on a clean clone with an empty HOME took 66 min
25 s of wall time on this machine's 8 cores on 2026-12-21 (54fda04), with the verdicts SIGNOFF PASS for aargate
(34 of 34 rows met, three faults caught) and SIGNOFF PASS for sampler_pair. The rows took 48 minutes of it and the
faults 14, and the whole run's CPU time was not measured. That is more than twice the 30 minutes that the
specification aims at and well over the 40 minutes of our own budget, a budget missed: the lane and model benches each
repeat their block runs at every corner, and the model bench runs three times more for fault_circuit_model.

## Commands

| command | what it does |
|---|---|
| `make test` | the test command: netlists every schematic from source, runs the unit tests, the logic's lint, synthesis and unit testbenches (`make rtl-checks`), the channel check and the review runs (`make review`), draws the sampler layout (`make layout`), then `signoff run` whole on each configuration in signoff/ (aargate.toml and sampler_pair.toml, at once), and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make lane` | the transistor lane at tt on the codes that the logic found on the model, then its table |
| `make model-bench` | the model bench at tt: block runs, then the logic trained on the model over the arrival sweep |
| `make logic` | the logic bench (every case) and the Icarus reset test |
| `make model-check` | the model's own check bench (tests/test_model.py) |
| `make model-nominal` | the block runs at tt, copied to tests/cases/model_nominal.txt, the parameter file of the logic bench and the model check |
| `make rtl-lint`, `make rtl-synth`, `make rtl-unit` | Verilator lint, Yosys synthesis with a latch check, and the RTL unit testbenches |
| `make crossed` | every block bench at the four crossed corners, outside CI; its table lands in build/crossed/table.md |
| `make budget` | prints the read timing, read voltage and write budgets from budget/inputs.txt, with the measured figures of budget/measured.txt and their runs beside them |
| `make energy` | the lane at tt with a supply meter on every block, for the energy by block (outside CI) |
| `make flow` | the logic through the kit's stock OpenROAD flow, its six row figures and the reset test on the routed netlist, into build/flow (the same script as the bench `flow` of sign-off) |
| `make layout` | draws sampler_pair with Magic into build/layout/sampler_pair.gds (`make test` runs it before sign-off) |
| `make layout-plot` | redraws doc/plots/sampler_pair_layout.png from that GDS with KLayout's Python module ($PYTHON_EXE) |
| `make plots` | redraws doc/plots/channel_loss.png, the eyes at tt, ss and ff from the lane runs in LANE_RUNS (by default those of the last whole sign-off run), and the training trace and bathtub from the model (needs matplotlib) |

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs
ngspice, xschem, Magic, Netgen, KLayout, Verilator 5, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy,
and the sky130A kit under $PDK_ROOT. .ci/run installs the packages, checks the tools and runs `make test`.
