# sampler_pair layout: metal1 area of gate contacts

Every single-finger device from the kit's generator has a gate contact above and below the channel. Each contact carries 0.29 x 0.23 um of metal1, which is 0.067 um2 against the 0.083 um2 minimum (met1.6). Only one of the two is wired in our rows, and the other stood alone, so Magic reported 351 area errors once the overlapping devices were gone.

Every lone gate contact now gets a 0.32 x 0.26 um metal1 pad (0.083 um2), also the one with a via, where the pad doubles as the via enclosure. In the redrawn layout each finger has its contact on one side only, and the contacts of neighbouring fingers of one net are joined in poly, local interconnect and metal1, which needs no pad.
