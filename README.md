# aargate

aargate is the controller-side data slice of an HBM-style memory link on SKY130. One slice carries a
bidirectional DQ bit and a bidirectional differential strobe (DQS_t, DQS_c) over a 4 mm silicon-interposer trace
at 2 Gb/s. The bus is unterminated and swings 0.4 V, driven push-pull from VDDQ, and the core runs at 1.8 V. On
reads the slice gates the returning strobe itself: the gate is placed with a preamble-checked scan in 1 UI steps,
and the strobe is then centred in the DQ eye with a switched-capacitor delay line. Because reads are edge-aligned
and the preamble is a static low, DQ passes a linear delay (dqdly) matched to the strobe path, so the first
strobe edge samples bit 0.

Built so far: every block of the write and read data paths as a transistor schematic, the interposer channel and
the memory-die bench model, and the lane bench that carries PRBS7 through them. The controller logic, the lane
model, the sampler layout, the faults and the datasheet are not built yet; signoff/pending lists them with every
row of the specification not met yet.

## Block diagram

```
 logic 250 MHz              controller die (this IP)                            interposer        memory die (bench)
 w[7:0] ----> ser8 --> predrv --> drv ------------------------------- DQ pad ==== 4 mm ==== pad <-> memdrv
                                                                        |   coupled RLGC,
 word[7:0] <-- demux <-- sampler_pair <======= dqdly <-- cal switch <---+   neighbours A, B     (bench drivers)
 wclk, edges    ^           ^    ^    ck, ckb        (vref on the other input)
                |           |    |
 g[7:0] -> ser8 -> gate -> dline ----+
                    ^
                    +-- strx <-------------------------- DQS_t, DQS_c pads ==== 4 mm ==== pads <-> memdrv
                         (idle bias: DQS_t to bias_hi, DQS_c to bias_lo, from vref)
 ck1gq ---> ser2 x2 --> predrv x2 --> drv x2 ------------------------^ (write strobe)
```

Leaf cells are xschem schematics of kit devices in xschem/, one block a file: ser2, predrv, drv, vref, dqdly,
strx, gate, dline, sampler_pair and demux. The levels above them (spice/ser8.sp, spice/dq_path.sp,
spice/strobe_path.sp and spice/slice.sp) are hand-written SPICE. The interposer channel, the pads and the memory
die are bench models in benches/.

## Results

Every figure below comes from the schematics, netlisted by xschem with junction areas and estimated wire loads.
No layout is extracted and the model is not built yet. Runs of 2026-12-20: the lane rows from
`signoff sim signoff/aargate.toml lane --corner tt|ss|ff`, the block rows from
`signoff sim signoff/aargate.toml BENCH --corner tt|ss|ff`, all at the locked corners (tt 1.8 V/0.40 V 25 C;
ss 1.71 V/0.38 V 125 C; ff 1.89 V/0.42 V -40 C).

### Lane (bench `lane`, schematic)

A 64-bit PRBS7 write burst through ser8, predrv and drv to the far pad, then a 64-bit PRBS7 read burst from the
memory die through dqdly, strx, gate, dline, sampler_pair and demux, both neighbours switching with their own
seeds. Every bit is compared with the bit sent by its index, bit 0 and bit 63 included. 128 bits a corner is a
short run and proves no low error rate.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors / bits compared (write and read) | 0 / 128 | 0 / 128 | 0 / 128 |
| write errors / bits | 0 / 64 | 0 / 64 | 0 / 64 |
| read errors / bits (8 words, 64 gated edges) | 0 / 64 | 0 / 64 | 0 / 64 |
| write eye at the far pad, height (mV) | 388.8 | 344.1 | 415.5 |
| write eye at the far pad, width (UI) | 0.99 | 0.965 | 0.98 |
| read eye at the sampler input, height (mV, differential) | 109.0 | 117.8 | 116.7 |
| read eye at the sampler input, width (UI) | 0.965 | 0.925 | 0.985 |
| relative insertion, strobe pad to sampling instant at code 0 less DQ pad to sampler input (ps) | +26.7 | +13.7 | +36.1 |
| energy per bit, every supply, strobe path included (pJ/bit) | 5.14 | 4.59 | 6.19 |
| codes found by the bench's own search: trim rise, trim fall, delay, gate open and close (UI from the read's start) | 1, 1, 19, 94, 160 | 1, 1, 14, 94, 160 | 1, 1, 25, 94, 160 |

doc/plots/eyes_tt.png shows the write eye at the far pad and the read eye at the controller's DQ pad of the tt
run above (benches/plot_eyes.py).

Until the logic and the model exist, the lane bench finds the trim codes, the gate position and the delay code by
its own search at each corner: a trim sweep with the cal switch closed, a delay table, and a read timing run of
the read path that places the gate inside the preamble and the sampling instant at the eye centre. This stands in
signoff/pending as `lane_codes`.

### Blocks (schematic)

