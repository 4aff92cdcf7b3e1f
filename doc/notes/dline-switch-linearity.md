# dline: step size grew with node load

With a minimum switch (W=0.42, about 4.4 kohm at ss) the first unit on each node added about 10 ps at ss and the fifth about 20 ps, so the largest step was twice the mean. The switch and the 10 fF unit made a 45 ps time constant, as long as the edge of a lightly loaded node, so on fast edges part of the unit was hidden behind the switch.

The switch is now W=1 with two fingers (1.2 kohm at tt, about 11 ps with the unit). The first unit on a node is still about 10% short, so sel0 to sel13 get 2 x 2.1 um units and the others 2 x 1.9 um. At ss the steps then lie between 15.6 and 19.6 ps.
