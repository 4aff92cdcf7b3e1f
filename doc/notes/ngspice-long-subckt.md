# ngspice: supply ports of a long subcircuit taken for parameters

The first lane run drew no current from vdd or vddq: the serialiser output never moved and vref sat at 0 V. The
expanded netlist (`listing e`) showed the reference ladder tied to a node literally named `{vddq}`.

The cause is ngspice's parameter handling of long subcircuit lines. Where an instance line or a subcircuit
header carries about a hundred nodes or more, a node that has the name of a global parameter (`vdd` and `vddq`
are both corner parameters) is replaced by that parameter's expression, so every device behind it lands on a
new, floating node. A test with one reference cell inside a wrapper showed it: 95 ports work, 100 ports fail, and
the same 140-port wrapper works once the node and the port are renamed. Renaming the ports alone was not enough,
because the top-level instance of the slice still named its supplies `vdd` and `vddq`.

The fix is to name the supply ports of the hand-written levels (dq_path, strobe_path, slice) `vcore`, `vio` and
`vss`, and the IP's supply nodes in the lane decks `vcore` and `vio`. Leaf cells keep `vdd` and `vddq`, since
none of them comes near a hundred ports.
