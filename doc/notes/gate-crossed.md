# gate at the crossed corners

The gate bench holds held_high and cleared at all four crossed corners. Two figures fall outside what the strobe path needs:

- At ss, 1.71 V and -40 C the duty-cycle error is 6.7 ps (2.8 ps at ss and 125 C), over the gate's 5 ps share of the strobe duty-cycle budget. The NMOS and PMOS of the clock inverters lose drive unequally when cold, as in strx and dline at the same corner.
- At ss, 1.71 V and 125 C with res and cap low, one cycle of 83 holds a pulse under 90 % of the strobe high time. The locked ss corner shows the same single pulse, the residual metastable window of the enable latch (gate-latch-race). The corner's passives do not touch the latch, so this is the ss result again.

No change was made to the gate here.
