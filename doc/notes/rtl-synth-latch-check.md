# rtl-synth latch check

`make rtl-synth` must fail on any latch. Its first version passed the Yosys selection `t:$_DLATCH_* ...` inside
double quotes and failed on every run, listing every flip-flop of the design as a latch.

## Cause

The shell expanded `$_DLATCH_` as a variable (`$_` is the last argument of the previous command), so the
selection became `t:*`, which holds every cell.

A latch from an incomplete `always_comb` block does not reach that selection anyway. read_slang turns it into a
multiplexer whose output feeds its own input, and Yosys reports a logic loop after synthesis rather than a
latch cell. A test module with `always_comb if (en) q = d;` gave no latch cell and one loop.

## Fix

The Yosys script is a make variable passed in single quotes, and the target also runs `check -assert`, which
fails on the loop. An `always_latch` test module fails the selection and the `always_comb` one fails the check.
