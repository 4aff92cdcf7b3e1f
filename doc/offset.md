# Offset bench

The offset bench (benches/offset.py, bench `offset`) follows one mismatch sample of the read path through calibration. It measures the threshold of both samplers at every trim code on the transistors, lets the controller's offset calibration choose the codes on the lane model with that table, and measures the residual offset at those codes on the same transistors. signoff runs it once for each corner and seed, with the kit's mismatch models loaded by $SIGNOFF_HEADER, and it carries the rows offset_residual, offset_untrimmed_sigma and offset_untrimmed_worst.

## Circuit

dqdly and sampler_pair come from $SIGNOFF_NETLIST, as in the slice: dqdly's outputs drive the sampler inputs with nothing between them, and each sampler output carries the logic load of benches/loads.sp. The clock pair comes from 50 ohm sources with 50 ps edges, and cal and the trim inputs from logic sources through 200 ohm. The cal switch is closed throughout, as in calibration. dq and ref are each driven from a bench source through 1 kohm, the output impedance of vref, and the two sources move in opposite directions about vddq/2.

## Measurement

We refer every threshold to the sampler input, as the model's trim_r_mv_N and trim_f_mv_N are defined: the differential at dqdly's outputs at which the sampler decides half its decisions either way, less the differential that dqdly gives with dq tied to ref. That zero is dqdly's own offset as calibration sees it, so a table value of 0 mV means the sampler is calibrated.

No element may stand between dqdly and the samplers, so the bench moves dqdly's input instead. With the cal switch closed, the source difference reaches dqdly's inputs divided by the switch against the two source resistors, and dqdly compresses (dqdly-swing): its small-signal gain from the source is about 0.3, and its output saturates 30 to 130 mV from its offset, depending on seed and corner. Each seed therefore has its own transfer, from the source difference to the sampler input, measured in the first run and used in the others.

| run | what it does |
|---|---|
| transfer | DC sweep of the source difference from -0.6 to +0.6 V in 30 mV steps, with the sampler clocks held, and a 50 mV step of it whose response gives the time dqdly takes to settle within 0.5 % |
| table | threshold search of both samplers at every code |
| calibration | the controller's offset calibration on the lane model (Icarus) |
| residual | threshold search of each sampler at the code that the logic chose |

### Searches

A search is a successive approximation, with the search value in volts at the sampler input. The bench drives the source difference through the inverse of the seed's transfer (a B-source pwl of the DC sweep, clamped at its ends), so that the search value and the sampler input agree to the interpolation error of the sweep. Sampler R decides on each rising clock edge and F on each falling one. The input shows R's value while ck is low and F's while ck is high, each half period being the settling time rounded up to 50 ps, at least 0.9 ns (1.8 ns periods at ff, 2.3 to 2.4 ns at tt, 3.1 to 3.2 ns at ss). After a decision the sampler's value moves by its step against the decision in a smooth window that opens 0.4 ns after the decision and shuts 0.1 ns before the value is shown again. blocks.py supplies the search schedule, the trim code sequence and the reading of the thresholds. doc/notes/offset-bench.md has the reasons for the rest.

