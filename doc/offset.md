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

Schematic: dqdly and sampler_pair netlisted by xschem with junction areas and estimated wire loads; no layout is extracted yet. Seeds 1 to 10 at each locked corner, runs of 2026-12-20 by `signoff sim signoff/aargate.toml offset --corner C --samples 10 -j 2 --out build/signoff/offset_C`.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| residual offset, worse sampler, largest over the seeds (mV) | at most 12 | 2.66 (seed 2) | 1.68 (seed 8) | 2.51 (seed 10) |
| untrimmed offset of the worse sampler, sigma over the seeds (mV) | reported | 20.9 | 25.3 | 19.7 |
| untrimmed offset, largest magnitude (mV) | reported | 40.9 (seed 10) | 43.2 (seed 10) | 40.0 (seed 10) |
| untrimmed offset of all 20 samplers, sigma (mV) | | 16.1 | 20.1 | 15.1 |
| dqdly's zero at the samplers, sigma (mV) | | 16.3 | 20.7 | 15.1 |
| samplers' own threshold at code 0, sigma (mV) | | 8.0 | 8.0 | 7.9 |
| seeds with codes held at dqdly's limit | | 4 | 2 | 5 |
| search clock period (ns) | | 2.3 to 2.4 | 3.1 to 3.2 | 1.8 |
| CPU a seed, mean and largest (s) | at most 100 | 42, 54 | 44, 53 | 60, 72 |
| CPU a seed: transfer, table, logic, residual (s, mean) | | 2.4, 32.4, 2.3, 5.3 | 2.7, 32.1, 2.6, 6.2 | 12.3, 37.9, 2.4, 7.4 |

These runs came before the fix of F's residual search (offset-bench-residual-order), so each F residual in them is at least -0.2 mV even where the true one was more negative, and offset_residual can read low.

For offset_untrimmed_worst, a row without a limit, signoff's summary names the value of seed 1 with the range of all ten; the row above gives the largest. The samplers' own threshold is the untrimmed offset plus dqdly's zero, the threshold at the sampler pins. The runs shared the machine with others, which moves the CPU figures by 10 to 30 %.

In the tables below a code is the signed trim code, the residual is the fresh measurement at the chosen code and "table" the value of the offset table there, and the last but one column counts the codes of R and F held at dqdly's limit.

### tt

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +0 / +3 | +0.55 / -0.05 | -0.22 / -2.04 | -0.2 / -11.8 | +10.3 | 0 / 0 | 54 |
| 2 | -2 / +3 | -2.66 / +0.28 | -2.76 / +0.70 | +4.7 / -9.6 | +5.8 | 0 / 0 | 53 |
| 3 | -1 / -1 | -1.46 / +0.24 | -0.86 / -0.80 | +2.3 / +2.7 | -9.9 | 0 / 0 | 43 |
| 4 | +5 / -1 | -1.08 / -0.12 | -1.02 / -0.42 | -17.1 / +2.7 | +13.4 | 0 / 0 | 41 |
| 5 | +3 / +4 | +0.91 / -0.06 | +0.96 / -0.99 | -8.8 / -13.7 | +13.7 | 8 / 8 | 49 |
| 6 | -5 / -9 | +0.75 / +0.88 | +0.68 / -0.91 | +17.4 / +28.6 | -18.0 | 0 / 0 | 48 |
| 7 | -9 / -8 | +0.32 / +0.77 | -1.32 / +0.86 | +26.3 / +26.3 | -30.8 | 0 / 0 | 35 |
| 8 | +0 / -1 | -0.44 / -0.04 | -0.53 / -1.33 | -0.5 / +3.2 | +1.7 | 5 / 6 | 34 |
| 9 | -1 / +4 | +0.84 / +0.96 | +0.92 / +0.55 | +4.4 / -12.2 | +4.3 | 1 / 1 | 34 |
| 10 | -5 / -13 | -0.03 / +0.08 | +1.13 / -0.76 | +17.0 / +40.9 | -24.8 | 0 / 5 | 34 |

