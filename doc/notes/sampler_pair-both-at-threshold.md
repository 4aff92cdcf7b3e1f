# sampler_pair: one sampler at its threshold moves the other's

## What was seen

The offset bench first searched the residual offsets of R and F at the same time, each sampler's input slot near its own threshold. At ff the F threshold then depended on the search's path and on R's code, by several mV. On seed 4 at ff (schematic, first offset run of 2026-12-20), F at code -2 read -5.22 mV with R at +5 and -1.92 mV with R at -2. On seed 8, F at code 0 read 4.16, 2.77 and 1.49 mV from three search paths.

With R's input held 10 mV above and below its threshold in turn, so that R decides cleanly, F at code -2 of seed 4 reads -0.09 mV with R at +5 and -0.07 mV with R at -2, and F at code 0 of seed 8 reads 1.63 mV with R at 0 and 1.61 mV with R at -1. R's code therefore does not matter; R's input sitting at R's threshold does. R's threshold on seed 4 moved by 0.01 mV between F at +5 and F at -2 with both near threshold.

## Cause

Not traced. A decision taken on an input within a fraction of a mV of the threshold regenerates slowly, and both samplers share inp and inn behind dqdly's output. A slow R decision evidently disturbs F's next decision, half a clock period later, far more than the 0.2 mV that a clean decision leaves (sampler_pair-kickback, measured with 1 kohm and 15 fF in place of dqdly).

## Consequence

In mission the samplers decide data bits, well away from their thresholds, and the residual the bench reports is taken that way. In calibration both samplers see dqdly's offset, and they sit near threshold together only where their crossings fall at the same code; the ones that offset_cal counts there carry this disturbance, which can move the chosen code by one. The lane model does not model it.

The offset bench's table still searches both samplers at once, and its steps scatter by it: on seed 2 at tt the R table reads -2.76 mV at code -2 and +2.67 mV at -1, and the two zero codes 3.60 and 4.72 mV, where the residual search gives -2.66 mV at -2. Searching one sampler while the other decides clear of its threshold would take about twice the table's CPU.

## Fix

None applied. offset_cal could sweep the R trims with the F trims held far from their crossing (at +15 or -15) and then the F trims with R held at its chosen code plus several steps, or the sampler could be given a reset that clears its integrating nodes before the other sampler decides, whatever its own regeneration.

The F readings of -0.09 and -0.07 mV above came from the residual search before its fix
(offset-bench-residual-order), which could not read F below about -0.2 mV, so those two say nothing about R's code.
The readings of 1.63 and 1.61 mV at seed 8 were above that floor and stand.
