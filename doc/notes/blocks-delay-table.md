# Block runs: the delay-line table

The model takes the delay line at every code from the block runs, so each step must be right to about a
picosecond. Two faults came up while the deck was written.

## Step error at the default tolerances

At reltol=1e-3 and the default charge tolerance of 10 fC, a table of codes 0 to 11 at tt lay up to 6.0 ps from
the same deck at reltol=1e-4 with a 10 ps step ceiling, and single steps were up to 1.6 ps off (the steps are
10 to 17 ps at tt). The charges of the line's nodes are a few fC, below the default tolerance, so the truncation
error of those nodes did not limit the time step.

A charge tolerance of 0.1 fC (chgtol=1e-16) brings every code within 0.9 ps and every step within 0.6 ps of the
reference at about the CPU of the default run. trtol=1 reached 0.6 ps at 1.6 times the CPU, and reltol=1e-4
costs 2.4 times. The delay-line, strobe and last-word decks run with the charge tolerance.

## Pulses before the measured one

Each code first had one pulse before the measured one. At ss the second pulse of a burst still leaves the line
off the later ones at the top codes, because the first pulse after a long low starts from settled nodes and
comes out narrower, and the difference grows along the line. Against the fifth pulse of a burst (reltol=1e-4),
at ss:

| code | 40 | 44 | 48 |
|---|---|---|---|
| rise, second pulse less fifth (ps) | +1.0 | +3.6 | +8.9 |
| fall, second pulse less fifth (ps) | -0.6 | -1.7 | -4.6 |
| rise, third pulse less fifth (ps) | +0.1 | +0.3 | +0.3 |

A cheaper pattern of three edges a code, with the strobe idling at whatever level it reached, was within
0.24 ps of the burst at tt at codes 0 to 11, but at ss it measured every other code on an edge with a single
edge before it and lay 10 to 50 ps off at codes 40 to 48.

The deck now measures the third pulse from code 32 up and the second below it. At ss the second pulse lies
within 0.15 ps of the fifth at codes 23 to 31 (rise and fall), and the effect is smaller at tt and ff. The
third pulse at the top codes costs about 20 % more CPU than two pulses at every code.
