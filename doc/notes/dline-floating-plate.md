# dline: floating plate of a switched-out unit

A unit first had only an NMOS switch from its plate to ground. With the unit switched out the plate floats. On a node that idles high the plate leaks to ground during the idle, and the first falling edge of the burst then pushes it below ground. The switch conducts in reverse (gate at 0 V, source below ground) and the drain junction forward-biases, so the unit loads the node as if it were switched in.

The delay bench showed it at code 0 as a first rising edge far later than the burst edges:

| corner | first rising edge | burst rising edge |
|---|---|---|
| tt | 827 ps | 673 ps |
| ss | 1120 ps | 861 ps |

The first fix was a 0.42 um PMOS per unit, gate on the same select, from the plate to the node. It held the plate at the node voltage, but its junctions and those of the switch behind it loaded every node, about 80 ps of code-0 delay at tt (756 ps with the ties, 675 ps without them in the same fourteen-stage line).

The switch now goes to the rail at which its node idles. Nodes that idle low have an NMOS switch to vss, and nodes that idle high a PMOS switch to vdd, driven by sb<k> from a minimum inverter on sel<k>. While the unit is out, the leakage of its own switch pulls the plate to the idle level of the node, so the cap holds no charge at idle and the first edge swings the plate only between the rails. The node sees just the switch junction in series with the cap. At code 0 the first edge and the burst edges now agree within 0.1 ps at every corner.

This relies on in idling low, as it does before and after a read burst. If in sat high for a long time the idle levels would swap and every plate would leak to the wrong rail, so the first edge after such an idle would be late again.
