# Offset bench: F's residual search began with a forced decision

## What was seen

F's residual never read below about -0.2 mV, at any seed or corner of the schematic runs on the offset page (the lowest is -0.15 mV, ff seed 9). A residual run at codes whose F threshold lies well below zero showed why. On seed 1 at ss (extracted sampler_pair), with F at code -0, where the table reads -13.5 mV, F's residual search returned -0.15 mV, and no reach check tripped.

## Cause

The bench adds a value to each sampler's input for each decision, to hold the sampler that is not being searched 10 mV above and below its threshold. That value was put on the input at the decision with the same index, so each decision saw the value meant for the decision before it. F's first residual decision therefore still saw F's table threshold less 10 mV, decided low, and moved F's search value up by its whole first step. From there the search could not come back below about 0 mV, and because the result stayed well inside its reach from 0 V, the run passed. R's search was not affected, since R's added value is zero until its search ends.

## Fix

Each value is now put on the input at the decision ahead of the one that samples it, and a unit test checks the value in force ahead of every decision. F at code -0 of seed 1 at ss now reads -12.81 mV.

## Consequence

offset_residual in the schematic runs may read low on every seed where F's true residual was negative. The F figures in sampler_pair-both-at-threshold that were taken with R held away from its threshold (-0.09 and -0.07 mV on seed 4 at ff) sit at the same floor, so the comparison in that note must be repeated with the corrected bench before its conclusion is relied on.
