# dline: floating bottom plate of a switched-out unit

A unit first had only the NMOS switch from its bottom plate to ground. With the unit switched out the plate floats. On a node that idles high the plate leaks to ground during the idle, and the first falling edge of the burst then pushes it below ground. The switch conducts in reverse (gate at 0 V, source below ground) and the drain junction forward-biases, so the unit loads the node as if it were switched in.

The delay bench showed it at code 0 as a first rising edge far later than the burst edges:

| corner | first rising edge | burst rising edge |
|---|---|---|
| tt | 827 ps | 673 ps |
| ss | 1120 ps | 861 ps |

The fix is a 0.42 um PMOS per unit, gate on the same select, from the bottom plate to the node. While the unit is out it holds the plate at the node voltage, so the cap carries no charge and the plate never leaves the rails. With it the first and burst edges agree within 0.2 ps at code 0. It costs about 80 ps of code-0 delay at tt, from the extra junctions on each node.
