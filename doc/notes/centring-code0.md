# centring: the pass run starts at code 0

centre_train reads a PRBS burst at every delay code from 0 to 48, takes the lower middle of the longest pass run and raises the run-at-an-end alarm when that run touches code 0 or 48 (design review D4). In the model bench of the extracted sampler the run starts at code 0 at every arrival and corner: codes 0 to 28 or 29 at tt, 0 to 20 at ss and 0 to 41 or 42 at ff (centring_at_end 162 of 162 at each corner). The alarm is therefore raised in every bring-up, and the chosen code lies later than the eye centre by about half the part of the eye that code 0 cuts off (centre_error 35.3, 27.0 and 35.1 ps).

## Cause

The R sampling instant at code 0 is the strobe pad edge plus strx, the gate, the delay line at code 0 and the sampler's aperture. With the tt parameter file that the model bench writes for the cells as drawn, that is 273.7 + 154.0 + 154.6 + 404.3 + 74.1 = 1060.6 ps after the memory's launch, while DQ at the sampler input crosses mid-level 966 ps after it (dq_rise_mv table). Code 0 thus samples 94 ps after the crossing (73 ps at ss and 96 ps at ff, from the files of those corners). The insertion window of -100 to +50 ps is counted to the sampler clock, and the aperture of the extracted sampler (64 to 77 ps) comes on top of it. The burst's eye at the threshold opens only about 20 to 25 ps after the crossing, because of the burst's ISI and crosstalk, so code 0 lies 55 to 70 ps inside the eye at every corner.

At ff a run inside the code range cannot be had at any insertion. The delay line spans 453 ps there (model file) and the codes that pass span about the same, so the run touches one end or the other. This is the case that D4 foresaw, and the plan's answer was an insertion of +20 to +50 ps at ff. Only a wider ff span (about 520 ps) frees both ends at ff.

The logic cannot correct the cut run by itself. It sees only the run's upper edge in the code range, and it cannot turn a width in ps into codes, because the codes per UI differ by a factor of two between corners (design review R6). So the fix is in the timing, and centre_train is left as it is.

## What the timing must move

A scratch study in the model, with the gate delays of those parameter files cut by the same fraction at each corner (the quiet sweep of 81 arrivals, in a copy of the model with the fix below):

| gate delay cut, tt / ss / ff (ps) | runs from code 0, tt / ss / ff (of 81) | centre_error, tt / ss / ff (ps) |
|---|---|---|
| 0 / 0 / 0 | 81 / 81 / 81 | 35.3 / 27.0 / 35.1 |
| 46 / 60 / 36 | 81 / 0 / 81 | 15.8 / 18.1 / 10.5 |
| 62 / 80 / 48 | 73 / 0 / 81 | 18.6 / 19.7 / 6.3 |
| 70 / 90 / 54 | 11 / 0 / 81 | 26.3 / 29.7 / 6.4 |
| 77 / 100 / 60 | 0 / 0 / 81 | 19.1 / 18.9 / 12.4 |
| 93 / 120 / 72 | 0 / 0 / 81 | 19.5 / 21.0 / 15.6 |

For code 0 to fail at every arrival, the strobe path at code 0 must lose about 75 to 80 ps at tt, and about 60 ps at ss. A gate change scales by about 1.3 at ss, so 77 ps at tt is 100 ps at ss, which takes the lane's insertion there from +14.3 to about -86 ps, still inside the window. Below about 20 ps the centring error does not fall further: R and F sample at one code while their eyes sit 15 to 25 ps apart (the duty-cycle errors of the pads, strx, the gate and the delay line), the nine pins differ, and a code is 7 to 23 ps wide.

## A model fault found on the way

In the Verilator build, once the delay line holds more than one strobe period (1000 ps), a rising sampler clock edge that is still on its way when the next rising edge is scheduled takes that edge's arrival time. Each R decision of a read is then made a strobe period late, two bits on, and every pin fails at such codes. At ss this cuts every run at code 24 (dline_rise_ps_25 is about 1010 ps) as soon as the eye reaches past it. With the gate 100 ps faster at ss the run was 3 to 24 and centre_error 41.1 ps. Taking the wake-up time in the model's sampler clock task instead of its argument gave 3 to 25 and 20.3 ps in a scratch copy. With the cells as drawn no run reaches code 25 at ss, so no figure of the model bench moves yet, but any change that moves the ss run up by more than about 80 ps meets it.

## Attempts

No earlier try counts: the dqdly stage count was matched to the insertion window before the extracted sampler's aperture was known (dqdly-stage-count.md), and centre_train has not changed since. Three gate changes that shorten the strobe path, from gate-delay.md, each run in the model bench at tt with the gate's schematic netlist changed (`signoff sim signoff/aargate.toml model --corner tt --out build/signoff/NAME`). The block runs of that bench measure strx and the gate in place, so the slower strx under a larger ck load is included.

| | gate rise, block runs (ps) | strx rise (ps) | strobe path at code 0 (ps) | runs from code 0, of 162 | centre_error (ps) | gate_margin (ps) | read margin (UI) |
|---|---|---|---|---|---|---|---|
| as drawn | 154.6 | 154.0 | 0 | 162 | 35.3 | 648.4 | 0.796 |
| 1. two clock inverters | 110.8 | 154.1 | -43.7 | 162 | 16.4 | 648.5 | 0.808 |
| 2. two inverters, resized | 91.6 | 161.5 | -55.5 | 156 | 15.7 | 656.0 | 0.792 |
| 3. fastest two-inverter sizing | 86.5 | 166.4 | -55.8 | 157 | 16.8 | 660.9 | 0.794 |

Every row of the model bench held at tt in all three. None meets the row: 156 or more of the 162 bring-ups still start at code 0 at tt, and at ff a run inside the range is out of reach by the span. A larger first inverter gains no more, because strx slows by as much as the gate gains. The gate was put back as drawn, for the reasons in gate-delay.md.

The best figure is attempt 2: centre_error 15.7 ps at tt with 156 of 162 runs at code 0. Meeting the row needs the strobe path at code 0 about 75 to 80 ps shorter at tt against dqdly (gate, strx, the delay line at code 0, or dqdly stages), a delay span of about 520 ps at ff, and the model fault above fixed before the ss run is judged.