| block, bench | figure | tt | ss | ff |
|---|---|---|---|---|
| ser8, `ser8` | bit errors at q and at the pad, 64 bits | 0, 0 | 0, 0 | 0, 0 |
| ser8, `ser8` | last-stage clock to q (ps) | 35.7 | 39.6 | 31.1 |
| drv, `drv` | pull-up / pull-down resistance (ohm) | 48.5 / 47.3 | 71.4 / 69.0 | 35.1 / 35.0 |
| drv, `drv` | pad capacitance when off (fF) | 34.8 | 38.1 | 31.7 |
| vref, `vref` | vref, idle-bias taps about it (mV) | 200, +-66.7 | 190, +-63.3 | 210, +-70.0 |
| vref, `vref` | vref disturbance in a burst (mV) | 2.4 | 2.8 | 2.2 |
| strx, `strx` | delay pad to out, rise / fall (ps) | 149 / 147 | 193 / 192 | 111 / 109 |
| strx, `strx` | idle difference at the pins (mV), settling after release (ns) | 133, 16.4 | 126, 19.8 | 140, 13.5 |
| gate, `gate` | delay ck to out (ps), duty-cycle error (ps) | 155, 0.4 | 197, 2.8 | 123, -2.1 |
| gate, `gate` | pulses under 90 % of the high time, of 83 | 0 | 1 | 0 |
| gate, `gate` | held open after a late enable fall; cleared by rstn | 1; 1 | 1; 1 | 1; 1 |
| dline, `delay` | delay at code 0 / code 47 (ps) | 392 / 1038 | 501 / 1412 | 315 / 752 |
| dline, `delay` | span (ps), largest step (ps), reversals, largest duty-cycle error (ps) | 661, 17.0, 0, 11.1 | 929, 22.9, 0, 11.0 | 448, 12.0, 0, 11.1 |
| dqdly, `dqdly` | delay (ps), chain bandwidth (GHz), current (mA) | 677, 0.95, 3.10 | 884, 0.69, 2.85 | 516, 1.33, 3.71 |
| sampler_pair, `sampler` | resolve time for 20 mV (ps) | 311 | 376 | 247 |
| sampler_pair, `sampler` | trim range (mV), largest trim step (mV) | +46.1 / -46.5, 3.35 | +47.1 / -47.1, 3.54 | +50.0 / -50.3, 3.85 |
| demux, `demux` | words / gated edges / word errors for 64 edges and a static postamble | 8 / 64 / 0 | 8 / 64 / 0 | 8 / 64 / 0 |
| memory die, `memdie` | driver resistance up / down (ohm), far-pad edge (ps) | 48.5 / 47.9, 131 | 74.1 / 73.3, 200 | 33.8 / 33.5, 90 |

The channel model (`make channel`, benches/channel_check.py) has an S21 of -2.00 dB at 1 GHz and its pulse
response agrees with an inverse FFT of its own S21 to 0.15 % of the peak; doc/plots/channel_loss.png shows the
loss.

### CPU time of each bench (design review R8)

CPU seconds of one ngspice thread, user and system, measured with /usr/bin/time around
`signoff sim ... BENCH --corner C` on this machine on 2026-12-20 (lane: its own tally of ngspice CPU, as printed
by the bench as `cpu_s`, for tt; /usr/bin/time for ss and ff).

| bench | tt | ss | ff | rows it carries |
|---|---|---|---|---|
| lane | 813 | 699 | 863 | prbs_*, write_eye_*, energy (model_*_agreement once the model exists) |
| ser8 | 81 | 62 | 77 | none; run by `signoff sim` only |
| drv | 7 | 8 | 10 | none; run by `signoff sim` only |
| vref | 39 | 34 | 41 | none; run by `signoff sim` only |
| strx | 57 | 62 | 55 | none; run by `signoff sim` only |
| gate | 83 | 84 | 73 | none; run by `signoff sim` only, and at tt by `make review` |
| delay | 60 | 56 | 59 | delay_span, delay_step, delay_monotone |
| dqdly | 23 | 20 | 26 | none; run by `signoff sim` only |
| sampler | 108 | 111 | 126 | sampler_resolve |
| demux | 98 | 91 | 96 | none; run by `signoff sim` only, and at tt by `make review` |
| memdie | 12 | 12 | 13 | none; run by `signoff sim` only |

`signoff run` simulates only the benches that carry rows: lane, delay and sampler at three corners, about
2,900 CPU seconds in all, plus the review runs of `make review` (demux and gate at tt, about 180 s) and the
channel check (about 17 s). The lane is the longest run: 813 s at tt, inside the 15 CPU minutes set for it.

## Commands

| command | what it does |
|---|---|
| `make lane` | netlists the schematics and runs the transistor lane at tt (`signoff sim signoff/aargate.toml lane --corner tt`), then prints its table. It exits non-zero while a row of the table is not measured: the two model agreement rows stay unmeasured until the model exists |
| `make test` | the test command: netlists every schematic from source, runs the unit tests, the channel check and the review runs (`make review`), then `signoff run` whole on each configuration in signoff/, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make plots` | redraws doc/plots/channel_loss.png, and doc/plots/eyes_tt.png from the lane run that `make lane` left (needs matplotlib) |

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs
ngspice, xschem, Python 3 with NumPy, and the sky130A kit under $PDK_ROOT. .ci/run installs the packages, checks
the tools and runs `make test`.
