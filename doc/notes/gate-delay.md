# gate delay above its target

The gate takes 155 ps from ck to out at tt, 197 ps at ss and 123 ps at ff (bench gate), against a target of about 40 ps.

## Cause

- An AND needs two inverting stages. A NAND and an inverter driving 15 fF and the wire already took about 75 ps at tt on this kit.
- The two extra inverters that give the latch time to resolve (gate-latch-race.md) add about 80 ps.

The duty-cycle error stays within 3 ps at every corner (0.4, 2.8 and -2.1 ps), so the extra delay only lengthens the strobe path that dqdly matches.
