# Lane: supply meters under KLU

To split the lane's energy by block, each block of the slice takes vcore or vio through a 0 V source of its own,
in copies of dq_path, strobe_path and slice that the lane writes into its run folder, and the pads clamp to vio
through two more. Under KLU, as the lane ran before, these 19 sources broke the run. In 14 ns runs of the tt deck:

- the operating point no longer converged by plain Newton steps, and gmin stepping and source stepping failed
  too, so ngspice fell back to a transient ramp that had not ended after 4 CPU minutes;
- with the iteration limit raised, gmin stepping found an operating point with the falling-edge sampler at its
  metastable point (it idles in its evaluate phase with both inputs equal), and the transient had not reached
  14 ns after 8 CPU minutes, where the deck without meters takes about one;
- with a nodeset on that sampler's output the operating point was the one of the deck without meters, but the
  transient stopped on a time step too small within the first 11 ps, or took three times the Newton iterations
  (14,700 against 4,926), depending on which meters were in;
- a parallel 4 mA current loop through each meter, to loosen its convergence test, changed none of this.

Single meters did no harm, and the same 19 meters under ngspice's own sparse solver gave the operating point of
the deck without meters by plain Newton steps and 4,985 iterations over 1,280 time points, against 4,926 over
1,281 under KLU without meters. A meter adds a branch row with no diagonal term, and KLU keeps the pivot order of
its first factorisation, which these rows appear to spoil.

The energy run therefore takes the sparse solver. Its iterations cost about 1.6 times those of KLU (105 s
against 66 s for the first 14 ns of the deck without meters). Over those 14 ns the metered deck under the sparse
solver differs from the deck without meters under KLU by at most 59 uV at the pads and 0.6 mV on the serialiser's
edges.

The whole tt lane with the meters took 808 CPU s in its transistor run against 436 s in the last clean-clone CI
run, both on a shared machine, which CI has no room for. The meters and the sparse solver are therefore kept to a
bench of their own, `energy` (`python3 -m benches.lane energy`, `make energy`), which no row uses and CI does not
run; the lane bench keeps KLU and its deck without meters. Its block energies add up to the total within 3e-6
pJ/bit.
