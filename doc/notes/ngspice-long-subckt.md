# ngspice: supply ports of a long subcircuit taken for parameters

The first lane run drew no current from vdd or vddq: the serialiser output never moved and vref sat at 0 V. The
expanded netlist (`listing e`) showed the reference ladder tied to a node literally named `{vddq}`.

The cause is ngspice's parameter handling of a subcircuit with about a hundred ports or more. A port of such a
subcircuit that carries the name of a global parameter (`vdd` and `vddq` are both corner parameters) is replaced
inside its body by that parameter's expression, so every instance in the body lands on a new, floating node. A
test with one reference cell inside a wrapper showed it: 95 ports work, 100 ports fail, and the same 140-port
wrapper works once the port is renamed.

The fix is to name the supply ports of the hand-written levels (dq_path, strobe_path, slice) `vcore`, `vio` and
`vss`. Leaf cells keep `vdd` and `vddq`, since none of them comes near a hundred ports.
