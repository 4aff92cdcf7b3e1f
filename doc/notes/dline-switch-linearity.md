# dline: step size and the first unit on each node

The first unit on each node (sel0 to sel7) sees the fastest edges, because at low codes the nodes are lightly loaded. With a switch of the same size as the others it added up to 20% less than the later units, and more on one edge than the other. On a fast edge part of the unit stays hidden behind the switch resistance, while on the opposite edge the plate is pushed past the rail and the switch junction clamps it.

The first units now have switches 1.5 times wider, and every unit side was trimmed from an all-code run at ss so that the steps agree. The middle stages use 1.25 um NMOS switches (two fingers) on the nodes that idle low and 2.7 um PMOS switches on the nodes that idle high, and the tapered stages scale both. At ss the steps lie between 13.9 and 22.9 ps, at tt between 10.4 and 17.0 ps.

Wider switches buy little. With all switches 30% wider the code-0 delay rose by 16 ps and the duty error over the codes hardly changed. PMOS switches a quarter narrower than before saved 7 ps at tt and brought the duty error of the three corners closer together, while narrower ones made the units on the high nodes add too little to the rising edge.
