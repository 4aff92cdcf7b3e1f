# dqdly: choice of stage load

Three loads were tried on the same PMOS pair before the final one, each in a scratch chain with a next stage as load:

| load | stage gain tt, ss, ff | delay vs tt at ss, ff | problem |
|---|---|---|---|
| NMOS triode, gate at vdd, poly bias | 1.65, 2.33, 1.25 | 1.9x, 0.60x | gain and delay both move far more than inverters |
| NMOS triode, NMOS current reference | 0.92, 0.79, 1.00 | 1.6x, 0.64x | gain falls at ss, delay still over-tracks |
| diode-connected NMOS | 0.57 to 0.90 | 1.35x, 0.74x | gain below 1 unless the common mode rises to about 0.8 V, which leaves 0.15 V across the tail at ss; the diode gate adds its own capacitance and its mismatch counts in full |

The triode resistance depends on the mobility alone, which drops by about 1.5x from 25 C to 125 C, while an inverter's current also gains from the lower threshold when hot. A poly load moves only with the resistor corner and its small temperature coefficient.

The fix is a res_high_po_1p41 of L=0.9 um in series with the triode NMOS. The delay then moves 1.31x and 0.77x (FO4 inverters with MIM loads: 1.36x and 0.76x), and the stage gain stays between 0.985 and 1.019 because the poly part tracks the poly resistor that sets the bias.
