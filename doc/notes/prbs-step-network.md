# prbs step network

The PRBS unit of one pin took 599 generic cells after synthesis, and nine of them were a fifth of the logic.

## Cause

The first version chose the polynomial (PRBS7, PRBS15 or PRBS31) inside the 16-step loop that makes the next 16
bits. Each step's new bit then depended on the select through every earlier step, so the select was woven into
the whole XOR network. The generator and the checker also had a register and a network each.

## Fix

Each polynomial is stepped 16 times on its own and the result is selected once. One register serves the write
and the check of its read: it is kept at the start of a write, restored for the read and stepped by the read's
beats, which leaves it where the write left it, because the memory returns the burst written last. The unit
takes 361 cells, and the testbench still checks PRBS7 against the bench stimulus and the other two against a
serial register.
