# dline: first strobe edge after the preamble

At the top codes the nodes do not settle within a 500 ps half period at ss. The first rising edge after a long low starts from a full rail, the later ones from a node that has not quite finished its last swing, so the first edge is late. With twelve loaded stages (about 5.3 units a node, node time constant near 140 ps at ss) the first pulse was lost altogether at code 64 at ss.

We went to fourteen stages with five units a node. At ss the worst node time constant at the top code is 123 ps and the first rising edge is at most 30 ps later than the burst edges, at code 70. Up to code 35, which covers the codes that centring uses at ss, it is under 2.5 ps. At tt and ff it is under 1.5 ps at every code.

A time constant under 200 ps is therefore not enough on its own. The delay bench prints the first-edge excess as first_edge_max_ps and the worst node time constant as tau_max_ps.
