# predrv: turn-off edge slower than turn-on

## What was seen

The first sizing of predrv (0.5/1.0 um split inverter, 0.5/2 um NOR, 1/2 and 3/6 um inverters) took 208 ps from a falling d to a falling pu but only 182 ps to a rising pd at tt, in a scratch deck with the driver and 1.2 pF. The pull-down was turned on about 25 ps before the pull-up was off, so both halves conducted together at every falling edge.

## Cause

The turn-off of either gate runs through a rising edge of the middle inverter and a falling edge of the last one. With P/N ratios of 2:1 everywhere, the rising middle edge was the slowest step of the chain.

## Fix

The middle inverter got a 3:1 P/N ratio (1/3 um) and the last one a 2:1 ratio with a wider NMOS (4/8 um). Turn-off now leads turn-on by 8 to 11 ps at tt, measured by the drv bench, and the d to pu and d to pd delays match within 3 ps.
