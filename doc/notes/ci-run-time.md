# CI: run time at the 30-minute budget

## What was seen

The clean-clone CI run of 58af0cf took 30 min 7 s on 8 cores. The checks ahead of sign-off ran one after another
for 289 s, of which the gate bench of the review runs took 137 s alone. The slice's sign-off spent 854 s on its
rows and then 553 s on its faults, and the drawn cell's sign-off another 108 s after that. In the fault phase one
fault (fault_circuit_model, the model bench at three corners with two jobs) ran for 549 s on two or three cores
while the others idled. Every model and lane run spent most of its block runs on the delay-line table, one deck
of 49 codes (185 CPU s at ff), while the other eight decks had finished.

## Cause

Each long run was serial where nothing made it so: the delay table in one deck, the pre-sign-off checks, the two
review benches, the model sweeps two at a time and the two configurations one after the other.

## Fix

- The delay table runs as four decks of 12 or 13 codes side by side, and the block runs take four decks at a
  time. A later deck starts with the selects below its first code high. The joined table differed from the
  single deck by at most 0.4 ps at ff (blocks bench), and the model bench at tt gave the same rows (centre error
  35.36 against 35.30 ps). The blocks at ff took 109 s of wall time against 189 s on the same shared machine.
- `make test` runs unit, rtl-checks, channel and review with four jobs, each target's output kept together, then
  signoff. The review runs take their two benches side by side.
- The model bench runs its three sweeps at once.
- `make signoff` starts both configurations at once and prints each log when its run ends, so the drawn cell's
  short run fits beside the slice's fault phase.

None of this changes a bench's CPU, so the rows phase, which keeps every core busy, gains little. The flow adds
its own CPU to that phase.

## Result

With the strx and delay-line changes of the same round the lane and model benches each take more CPU, and the
clean-clone run of 2aba2c5 took 36 min 10 s, its rows phase 26 minutes, while a run of the flow script took four
threads beside it. The offset seeds (nice 10) and the model benches (nice 5) were then put below the lane's
priority, and the run of d06e3f7 took 32 min 59 s (rows 24 minutes, faults 6 minutes, the checks ahead of
sign-off under 3 minutes), again partly beside the flow script. The budget is still missed. What is left is CPU:
the lane and model benches repeat their block runs (about 1,000 CPU s a corner together), and the offset table
search takes about 80 to 110 CPU s a seed.
