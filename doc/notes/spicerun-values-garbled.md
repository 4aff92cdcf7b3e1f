# spicerun.values: a garbled figure crashed instead of failing

The test that feeds the review runs a figure printed as `words = eight` ended in a Python ValueError, not in the
run's own error. The pattern for the number was a run of the characters `-+0-9.eE`, so it took the `e` of
`eight` as a number and float() then failed.

The fix takes the whole token after the `=` and turns a value that float() refuses into a SimulationError that
names the figure, so a garbled figure is a counted miss like a missing one.