### ss

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +1 / +5 | -0.38 / +0.25 | -0.53 / +0.49 | -4.0 / -16.7 | +14.8 | 0 / 0 | 33 |
| 2 | +0 / +4 | -0.36 / +0.06 | -0.24 / +0.19 | -0.2 / -12.6 | +9.5 | 0 / 0 | 36 |
| 3 | -2 / -2 | -1.32 / +0.00 | -1.36 / -0.24 | +5.8 / +5.8 | -14.0 | 0 / 0 | 39 |
| 4 | +7 / +0 | +0.54 / -0.04 | +0.50 / -2.89 | -23.0 / -2.9 | +18.7 | 0 / 0 | 42 |
| 5 | +3 / +5 | -1.11 / +1.30 | -0.88 / +1.04 | -10.7 / -15.2 | +16.3 | 0 / 1 | 44 |
| 6 | -8 / -12 | +0.50 / -0.02 | +0.19 / -0.78 | +26.4 / +37.6 | -27.2 | 0 / 0 | 45 |
| 7 | -11 / -10 | -1.06 / +1.30 | -0.57 / +1.00 | +34.3 / +33.5 | -37.0 | 0 / 0 | 49 |
| 8 | +1 / +0 | +1.68 / +0.29 | +1.26 / +0.26 | -2.1 / +0.3 | +3.0 | 0 / 1 | 46 |
| 9 | -1 / +4 | -0.30 / -0.02 | +0.16 / +0.06 | +3.6 / -13.7 | +5.7 | 0 / 0 | 50 |
| 10 | -6 / -14 | -1.04 / -0.01 | -1.28 / -0.95 | +19.3 / +43.2 | -27.3 | 0 / 0 | 53 |

### ff

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | -1 / +3 | -1.61 / +1.47 | -1.51 / +1.22 | +1.9 / -10.4 | +8.8 | 0 / 0 | 58 |
| 2 | -1 / +2 | +1.35 / -0.08 | +1.15 / -1.27 | +5.0 / -8.0 | +4.6 | 1 / 0 | 61 |
| 3 | +0 / +0 | +0.36 / +1.20 | +0.37 / +1.73 | +0.4 / +1.7 | -8.8 | 0 / 0 | 47 |
| 4 | +5 / -1 | +1.71 / +1.77 | +1.74 / -0.99 | -16.0 / +3.0 | +11.5 | 0 / 0 | 49 |
| 5 | +2 / +3 | -0.94 / -0.14 | -1.07 / -2.22 | -8.3 / -12.9 | +13.5 | 10 / 10 | 56 |
| 6 | -4 / -7 | -0.38 / +1.80 | -0.26 / +0.76 | +13.9 / +25.2 | -15.0 | 0 / 0 | 56 |
| 7 | -8 / -7 | -2.02 / +0.69 | -2.01 / +0.63 | +23.8 / +25.0 | -29.0 | 0 / 0 | 69 |
| 8 | +0 / +0 | -0.70 / +2.40 | -0.93 / +1.63 | -0.9 / +1.6 | +2.1 | 8 / 8 | 66 |
| 9 | -1 / +3 | +0.81 / -0.15 | -0.13 / -1.61 | +3.8 / -12.6 | +4.1 | 2 / 3 | 72 |
| 10 | -4 / -12 | +1.60 / +2.51 | +1.89 / -0.83 | +15.3 / +40.0 | -24.0 | 0 / 7 | 67 |

### tt, extracted sampler_pair

Extracted sampler_pair (capacitance only) with dqdly from its schematic, after the fix of F's residual search and with the 9-decision residual search. Seeds 1 to 10 at tt, run of 2026-12-20 by `signoff sim signoff/aargate.toml offset --corner tt --samples 10 -j 2 --out build/signoff/offset_tt`, on a shared machine.

