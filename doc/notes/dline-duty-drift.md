# dline: duty error that grew with code at ss

The stages alternate rising and falling outputs, so their rise and fall differences cancel in pairs. The first stage breaks the pattern because its input is the sharp edge from I0. At ss the duty error rose from 10 ps at code 0 to 26 ps at code 70, and a change of the p/n ratio of the whole chain did not move that growth.

The first stage I1 now has a slightly larger p/n ratio than the others (2.35/5.6 against 2.4/5.6). The duty error then stays under 4 ps at ss and under 6 ps at tt and ff, over every code. The growth is sensitive to this ratio, because at ss the top codes amplify any duty error (see dline-first-edge.md). Raising the I1 ratio by a fifth moved the code-70 error at ss from +26 to -38 ps.
