# gate delay above its target

The gate takes 155 ps from ck to out at tt, 197 ps at ss and 123 ps at ff (bench gate), against a target of about 40 ps.

## Cause

- An AND needs two inverting stages. A NAND and an inverter driving 15 fF and the wire already took about 75 ps at tt on this kit.
- The two extra inverters that give the latch time to resolve (gate-latch-race.md) add about 80 ps.

The duty-cycle error stays within 3 ps at every corner (0.4, 2.8 and -2.1 ps), so the extra delay only lengthens the strobe path that dqdly matches.

A scratch run of the cell at tt, en held high, splits the 155 ps into 27, 33, 32 and 31 ps for the four clock inverters and 31 ps for the output transmission gate into the bench load. The latch closes when t falls, 23.5 ps after ck, so ckd reaches the output gate about 100 ps after the latch has closed. That time is what keeps the band of enable phases that give a late, narrow pulse near 1.5 ps wide at tt (gate-crossed.md).

## Limits on a faster gate

- The delay is part of the strobe path that dqdly matches. A gate faster by d at tt moves the relative insertion by about -d there and by about -1.27 d at ss. The lane reads +14.3 ps at ss, so the gate may lose at most about 110 ps at ss (90 ps at tt) before the insertion leaves -100 to +50 ps, unless dqdly drops stages. The 40 ps target needs about 115 ps less at tt and 145 ps less at ss, so it cannot be met in the gate alone.
- Fewer clock inverters leave the latch less time to resolve, so the band of late pulses widens.
- A larger first inverter loads strx, which drives ck, and slows it by about 1.2 ps per fF (block runs of the model bench at tt).

## Attempts

No earlier change of the gate aimed at its delay: the move from two to four clock inverters (gate-latch-race.md) went the other way, so none is counted here. Each attempt below keeps the latch, the lvl flop, the keeper and every port, and changes the clock path only. The figures are from the gate bench, schematic netlist with the change, `signoff sim signoff/aargate.toml gate --corner tt|ss|ff --out build/signoff/NAME`, and for attempts 1 and 2 from the crossed bench at ss with low res and cap, `signoff sim benches/crossed.toml gate --corner ss_rc_low`. The model bench at tt (`signoff sim signoff/aargate.toml model --corner tt`) ran each one for its effect on centring (centring-code0.md).

1. Two clock inverters instead of four (MI2 and MI3 removed, MI1 3/1.5 um driving MI4 9.5/5 um). The latch keeps about 55 ps to resolve. Delay 112.6, 142.1 and 90.7 ps at tt, ss and ff, 138.4 ps at ss_rc_low. The duty-cycle error grew to -8.7, -4.6 and -11.4 ps, over the gate's 5 ps share of the budget, because MI1 is now loaded by the large MI4. No pulse under 90 % at any of the four corners. ck load 15.2 fF as before. Not met.
2. Two clock inverters resized for speed: MI1 6/3 um, MI4 9.5/5 um, output gate 3/6 um. Delay 87.9, 111.0 and 70.1 ps at tt, ss and ff (108.1 ps at ss_rc_low), duty-cycle error within 1.5 ps. The ck load rose to 20.9 fF, and the block runs of the model bench read strx 7.5 ps slower at tt, so the strobe path gained 55.5 ps there. One pulse of 83 under 90 % of the high time at ff: a fine scratch sweep of the enable at tt finds the band of late pulses 6.5 ps wide, against 1.5 ps with four inverters. Not met, and it breaks the gate's clean sweep at ff.
3. The fastest sizing of the two-inverter path found in scratch runs: MI1 8/4 um, MI4 13/7 um (two fingers), output gate 4/8 um. Delay 80.6, 100.5 and 63.1 ps at tt, ss and ff, duty-cycle error -2.7, -0.4 and -5.2 ps. The ck load rose to 24.6 fF, strx read 12.3 ps slower at tt, and the strobe path gained no more than in attempt 2 (55.8 ps). One pulse of 83 under 90 % at ff again. Not met.

The best figure is 80.6 ps at tt (attempt 3), twice the target. Every attempt was put back: none meets the target, and each gives the latch less time and widens the band of late pulses. Meeting the target needs dqdly with about two stages fewer and a latch that resolves in a few tens of ps at ss, which none of the latch changes tried so far gives (gate-crossed.md).