| seed | codes R / F | residual R / F (mV) | table at the code R / F (mV) | untrimmed R / F (mV) | dqdly's zero (mV) | held | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +3 / +3 | +1.37 / -1.35 | +1.35 / -1.38 | -6.3 / -9.2 | +10.7 | 0 / 0 | 70 |
| 2 | +4 / +2 | +1.37 / -1.37 | +0.16 / -1.48 | -9.2 / -5.9 | +8.0 | 0 / 0 | 69 |
| 3 | -10 / -8 | -0.72 / +0.23 | -1.38 / -0.39 | +21.1 / +17.8 | -10.1 | 0 / 0 | 58 |
| 4 | -3 / -2 | +1.32 / +0.73 | +0.69 / +0.60 | +7.4 / +4.7 | +11.3 | 0 / 0 | 62 |
| 5 | +4 / +1 | +0.30 / -1.34 | -1.32 / -0.07 | -10.7 / -3.0 | +14.6 | 0 / 0 | 68 |
| 6 | -7 / -6 | +1.35 / +0.47 | +0.76 / -0.89 | +16.7 / +13.4 | -10.8 | 0 / 0 | 65 |
| 7 | calibration failed | | | +24.6 / +39.2 | | | |
| 8 | -1 / +7 | +0.33 / +0.74 | +0.12 / +1.50 | +3.0 / -14.8 | +12.2 | 0 / 0 | 59 |
| 9 | +6 / -1 | -0.71 / -1.34 | -0.01 / -1.59 | -14.5 / +1.9 | +6.0 | 0 / 0 | 51 |
| 10 | calibration failed | | | +31.2 / +34.7 | | | |

The eight seeds that finished took 63 CPU s on average and 70 s at most (transfer 3.6 s, table 50.0 s, logic 2.5 s, residual 6.7 s, means), with a search clock period of 2.3 to 2.4 ns. Seeds 7 and 10 failed calibration with F samplers in CAL_FAIL, so the rows were not measured. On seed 7, F's table reads +4.3 mV at code -15, so F has no crossing in the trim range. On seed 10, F reads +1.8 mV and R -0.3 mV at -15. Their untrimmed thresholds are taken from the tables in the run folders.

Two seeds at ss (seeds 1 and 2, `--samples 2 -j 2`) took 82 and 86 CPU s before the residual search was shortened, and 69 and 70 s after it, with the same table deck. Their residual runs fell from 10.5 s to 6.2 and 7.6 s, while their table runs fell from 65 and 69 s to 56 s only because the machine was less loaded.

## What the runs show

- Every residual is within 2.7 mV, against the 12 mV limit, at all 30 seeds.
- The untrimmed offset is mostly dqdly's. Its zero at the samplers spreads by 15 to 21 mV sigma, the samplers' own thresholds by 8 mV. The largest untrimmed offset, 43.2 mV at ss (seed 10, F at code -14), comes within 4 mV of the end of the trim range, so a seed somewhat further out would find no crossing and fail calibration. The design review had checked the trim range against the sampler pair alone (8 to 10 mV sigma).
- A residual beyond half a trim step comes from the choice between the two codes about the crossing. With 1 mV rms of sampler noise and steps of 3 to 5 mV, both codes often give 0 or 32 ones, and offset_cal's rule (the count nearer 16) then has nothing to choose by. On ff seed 8 the nine pins split between F at 0 (+1.63 mV in the table) and -1 (-1.70 mV).
- The table differs from the fresh residual at the same code by 0.4 to 0.8 mV on average and by up to 3.3 mV (ff). The table searches both samplers at once, each near its own threshold, which disturbs the other sampler (doc/notes/sampler_pair-both-at-threshold.md), and its steps then scatter: on tt seed 2 the R table reads -2.76 mV at -2 and +2.67 mV at -1, so the logic chose -2 and the residual is -2.66 mV. Calibration on the transistors does not meet this disturbance in the same way, since there the two samplers cross at different codes unless their offsets are alike.
- Up to 10 codes of a sampler lie beyond what dqdly gives the samplers (ff seed 5, where dqdly's output spans -40 to +32 mV about its zero). These are outer codes that calibration never keeps.
