# dline: span and step targets with 64 units

The span at ss is about 2.27 times the span at ff. The MIM capacitance alone is 1.5 times larger at ss (area and edge terms of the kit model at cap high and cap low), and the transistors add the rest. A 550 ps span at ff therefore needs about 1250 ps at ss, a mean step of 19.5 ps with 64 units. With the steps spread by 5 to 10% the largest step then reaches 20.5 to 21 ps at ss, over our 20 ps target though inside the 25 ps limit.

We use 70 units. The delay bench gives a span of 559 ps at ff and a largest step of 19.6 ps at ss.
