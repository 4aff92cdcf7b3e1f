# sampler_pair: trim range at ss and -40 C

## What was seen

The sampler bench gives a trim range of +26.2 / -26.4 mV at ss, 1.71 V and -40 C (res and cap high), against the +-45 mV that the trim must span, and a largest step of 4.11 mV at ff, 1.71 V and 125 C (res and cap low), against 4 mV. The resolve time holds at every crossed corner (405 ps at ss and -40 C).

## Cause

A trim unit is a PMOS gate capacitor with its gate on the integrating node. An enabled unit adds its full capacitance only while that node stays below vdd - |Vtp|. The model gives the 0.44/0.15 um unit a threshold of 0.87 V at ss and -40 C, 0.54 V at ss and 125 C and 0.34 V at ff and 125 C (scratch operating point, |Vds| at vdd). At ss and -40 C the units leave inversion once d1 and d2 pass about 0.84 V, early in the integration, so each unit moves the threshold by about half as much. At ff and 125 C they stay inverted through the whole integration, and the steps grow by 20 % over tt.

## Fix

None small. The trim gain moves by a factor of 2.1 between these two corners, while the range and the step allow about 1.3. A trim element whose capacitance does not depend on |Vtp| over the integrating swing is needed. Note that dqdly's gain at ss and -40 C is 0.29, so the offset of dqdly reaches the samplers reduced there, but the sampler's own spread (about 4.8 mV sigma by area) is not.
