# Strobe bench: idle gate edges and idle noise

The strobe bench (benches/strobe.py, bench `strobe`) checks that no strobe edge passes the gate while the enable waits on an idle strobe ahead of a read, with noise on the idle strobe at the receiver pins. It carries the rows idle_gate_edges and idle_noise.

## Circuit

Two memory-die drivers of benches/memdrv.sp drive DQS_t and DQS_c through a pad at each end of one chan1 line per leg. At the controller end the legs reach the strx pins, with the idle bias from the vref cell. strx out is the gate's ck. The gate's enable comes from ser8, clocked by the lane's bench clock phases through 50 ohm with 50 ps edges and fed by logic sources through 200 ohm. rstn is a logic source as well. The gate output drives the first two inverters of dline as drawn, with the wire between them; at code 0 the delay line's switched capacitors are off, and the rest of the line does not load the gate. lvl drives a logic load. The cells come from the netlist of the run (ser2, vref, strx, gate), so the schematic is what is simulated.

## Sequence

| time (ns) | memory strobe | enable | rstn |
|---|---|---|---|
| 0 to 9.6 | high impedance, idle | low | low to 2 ns, then high |
| 9.6 to 29.1 | high impedance, idle | high (idle window 1) | high |
| 29.1 to 40.1 | 2 ns preamble, 16 bits (8 cycles), 1 ns postamble | high, falls at 39.6 ns in the postamble | high |
| 40.1 | released to high impedance | low | pulsed low from 45.1 to 46.1 ns |
| 60.1 to 80.1 | high impedance, returning to idle | high from 60.1 ns (idle window 2) | high |
| 80.1 to 91.1 | second read, 40 ns after the first release | falls at 90.6 ns in the postamble | high |

The enable opens 20 ns after the release, so the strobe's own return to idle after the postamble, whose zero crossing is a real edge (design review D2), is never counted. Idle window 2 starts while the legs are within about 10 mV of their idle level (strx-idle-settling.md).

## Idle noise

Each leg has its own noise source: seeded Gaussian noise on a 25 ps grid, shaped by a fourth-order Butterworth magnitude at 2 GHz, ramped in over the first nanosecond and scaled to a peak of 1. Each source reaches its strx pin through 50 ohm and a 7 by 7 um cap_mim_m3_1 (design review C5). The capacitors carry no DC, so only the IP's own bias sets the idle level, and the bias could not be missing unnoticed. The seeds are fixed, so every run sees the same noise.

The source amplitude is set in the same run. An AC run of the whole deck at its idle operating point gives the transfer from each source to the differential at the pins, on the frequency grid of the noise record. The pin noise predicted from it is scaled so that the quieter idle window peaks at 72 mV, and the transient then measures what actually arrives. The bench fails if the measured peak of either window is under 66 mV (design review R4). The measured peaks come out 1.3 to 1.6 % under the prediction in window 1 and within 0.3 % of it in window 2.

## Measurement

- Idle edges are crossings of vdd/2 at the gate output, both directions, from the enable's rising crossing at the gate to the end of the preamble, in each window. The gate output must stay low through the preamble, so an edge there comes from the idle as well.
- The noise peak of a window is the largest distance of the pin differential (DQS_t less DQS_c) from its value at the operating point, where the strobe has idled since the start, from the enable's rise to the preamble's start. noise_peak_mv is the lesser of the two windows. Window 2 starts within 10 mV of the settled idle, so its own figure can read up to about 10 mV high or low. The lesser of the two is the one that is safe to quote.
- source_peak_mv is the larger peak of the differential between the two noise sources in the idle windows.

The bench makes sure that the gate works before it counts. The enable must rise exactly once ahead of each read and stay high to the postamble, it must fall while the strobe is low, and each read must pass exactly its 16 burst edges. Otherwise the bench stops with a message and prints no figure. It also prints the strx output edges in each window, the edges at the gate output after each closing (closed_edges, none expected since the gate closes in the postamble) and lvl at each preamble, which must be 1 because each window opens on the idle high.

## Results

Schematic, runs of `signoff sim signoff/aargate.toml strobe --corner tt|ss|ff` at the locked corners.

| figure | tt | ss | ff |
|---|---|---|---|
| idle edges at the gate output, window 1, window 2 | 0, 0 | 0, 0 | 0, 0 |
| strobe.idle_edges | 0 | 0 | 0 |
| strx output edges in the idle windows | 0, 0 | 0, 0 | 0, 0 |
| idle difference at the pins (mV) | 133.3 | 126.7 | 140.0 |
| noise peak at the pins, window 1, window 2 (mV) | 71.0, 83.9 | 70.9, 86.3 | 71.1, 81.9 |
| strobe.noise_peak_mv (mV) | 71.0 | 70.9 | 71.1 |
| source amplitude, each leg (mV) | 1114 | 1013 | 1240 |
| strobe.source_peak_mv, differential (mV) | 1659 | 1509 | 1847 |
| burst edges passed, read 1, read 2 | 16, 16 | 16, 16 | 16, 16 |
| edges after each closing | 0, 0 | 0, 0 | 0, 0 |
| lvl at each preamble | 1, 1 | 1, 1 | 1, 1 |
| CPU, user and system, of the whole run (s) | 99 | 107 | 90 |

The CPU figures are from /usr/bin/time around `signoff sim`, with two runs at once on a machine shared with other work. A second run at tt with no other run of this bench took 83 s, and over all runs of the bench the CPU time lay between 60 and 107 s, inside the 150 s allowed to a corner.

The idle reads high with 55 to 69 mV to spare over the noise peak, so the receiver never toggles and no edge reaches the gate.

A scratch run at tt with the two idle-bias resistors deleted from a copy of the strx netlist shows that the bench catches a missing bias. The pins then idle at 0 mV, the receiver toggles 17 times in window 1, 18 edges pass the gate and the row idle_gate_edges fails. Window 2 stays quiet only because nothing pulls the legs back from the levels the postamble left.
