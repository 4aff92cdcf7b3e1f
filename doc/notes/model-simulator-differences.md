# model: Verilator and Icarus read the same source differently

The model must give the same output in Verilator (benches) and Icarus (the logic's reset test). Four differences came up.

- Forked tasks. A task forked with `join_none` takes its arguments only when it starts. In Icarus the forked tasks of one time step all started after the scheduling task had been called again, so every write-strobe edge scheduled in one loop got the last edge's level, and the write strobe never toggled. Each fork is now followed by `#0`, which lets the forked task start and copy its arguments before the caller goes on. Verilator gives the same order.
- Escapes. Icarus reads `"\r"` as the letter r, so `write_ps` split into `w` and `ite_ps`. Whitespace is tested by character code.
- Strings in case statements. Icarus compares a string with a case label as a vector of a different width and never matches. The parameter store and the testbench use if-else chains.
- `$sscanf`. Verilator returned -1 instead of the count of matched items whenever the format outlasted the line, so the count could not tell a missing value. Lines are split into words by the model's own function.

tests/test_model.py runs the noise, calibration and memory die cases in both simulators and requires the same output, which also shows that both draw the same random numbers.
