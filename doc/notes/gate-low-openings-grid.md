# gate training: low openings counted inside the burst on the grid

On an on-grid arrival the logic bench found the low openings of the taken run counted well past the preamble:
19 for a 4 UI preamble where 5 were due, and 16 for a 1 UI preamble, which then passed gate training with only
the isolated-point alarm and no preamble error.

## Cause

The low openings of a run were the whole stretch of lvl 0 positions that holds it. On the grid every opening
samples lvl within a ps of a strobe edge, and in the model the burst's falling edges reach the gate 1.5 ps
ahead of its rising ones (pad and strx fall delays are shorter than the rise delays). When the ties at the
preamble's fall and at bit 0's rise both go low, every opening inside the burst also reads low, so the stretch
runs on to the end of the scan. The preamble check counts openings ahead of the burst, and those past the run
are not.

## Fix

gate_train counts a run's low openings when the run ends, from the start of its stretch to the first position
after it (the opening at bit 0's rise, which sees the low strobe but misses the setup). Later openings lie in
the burst. Off the grid the count is unchanged. On the grid it is 4 or 5 for the 4 UI preamble, and 2 for the
1 UI preamble, which is now a preamble error. `make rtl-lint`, `make rtl-synth` and `make rtl-unit` pass, and
the logic bench passes every case.
