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

Runs of 2026-12-20 (`make crossed`), schematics with junction areas and estimated wire loads. The table is the one that benches/crossed_table.py wrote.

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
| strx | delay_ps | reported | 460.4 | 137.4 | 191.4 | 110.6 |
| strx | dcd_ps | reported | 92.44 | -9.01 | 0.193 | 1.57 |
| strx | idle_diff_mv | at least 66 | 126.4 ok | 126.6 ok | 126.6 ok | 139.7 ok |
| strx | idle_out_high | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| strx | settle_ns | at most 20 | 18.32 ok | 14.33 ok | 14.38 ok | 18.73 ok |
| gate | delay_ps | reported | 194.9 | 149.5 | 193 | 125.3 |
| gate | dcd_ps | reported | 6.736 | -2.426 | 2.276 | -1.544 |
| gate | runts | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| gate | held_high | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| gate | cleared | 1 | 1 ok | 1 ok | 1 ok | 1 ok |
| delay | code0_ps | reported | 484.3 | 384.8 | 495.2 | 316 |
| delay | span_ps | at least 400 | 942.2 ok | 522.2 ok | 669.1 ok | 643.8 ok |
| delay | step_max_ps | at most 25 | 28.8 missed | 13.5 ok | 16.2 ok | 17.3 ok |
| delay | reversals | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| delay | dcd_max_ps | reported | 115.5 | 7.646 | 10.74 | 21.2 |
| delay | first_width_min_ps | reported | 494.5 | 498.1 | 482.5 | 501.1 |
| dqdly | delay_ps | reported | 758.6 | 688.1 | 801 | 590.3 |
| dqdly | eye_mv | at least 94 | 32.42 missed | 24.02 missed | 106.5 ok | 171.9 ok |
| dqdly | gain | reported | 0.2895 | 0.1 | 0.8571 | 1.84 |
| dqdly | bw_ghz | reported | 0.8507 | 1.008 | 0.7697 | 1.143 |
| dqdly | out_cm_mv | reported | 58.31 | 102.4 | 103.4 | 85.95 |
| sampler | resolve_ps | at most 500 | 405.2 ok | 282.8 ok | 376.3 ok | 247 ok |
| sampler | trim_pos_mv | at least 45 | 26.18 missed | 55.3 ok | 47.06 ok | 50.02 ok |
| sampler | trim_neg_mv | at most -45 | -26.36 missed | -55.31 ok | -47.06 ok | -50.26 ok |
| sampler | trim_step_max_mv | at most 4 | 3.776 ok | 4.111 missed | 3.544 ok | 3.852 ok |
| demux | words | 8 | 8 ok | 8 ok | 8 ok | 8 ok |
| demux | edges | 64 | 64 ok | 64 ok | 64 ok | 64 ok |
| demux | word_errors | 0 | 0 ok | 0 ok | 0 ok | 0 ok |
| demux | capture_hold_ps | at least 0 | 119.7 ok | 209.4 ok | 102.1 ok | 250.5 ok |
| memdie | ron_pu | reported | 48.6 | 58.02 | 74.05 | 33.79 |
| memdie | ron_pd | reported | 46.23 | 58.48 | 73.29 | 33.47 |
| memdie | far_swing_mv | reported | 380 | 380 | 380 | 420 |
| read | insertion_ps | -100 to 50 | 380.9 missed | -16.43 ok | 78.61 missed | -38.47 ok |
| read | strobe_dcd_ps | at most 30 | 214.7 missed | 19.08 ok | 13.2 ok | 24.31 ok |

The gate rows are later runs of the gate bench alone with the cell that has the lvl flop (`signoff sim benches/crossed.toml gate --corner CORNER`). The first runs, made before the flop, held one runt at ss_rc_low; the flop moved the enable into the latch by about 2 ps and the bench's grid no longer falls in the latch's band of late pulses (gate-crossed). The read rows still hold the gate figures of the first runs, which differ by less than 0.1 ps.

The dqdly eye_mv figure is new in the dqdly bench. At the locked corners it reads 110.4, 117.6 and 115.1 mV at tt, ss and ff (`signoff sim signoff/aargate.toml dqdly --corner tt|ss|ff`, same day), within 2 mV of the read eye that the lane measures. One more run loaded the demux with the sampler's own resolve time at the slowest crossing (`signoff sim benches/crossed.toml demux --corner ss_cold --at tres=410p`): 8 words, 64 edges, no word error and 120.5 ps of capture hold.

## Failures

Every miss, its cause and what was done. No block was changed, because none of the causes has a small repair that keeps the locked corners, so each stands for the pending list with its figure.

| bench, corner | figure | cause | done |
|---|---|---|---|
| strx, ss_cold | 460 ps delay, 92 ps duty error (193 ps and 0.6 ps at ss) | the self-biased tail is left with about 0.1 V of overdrive when both thresholds rise at 1.71 V (strx-cold-headroom) | low-threshold mirror tried in a scratch copy, not kept; pending |
| delay, ss_cold | step 28.8 ps, duty error 115.5 ps | the cold ss PMOS loses more drive than the NMOS, so units on the nodes that idle low add more to the rising edge, and the top codes stop settling (dline-cold-step) | pending |
| dqdly, ss_cold | eye 32.4 mV | the tail current falls with the master's Vsg, and fifteen stages raise a stage gain of 0.92 to 0.29 (dqdly-gain-corners) | pending |
| dqdly, ff_hot_low | eye 24.0 mV | low resistance and heat lower the stage gain to 0.86, 0.10 for the chain (dqdly-gain-corners) | pending |
| sampler, ss_cold | trim range +26.2 / -26.4 mV | the trim units leave inversion early in the integration with a 0.87 V threshold (sampler_pair-trim-cold) | pending |
| sampler, ff_hot_low | trim step 4.11 mV | the trim units stay inverted through the whole integration (sampler_pair-trim-cold) | pending |
| read path, ss_cold | insertion +381 ps, duty error 215 ps | strx and the delay line above | pending with them |
| read path, ss_rc_low | insertion +78.6 ps | dqdly's delay follows its poly loads, the strobe path does not (dqdly-insertion-passives) | pending |

Beyond the bounds, the gate's duty-cycle error at ss_cold is 6.7 ps, over its 5 ps share of the duty-cycle budget (gate-crossed), and dqdly's chain gain of 1.84 at ff_rc_high multiplies the chain's own offset at the samplers by the same factor.

For the lane this means that the read path fails at ss_cold on three blocks (strx, dline, dqdly) and at ff_hot_low on the dqdly eye, and that at ss_rc_low the relative insertion leaves the window in which the scan sees the early edge of the eye and centring lands on the bit launched by the same strobe edge. At ff_rc_high every block holds. The write path (ser8, drv) and the demux hold at all four corners. The lane itself was not run at any crossed corner.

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
