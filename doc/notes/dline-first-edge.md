# dline: first strobe edge after the preamble

At the top codes the nodes do not settle within a 500 ps half period at ss. The first rising edge after a long low starts from a full rail, the later ones from a node that has not quite finished its last swing, so the first edge is late and the first pulse comes out narrower. Each node adds roughly its time constant times exp(-500 ps / time constant), and a narrower pulse settles less on the next node, so the effect grows along the chain until the first pulse is lost.

The first line used fourteen stages with five units a node (time constant 123 ps at ss) and its first edge was at most 30 ps late. The current line has eight stages with six units a node, for a shorter code-0 delay (see dline-code0.md). At ss it gives:

| figure | code 48 | codes up to 400 ps of added delay |
|---|---|---|
| worst node time constant | 144 ps | |
| first edge, later than the burst edges | 61.7 ps | 2.0 ps |
| first pulse width at out (500 ps at in) | 397 ps | 500 ps |

n8 reaches only about 90% of the supply on the first pulse at code 48, which is why the bench takes the node time constants from the last pulse of the slot. At tt the first edge is at most 6.3 ps late and at ff 0.3 ps. Centring needs at most about 400 ps of added delay, which is about code 20 at ss, so the late first edge at the top codes does not reach a trained read.

A time constant under 200 ps is therefore not enough on its own. Eight stages with seven units a node, or six stages with eight, lose the first pulse at ss. The delay bench prints the first-edge excess over every code as first_edge_max_ps, over the codes with at most 400 ps of added delay as first_edge_centre_ps, the narrowest first pulse at out as first_width_min_ps, and the worst node time constant as tau_max_ps.