The table walks out from the zero codes: +0 up to +15, then -0 down to -15. Each walk starts with a wide search of 11 decisions over plus or minus 384 mV (the -0 walk starts from wherever the +15 search ended less 15 steps, far above dqdly's range when the upper codes ran past it; doc/notes/offset-bench-walk-start.md), and each later code with 5 decisions over plus or minus 7.75 mV about the last threshold plus 3.2 mV, which ends within 0.25 mV. Both samplers step the codes together, as offset_cal does. A code whose threshold lies beyond what dqdly can give the samplers is held at that limit and printed; calibration decides the same on it as on the true threshold, since its input never reaches either. A search that runs out of reach inside dqdly's range fails the run.

The residual search runs R first and then F, each with 9 decisions from 0 over plus or minus 32 mV, which ends within 0.06 mV. While one sampler is searched, the other's input lies 10 mV above and below its threshold in turn, as data would leave it. The value that the bench adds for a decision is put on the input at the decision ahead of it, so that the input shows it while the sampler samples. With both samplers near their thresholds at once, F's threshold at ff moved by several mV (doc/notes/sampler_pair-both-at-threshold.md).

Each ngspice run draws the seed's mismatch anew. The instances come first and in the same order in every deck, and the bench checks that each search run starts from the transfer run's zero to within 10 uV (start_moved_mv); it was within 1e-13 mV in every run.

### Calibration on the model

The parameter file (params.txt in the run folder) is tests/cases/model_nominal.txt, the block runs at tt, with trim_r_mv_N and trim_f_mv_N replaced by this seed's table and no die file, so the die offsets are zero. The other parameters do not bear on calibration: with cal closed the model decides on 0 mV plus its noise against the trim threshold, and the strobe, delay and word timings only place the decisions and the words of each calibration burst, which offset_cal checks arrive whole. Running the block runs for every seed would cost 160 to 240 CPU s a seed.

benches/sv/offset_cal_bench.sv holds aargate_ctrl around lane_model, whose memory-side inputs stay idle, and starts the bring-up with gate training and centring skipped, so it ends after calibration. Icarus runs it with the model's default sampler noise (1 mV rms) and model seed 1. The bench reads the codes of pin 0. An error flag or a sampler in CAL_FAIL is printed with the seed and fails the run. The nine pins share the table and differ only in their noise; on a seed whose crossing falls midway between two codes they may choose either.

### Run time

On the extracted sampler_pair the table is four fifths of a seed's CPU. At ss it takes about 9400 time steps, some 55 in each 3.2 ns clock period, and ngspice spends most of each step loading the 366 transistors of dqdly and the extracted cell, each with its own mismatch parameters. Most steps fall on the clock edges and on the regenerating samplers. The time step cannot be made coarser there. A looser reltol or trtol, a tmax of 200 ps, gear integration or device bypass each moved a threshold by 0.2 to 0.4 mV, and clock edges without their source's breakpoints moved one by 1.1 mV, whereas a tighter reltol or tmax moved none by more than 0.03 mV (offset-bench-run-time).

The residual search was shortened from 12 decisions over plus or minus 64 mV to 9 over plus or minus 32 mV, which cut its time steps from 1390 to 1062 at ss. The narrow table searches keep their 5 decisions. With 4, the search would end at the same 0.25 mV but reach only 3.75 mV either side of the expected step, which is too little for trim steps of 2 to 5 mV and the scatter of about 3 mV that the table shows.

## Figures printed

| figure | meaning |
|---|---|
| residual_mv | residual offset of the worse sampler at its chosen code, magnitude (offset_residual) |
| untrimmed_mv | table threshold at code 0 of the sampler with the larger magnitude, signed (offset_untrimmed_sigma) |
| untrimmed_abs_mv | its magnitude (offset_untrimmed_worst) |
| code_r, code_f | codes chosen by the logic for pin 0 |
| residual_r_mv, residual_f_mv | each sampler's residual, signed |
| untrimmed_r_mv, untrimmed_f_mv | each sampler's table threshold at code 0 |
| table_at_code_r_mv, table_at_code_f_mv | table threshold at the chosen code |
| trim_top_r_mv, trim_bottom_r_mv (and F) | table thresholds at +15 and -15 |
| beyond_r, beyond_f | codes held at dqdly's limit |
| dqdly_offset_mv, dqdly_low_mv, dqdly_high_mv | dqdly's zero, and its output range from it |
| settle_ns, period_ns | dqdly's settling time and the search's clock period |
| start_moved_mv | largest shift of a search run's start against the transfer run |
| seed, cpu_s, cpu_transfer_s, cpu_table_s, cpu_logic_s, cpu_residual_s | the mismatch seed and the CPU seconds of each part |

## Results

Extracted sampler_pair (capacitance only, 0.44 x 0.35 um trim unit) with dqdly from its schematic. Seeds 1 to 10 at
each locked corner, runs of 2026-12-20 by `signoff sim signoff/aargate.toml offset --corner C --samples 10 -j 2
--out build/signoff/offset_C` (ff with `-j 4`), on a machine shared with other runs, which moves the CPU figures by
10 to 30 %.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| residual offset, worse sampler, largest over the seeds (mV) | at most 12 | 3.32 (seed 8) | 3.85 (seed 5) | 3.90 (seed 3) |
| untrimmed offset of the worse sampler, sigma over the seeds (mV) | reported | 21.7 | 25.8 | 20.5 |
| untrimmed offset, largest magnitude (mV) | reported | 47.9 (seed 7) | 52.7 (seed 7) | 46.3 (seed 7) |
| CPU a seed, mean and largest (s) | at most 100 | 67, 75 | 69, 77 | 94, 105 |

For offset_untrimmed_worst, a row without a limit, signoff's summary names the value of seed 1 with the range of
all ten; the row above gives the largest. At ff the transfer run takes 20 s against 4 s at tt and ss, because each
of its 41 DC points needs gmin stepping there, and two seeds went past 100 s while four runs shared the machine.

In the tables below a code is the signed trim code, the residual is the fresh measurement at the chosen code and
"table" the value of the offset table there, and "held" counts the codes of R and F held at dqdly's limit.

### tt

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +2 / +4 | +0.30 / +0.72 | +0.82 / +0.30 | -9.5 / -18.0 | +10.7 | 1 / 3 | 66 |
| 2 | +2 / +1 | -0.84 / -1.32 | -0.58 / -0.35 | -9.9 / -5.8 | +8.0 | 0 / 0 | 73 |
| 3 | -4 / -3 | -0.99 / -3.11 | -1.65 / -3.52 | +17.3 / +10.6 | -10.1 | 0 / 0 | 75 |
| 4 | -1 / -2 | -1.51 / -1.86 | -1.65 / -1.57 | +2.9 / +7.2 | +11.3 | 5 / 6 | 72 |
| 5 | +2 / +3 | +1.08 / -1.82 | +0.67 / -2.34 | -8.7 / -15.7 | +14.6 | 12 / 13 | 65 |
| 6 | -3 / -1 | +0.35 / +0.98 | -0.31 / +1.43 | +13.5 / +5.5 | -10.8 | 6 / 6 | 67 |
| 7 | -7 / -11 | -1.68 / -1.06 | -1.84 / -0.02 | +29.5 / +47.9 | -26.9 | 7 / 11 | 60 |
| 8 | +2 / +0 | -2.69 / -3.32 | -2.38 / -2.80 | -12.3 / -2.8 | +12.2 | 0 / 2 | 65 |
| 9 | +1 / -1 | +1.32 / +2.20 | +1.51 / +1.44 | -3.4 / +6.5 | +6.0 | 0 / 3 | 63 |
| 10 | -5 / -7 | -2.08 / +0.73 | -2.13 / +0.34 | +20.9 / +31.5 | -26.3 | 0 / 2 | 66 |

CPU a seed: mean 67 s, largest 75 s (transfer 3.7, table 53.5, logic 2.5, residual 7.4 s, means).

### ss

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +3 / +5 | +0.46 / +1.45 | +0.77 / +1.51 | -13.9 / -22.7 | +15.5 | 0 / 0 | 68 |
| 2 | +3 / +2 | -0.98 / -1.47 | -0.76 / -1.44 | -15.8 / -11.3 | +13.3 | 0 / 0 | 66 |
| 3 | -5 / -3 | -2.99 / +0.36 | -2.92 / +0.42 | +21.0 / +14.6 | -14.3 | 0 / 0 | 77 |
| 4 | +0 / -1 | -1.21 / -2.21 | -1.53 / -1.95 | -1.5 / +2.6 | +15.6 | 0 / 1 | 77 |
| 5 | +2 / +3 | -1.24 / -3.85 | -1.06 / -3.59 | -11.0 / -18.5 | +17.6 | 5 / 6 | 59 |
| 6 | -4 / -2 | +0.08 / +1.00 | -0.12 / +0.97 | +19.5 / +10.9 | -16.1 | 0 / 0 | 73 |
| 7 | -7 / -11 | +1.33 / +1.18 | +1.40 / +0.86 | +34.5 / +52.7 | -31.3 | 2 / 7 | 62 |
| 8 | +4 / +1 | +1.59 / -3.36 | +2.03 / -3.26 | -17.8 / -8.7 | +17.6 | 0 / 0 | 62 |
| 9 | +1 / -1 | +0.11 / +0.24 | +0.04 / +0.29 | -4.9 / +4.9 | +7.8 | 0 / 0 | 72 |
| 10 | -5 / -7 | -0.23 / +1.74 | -0.03 / +1.55 | +23.6 / +34.5 | -29.4 | 0 / 0 | 71 |

CPU a seed: mean 69 s, largest 77 s (transfer 4.0, table 55.2, logic 2.4, residual 7.0 s, means).

### ff

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +1 / +3 | -2.55 / -1.66 | -1.42 / -2.29 | -7.0 / -15.6 | +9.1 | 1 / 4 | 103 |
| 2 | +1 / +0 | -2.61 / -3.86 | -2.05 / -3.31 | -8.4 / -3.3 | +6.3 | 0 / 0 | 98 |
| 3 | -4 / -3 | -2.52 / -3.90 | -1.70 / -4.19 | +14.8 / +10.3 | -9.0 | 0 / 0 | 97 |
| 4 | -1 / -2 | +0.77 / -1.31 | -0.36 / -0.91 | +5.4 / +8.6 | +9.9 | 5 / 6 | 105 |
| 5 | +2 / +3 | +1.43 / -1.18 | +0.82 / -0.57 | -8.4 / -15.5 | +14.2 | 14 / 13 | 91 |
| 6 | -3 / -1 | -2.36 / -1.67 | -2.06 / -1.79 | +13.1 / +4.0 | -9.4 | 7 / 8 | 89 |
| 7 | -6 / -10 | +1.45 / +1.25 | +1.27 / +0.81 | +28.5 / +46.3 | -25.8 | 8 / 12 | 86 |
| 8 | +2 / +0 | -2.34 / +0.61 | -1.33 / -0.73 | -10.9 / -0.7 | +10.7 | 1 / 3 | 93 |
| 9 | +1 / -2 | +1.39 / -3.18 | +1.23 / -2.14 | -4.2 / +6.3 | +5.5 | 1 / 3 | 87 |
| 10 | -4 / -7 | +1.45 / -1.18 | +0.21 / -0.26 | +19.5 / +30.7 | -25.1 | 1 / 3 | 88 |

CPU a seed: mean 94 s, largest 105 s (transfer 20.2, table 61.9, logic 2.6, residual 9.1 s, means).

Earlier runs, each superseded by the tables above: on the schematic sampler (0.44 x 0.15 um unit) every seed
calibrated with residuals within 2.7 mV, but F's residual search then could not read below about -0.2 mV
(offset-bench-residual-order). On the first extraction with that unit, seeds 7 and 10 at tt and ss found no
crossing in the trim range (sampler_pair-trim-range). On the longer unit, seed 7 at ff stopped in the table search
before the wide searches were widened (offset-bench-walk-start).

## What the runs show

- Every residual is within 3.9 mV, against the 12 mV limit, at all 30 seeds on the extracted sampler.
- The untrimmed offset is mostly dqdly's. Its zero at the samplers spreads by 15 to 20 mV sigma, the samplers' own
  thresholds by 7.6 mV (all 60 samplers). The largest untrimmed offset, 52.7 mV at ss (seed 7, F), is cancelled at
  code -11, four codes short of the end of the trim range.
- A residual beyond half a trim step comes from the choice between the two codes about the crossing. With 1 mV rms
  of sampler noise and steps of 2.5 to 6 mV, both codes often give 0 or 32 ones, and offset_cal's rule (the count
  nearer 16, the earlier on a tie) then has nothing to choose by, so the residual is bounded by one step
  (doc/notes/logic-bench-trim-ties.md).
- The table differs from the fresh residual at the same code by 0.43 mV on average and by up to 1.35 mV (ff seed 8,
  F). The table searches both samplers at once, each near its own threshold, which disturbs the other sampler
  (doc/notes/sampler_pair-both-at-threshold.md).
- Up to 14 codes of a sampler lie beyond what dqdly gives the samplers (ff seed 5). These are outer codes that
  calibration never keeps.
