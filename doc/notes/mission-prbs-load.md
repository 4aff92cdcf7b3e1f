# PRBS loop load race

Found by reading the first draft of the mission-mode PRBS loop, before any run.

## Cause

The loop raised its load pulse from a register on the edge that entered its write state, and the write state
started the burst at once. The burst engine took beat 0 from the generator in the same cycle in which the
generator was being loaded, so the first burst of a run would have been sent from the state left by the last
run, while the checker compared it with the seed.

## Fix

A run now starts in a load state of its own, one cycle ahead of the write. Centring already loads in a state
one cycle ahead of its write.
