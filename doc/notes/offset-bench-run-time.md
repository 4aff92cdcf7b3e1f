# Offset bench: run time on the extracted sampler

## What was seen

With the extracted sampler_pair in every bench, the offset bench took 80 to 105 CPU s a seed at ss and tt on a shared machine, against 42 to 60 s on the schematic. The table run is most of it. On seed 1 at ss it takes 9408 time steps and 40000 Newton iterations over 1943 equations, and 70 % of its time goes into loading the devices (ngspice's rusage). The extracted cell has 258 transistors where the schematic has 164 multi-finger ones, and with dqdly's 108 each carries its own mismatch parameters.

## What was tried

Each change was run on residual decks of seed 1 at ss, whose 12 decisions resolve a threshold to 0.02 mV, and compared with the same deck at the bench's settings (reltol 1e-3, tmax 100 ps, the clock from pulse sources). The first trials used decks that still had the fault of offset-bench-residual-order, so only R's threshold is quoted for them.

| change | time steps | R shift (mV) | F shift (mV) |
|---|---|---|---|
| tmax 50 ps (reference) | +48 % | +0.01 (codes 0 / -0) | |
| reltol 5e-4 (reference) | +15 % | -0.03 (codes 0 / -0) | |
| vntol 1e-5, abstol 1e-11 | -0 %, 4 % fewer iterations | 0.00 | |
| tmax 200 ps | -16 % | +0.20 (codes +5 / +6) | |
| tmax 400 ps | -20 % | -0.40 (codes +5 / +6) | |
| trtol 14 | -6 % | -0.21 (codes 0 / -0) | |
| reltol 2e-3 with vntol 1e-5 | -6 % | -0.21 (codes 0 / -0) | |
| method gear | +19 % | +0.21 (codes +5 / +6) | |
| device bypass | 1 % fewer iterations | -0.27 (codes 0 / -0) | |
| clock as a B-source of the same trapezoid, no breakpoints | -35 % | -0.47 (codes +5 / +6) | -1.13 |
| clock with raised-cosine edges, no breakpoints | -35 % | -0.12 (codes +5 / +6) | -0.79 |
| input selector 0.3 ns ahead of the clock | | +0.01 (codes +5 / +6) | -0.99 |

The references agree with the bench's settings to 0.03 mV, so the bench's settings are converged and the other shifts are errors of the looser settings. The time steps around the clock edges that the pulse sources' breakpoints force are needed for the thresholds to be right. The selector ahead of the clock was meant to let the half period shrink by dqdly's delay of about 0.5 ns, but F's threshold moved once the input began to change 0.2 ns after F's clock edge.

## Path dependence

A threshold near which a sampler regenerates slowly also depends on the decisions before it. On seed 1 at ss, codes +5 / +6, the corrected residual search read R at +0.69 mV and F at +1.34 mV with 12 decisions over plus or minus 64 mV, and +1.08 and +1.68 mV with 9 decisions over plus or minus 32 mV. With the faulty order of the other sampler's values, R had read +1.08 mV with 12 decisions. On seed 2 the two searches agree to 0.005 mV. A change of search path can therefore move a threshold by up to 0.4 mV on some seeds, whatever the settings of the simulator.

## Fix

The residual searches now take 9 decisions over plus or minus 32 mV, which still ends within 0.06 mV, and their time steps at ss fell from 1391 to 1062. Nothing else was changed. The transfer run takes about 4 s, half of it in the DC sweep, and was left as it is.
