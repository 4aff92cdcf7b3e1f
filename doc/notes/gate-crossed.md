# gate at the crossed corners

The gate bench holds held_high and cleared at all four crossed corners, and no pulse under 90 % of the strobe high time is left at any of them. One figure falls outside what the strobe path needs:

- At ss, 1.71 V and -40 C the duty-cycle error is 6.7 ps (2.8 ps at ss and 125 C), over the gate's 5 ps share of the strobe duty-cycle budget. The NMOS and PMOS of the clock inverters lose drive unequally when cold, as in strx and dline at the same corner.

## The narrow pulse at ss with low res and cap

The first crossed runs were made with the cell as it was before its lvl flop (their delays and duty-cycle errors match that cell), and at ss, 1.71 V and 125 C with res and cap low they held one cycle of 83 with a pulse under 90 % of the strobe high time. The locked ss corner showed the same single pulse then. It came from the residual band of enable phases in which the latch closes on a half-written storage node (gate-latch-race.md). The corner's passives do not touch the latch.

The lvl flop moved the enable into the latch by about 2 ps (gate-lvl-clock.md), and the bench's 25 ps grid no longer falls in the band. Runs of the gate bench alone with the current cell, `signoff sim benches/crossed.toml gate --corner CORNER`:

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| delay ck to out (ps) | 194.9 | 149.5 | 193.0 | 125.3 |
| duty-cycle error (ps) | 6.74 | -2.43 | 2.28 | -1.54 |
| pulses under 90 % of the high time | 0 | 0 | 0 | 0 |
| held high after a late enable fall, cleared by rstn | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

The band itself is still there. A scratch sweep of the enable in 0.5 ps steps, one gate a phase with its own strobe source through 50 ohm and the bench's load, finds pulses under 90 % over 2.5 ps of rising-enable phases and 1.5 ps of falling-enable phases at ss_rc_low, and over 1.5 ps at tt. Inside the band the pulse starts late because the storage node creeps from about 0.9 V to the rail over 200 to 300 ps: the keeper is weak, so the loop regenerates slowly at 125 C. A change of the cell's timing can move the band under the grid again, as the lvl flop moved it away.

## What was tried to narrow the band

Scratch changes of the latch with the four-inverter clock path, measured by the 0.5 to 2 ps sweep at ss_rc_low:

- A clocked keeper of 3/1.5 um data devices in series with 3/1.5 um devices on t and tb, in place of the weak unclocked one, so that it does not fight the write: 3 ps of rising-enable phases against 2.5 ps. Its waveform shows tb rising 50 to 100 ps after ck and enc still rising while the input gate closes, so the node is left part-written whatever the keeper.
- The same with 8/4 um devices and a faster tb inverter (2.4/1.2 um): one phase of the 2 ps sweep, so about 2 ps.
- A small storage loop (1 um input gate, a NAND and a clocked feedback inverter) buffered onto the output gate: 18 ps, far wider, because the buffer's input node then resolved slowly.

None was kept. Earlier changes of the latch, with their figures, are in gate-latch-race.md.
