# Crossed corners

The locked corners move process, supplies, temperature and the passives together: ss is slow, hot, at low supply and with res and cap high, and ff the reverse. The specification holds both supplies within 5 % over -40 to 125 C, so the slice must also work where these move apart. We run every block bench once at four such corners, outside CI, and judge each figure by what the lane needs from that block.

| corner | process | vdd | vddq | temp | res, cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | 0.38 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 0.38 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 0.38 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | 0.42 V | -40 C | high |

The corners live in benches/crossed.toml, a configuration of kind models with the library and the block benches of signoff/aargate.toml and no limits, so `signoff run` in CI never reads it. `make crossed` runs `signoff sim benches/crossed.toml BENCH --corner CORNER` for the ten block benches at the four corners, two at a time, and benches/crossed_table.py tables what each run printed in build/crossed/table.md. A missing figure or a failed run shows as missing and fails the target, as does a figure outside its bound.

## Bounds

The bounds are the ones each block must meet for the lane to work, taken from the specification where it has a row and otherwise from the block notes and the budgets of the architecture:

- ser8: no bit error at q or at the near pad, 64 bits compared.
- drv: the gate being turned off leads the one being turned on (predrv-turnoff). The on-resistance of 40 to 60 ohm is the tt target and is only reported here, as is that of the memory die.
- vref: within 5 mV of vddq/2 at rest, and a dip of at most 5 mV in a burst (the vref error in the read voltage budget).
- strx: an idle difference above the 66 mV noise peak that the strobe bench injects, out high while idle, and within 10 mV of idle 20 ns after release, when the strobe bench raises the enable again.
- gate: no pulse under 90 % of the strobe high time, held open after a late enable fall, cleared by rstn.
- delay: span at least 400 ps, step at most 25 ps, monotone (the specification's rows, applied at every crossed corner).
- dqdly: an eye of at least 94 mV at the sampler inputs (27 mV each side for residual offset, vref error and noise in the read voltage budget, plus the 20 mV that the sampler must resolve).
- sampler: 20 mV resolved within 500 ps, a trim range of at least +-45 mV and no step above 4 mV (sampler_pair-trim).
- demux: 8 words, 64 edges and no word error, and a positive capture hold.
- read path, from the block benches of the same corner: the relative insertion (strx, gate and the delay line at code 0, less dqdly) inside -100 to +50 ps, and the duty-cycle errors of strx, the gate and the delay line at its worst code adding to at most the 30 ps of the timing budget. The lane has read 4 to 12 ps more insertion than this sum at the locked corners.

## Results

Runs of 2026-12-20 (`make crossed`), schematics with junction areas and estimated wire loads. The table is the one that benches/crossed_table.py wrote. The rows of delay, dqdly, sampler and read were taken again later, one bench at a time (`signoff sim benches/crossed.toml BENCH --corner CORNER --out build/crossed/BENCH_CORNER`), after the delay line was changed for its ss_cold step (dline-cold-step) and with the configuration simulating the extraction of sampler_pair as signoff/aargate.toml does. The read rows are computed from those runs and the strx and gate rows above, as benches/crossed_table.py computes them. The sampler bench printed no trim figures at ss_cold, which the table shows as missing.

| bench | figure | bound | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| ser8 | errors | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| ser8 | errors_q | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| ser8 | errors_pad | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| ser8 | bits | 64 | 64 ok | 64 ok | 64 ok | 64 ok |
| ser8 | tcq_ps | reported | 49.25 | 31.44 | 39.56 | 31.1 |
| ser8 | dcd_ps | reported | 11.37 | 1.27 | 3.686 | 4.645 |
| ser8 | latency_ps | reported | 1650 | 1632 | 1640 | 1632 |
| drv | ron_pu_ohm | reported | 48.48 | 56.96 | 71.44 | 35.08 |
| drv | ron_pd_ohm | reported | 45.49 | 56.09 | 68.95 | 35.04 |
| drv | turn_off_lead_ps | at least 0 | 12.01 ok | 4.241 ok | 12.89 ok | 3.005 ok |
| drv | cpad_off_ff | reported | 36.9 | 32.88 | 38.1 | 31.7 |
| vref | vref_error_mv | -5 to 5 | -5.813e-07 ok | 0.0003531 ok | 0.001002 ok | -6.715e-07 ok |
| vref | hi_offset_mv | reported | 63.33 | 63.33 | 63.33 | 70 |
| vref | vref_burst_mv | at most 5 | 2.634 ok | 2.489 ok | 2.889 ok | 1.912 ok |
| strx | delay_ps | reported | 182.7 | 134.6 | 181.9 | 101.3 |
| strx | dcd_ps | reported | 6.398 | -2.161 | -4.819 | -2.56 |
| strx | idle_diff_mv | at least 66 | 126.4 ok | 126.6 ok | 126.6 ok | 139.7 ok |
| strx | idle_out_high | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| strx | settle_ns | at most 20 | 18.33 ok | 14.31 ok | 14.37 ok | 18.73 ok |
| gate | delay_ps | reported | 194.9 | 149.5 | 193 | 125.3 |
| gate | dcd_ps | reported | 6.736 | -2.426 | 2.276 | -1.544 |
| gate | runts | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| gate | held_high | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| gate | cleared | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| delay | code0_ps | reported | 479.3 | 380.9 | 495.3 | 311.6 |
| delay | span_ps | at least 400 | 949.8 ok | 489.2 ok | 643.9 ok | 600.4 ok |
| delay | step_max_ps | at most 25 | 23.8 ok | 11.5 ok | 15.2 ok | 14.9 ok |
| delay | reversals | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| delay | dcd_max_ps | reported | 57.2 | 8.7 | 9.576 | 23.7 |
| delay | first_width_min_ps | reported | 488 | 500.1 | 487.8 | 502.3 |
| dqdly | delay_ps | reported | 758.7 | 690.8 | 808 | 592.6 |
| dqdly | eye_mv | at least 94 | 32.91 missed | 23.79 missed | 104.7 ok | 170.8 ok |
| dqdly | gain | reported | 0.2895 | 0.1 | 0.8571 | 1.841 |
| dqdly | bw_ghz | reported | 0.8428 | 0.9971 | 0.7623 | 1.131 |
| dqdly | out_cm_mv | reported | 58.31 | 102.4 | 103.4 | 85.95 |
| sampler | resolve_ps | at most 500 | 533.9 missed | 368.5 ok | 480.8 ok | 327.7 ok |
| sampler | trim_pos_mv | at least 45 | missing | 78.12 ok | 60.93 ok | 67.04 ok |
| sampler | trim_neg_mv | at most -45 | missing | -71.28 ok | -55.42 ok | -61.85 ok |
| sampler | trim_step_max_mv | at most 4 | missing | 6.38 missed | 5.938 missed | 6.253 missed |
| demux | words | 8 | 8 ok | 8 ok | 8 ok | 8 ok |
| demux | edges | 64 | 64 ok | 64 ok | 64 ok | 64 ok |
| demux | word_errors | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| demux | capture_hold_ps | at least 0 | 119.7 ok | 209.4 ok | 102.1 ok | 250.5 ok |
| memdie | ron_pu | reported | 48.6 | 58.02 | 74.05 | 33.79 |
| memdie | ron_pd | reported | 46.23 | 58.48 | 73.29 | 33.47 |
| memdie | far_swing_mv | reported | 380 | 380 | 380 | 420 |
| read | insertion_ps | -100 to 50 | 375.9 missed | -23.0 ok | 71.7 missed | -45.2 ok |
| read | strobe_dcd_ps | at most 30 | 156.4 missed | 20.14 ok | 12.03 ok | 26.81 ok |

The strx rows are later runs, made after the receiver gained a low-threshold tail and mirror (strx-cold-headroom), with the gate and its lvl flop as the load. The read rows still hold the earlier strx figures. Computed from the new strx rows and the other rows of the table, the relative insertion would read +103, -19, +69 and -48 ps and the strobe duty-cycle error 129, 12, 18 and 25 ps at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high.

The gate rows are later runs of the gate bench alone with the cell that has the lvl flop (`signoff sim benches/crossed.toml gate --corner CORNER`). The first runs, made before the flop, held one runt at ss_rc_low; the flop moved the enable into the latch by about 2 ps and the bench's grid no longer falls in the latch's band of late pulses (gate-crossed). The read rows still hold the gate figures of the first runs, which differ by less than 0.1 ps.

The dqdly eye_mv figure is new in the dqdly bench. At the locked corners it reads 110.4, 117.6 and 115.1 mV at tt, ss and ff (`signoff sim signoff/aargate.toml dqdly --corner tt|ss|ff`, same day), within 2 mV of the read eye that the lane measures. One more run loaded the demux with the sampler's own resolve time at the slowest crossing (`signoff sim benches/crossed.toml demux --corner ss_cold --at tres=410p`): 8 words, 64 edges, no word error and 120.5 ps of capture hold.

## Failures

Every miss, its cause and what was done. strx was changed for its headroom at ss_cold, with low-threshold devices that hold its locked corners, and the delay line for its step there. The other causes have no repair that keeps the locked corners, so each stands in the pending list with its figure and the attempts in its note.

| bench, corner | figure | cause | done |
|---|---|---|---|
| strx, ss_cold | 460 ps delay, 92 ps duty error (193 ps and 0.6 ps at ss) | the self-biased tail is left with about 0.1 V of overdrive when both thresholds rise at 1.71 V (strx-cold-headroom) | low-threshold tail and mirror: 183 ps and 6.4 ps, the strx rows above; met |
| delay, ss_cold | step 28.8 ps, duty error 115.5 ps | the cold ss PMOS loses more drive than the NMOS, so every unit adds more on its PMOS-driven edge, and the top codes stop settling (dline-cold-step) | stage PMOS 1.2 times wider, some units larger: step 23.8 ps, duty error 57.2 ps; met |
| dqdly, ss_cold | eye 32.9 mV | the tail current falls with the master's Vsg, and fifteen stages raise a stage gain of 0.92 to 0.29 (dqdly-gain-corners) | three bias and pair attempts, none kept; pending |
| dqdly, ff_hot_low | eye 23.8 mV | low resistance and heat lower the stage gain to 0.86, 0.10 for the chain (dqdly-gain-corners) | pending with ss_cold |
| sampler, ss_cold | resolve 533.9 ps, trim not measured (about +33 / -30 mV in a scratch copy of the bench) | the trim units leave inversion early in the integration with a 0.87 V threshold, and the drawn cell resolves after the 495 ps at which the bench reads each decision (sampler_pair-trim-cold) | three attempts, none kept; pending |
| sampler, ff_hot_low, ss_rc_low, ff_rc_high | trim step 6.38, 5.94 and 6.25 mV | the 0.35 um unit of the drawn cell, whose step target is 7 mV (sampler_pair-trim-range); at ff_hot_low the units also stay inverted through the whole integration | reported |
| gate, ss_rc_low | one runt of 83 cycles in the first runs, none now | the residual metastable window of the enable latch, about 2.5 ps of enable phases wide at ss_rc_low in a fine sweep, which the bench's 25 ps grid now misses (gate-crossed) | three latch attempts, none kept; reported |
| read path, ss_cold | insertion +375.9 ps, duty error 156.4 ps | the strx before its low-threshold tail (the strx rows give the receiver's figures now), and dqdly 130 ps faster than at 125 C (dqdly-insertion-passives) | three attempts, none kept; pending |
| read path, ss_rc_low | insertion +71.7 ps | dqdly's delay follows its poly loads, the strobe path does not (dqdly-insertion-passives) | three attempts, none kept; pending |

Beyond the bounds, the gate's duty-cycle error at ss_cold is 6.7 ps, over its 5 ps share of the duty-cycle budget (gate-crossed), and dqdly's chain gain of 1.84 at ff_rc_high multiplies the chain's own offset at the samplers by the same factor.

For the lane this means that the read path fails at ss_cold on two blocks (dqdly and the sampler) and at ff_hot_low on the dqdly eye, and that at ss_rc_low the relative insertion leaves the window in which the scan sees the early edge of the eye and centring lands on the bit launched by the same strobe edge. At ff_rc_high every block holds. The write path (ser8, drv) and the demux hold at all four corners. The lane itself was not run at any crossed corner.

## CPU time

CPU seconds of each run, user and system, ngspice included, counted by benches/crossed_table.py from the process that ran `signoff sim`. The whole `make crossed` took 1,122 CPU seconds and 10 minutes on two cores.

| bench | ss_cold CPU s | ff_hot_low CPU s | ss_rc_low CPU s | ff_rc_high CPU s |
|---|---|---|---|---|
| ser8 | 28 | 30 | 34 | 36 |
| drv | 4 | 5 | 7 | 7 |
| vref | 18 | 17 | 20 | 18 |
| strx | 22 | 33 | 25 | 27 |
| gate | 40 | 59 | 46 | 50 |
| delay | 26 | 34 | 34 | 36 |
| dqdly | 10 | 10 | 10 | 13 |
| sampler | 41 | 61 | 52 | 62 |
| demux | 36 | 47 | 44 | 54 |
| memdie | 5 | 7 | 5 | 7 |
