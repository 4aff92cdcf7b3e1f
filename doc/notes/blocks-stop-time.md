# Block runs: ngspice stopped at the end of the strobe deck

The strobe deck of the block runs stopped at ss with "Timestep too small; time = 2.5e-08, timestep = 2.5e-23:
trouble with node vmem_coe#branch". 25 ns was the stop time of the transient, exactly 1250 steps of 20 ps, and
the same deck had run through at tt. A copy of the ss deck with the stop time moved to 25.0123 ns ran to the end
in 16 s, and the one with 25 ns failed again. No source has a corner at 25 ns. The cause inside ngspice was not
found.

Every block deck now ends 0.37 of a step past the last time that it needs (benches/blocks.py, transient), so no
stop time lies on the step grid.
