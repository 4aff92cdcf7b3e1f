# strx at ss and -40 C

## What was seen

At ss, 1.71 V and -40 C (res and cap high) the strx bench gave 520 ps on the rising edge and 420 ps on the falling edge, a duty-cycle error of 100 ps, against 197 ps and 196 ps at ss and 125 C (the crossed table, made before the gate gained its lvl flop, read 460 ps and 92 ps). In a scratch copy of the bench that printed the swings over the burst, out peaked at only 1.56 V and amp_a swung from 0.62 V to 1.18 V (0.07 V to 1.21 V at ss and 125 C). The idle was unharmed: 126 mV of idle difference, out high, settled in 18.3 ns.

## Cause

Each amplifier stacks the self-biased tail PMOS, the input PMOS and the NMOS mirror diode from vdd, and the tail's gate drive is vdd less the diode's Vgs. Cold slow devices raise both thresholds. With the inputs at 0.2 V and no differential, a scratch operating point at ss and -40 C gave the tail PMOS a |Vth| of 0.95 V against a |Vgs| of 0.95 V, and the mirror diode a Vth of 0.81 V against a Vgs of 0.76 V. The tail sits at its threshold and the mirror below it, and strx draws 51 uA where it draws 500 uA at tt. The off-side input device is never quite off, the mirror NMOS that pulls amp_a down is near its threshold, and amp_a no longer swings far below the inverter threshold, so out moves slowly and unevenly.

The fix has to make room between Vgs of the mirror and Vsg of the tail. Low-threshold devices do that without giving up the self-bias.

## Attempts

The row is met when strx at ss and -40 C keeps within the 10 ps of duty-cycle error that the timing budget gives it (design review R7), and takes no longer than at the locked ss corner, so that it no longer moves the cold insertion by itself. Runs are `signoff sim benches/crossed.toml strx --corner ss_cold` and `signoff sim signoff/aargate.toml strx --corner tt|ss|ff`, on the schematic, with the gate and its lvl flop as the load. Delays are rise / fall.

1. Low-threshold mirror NMOS (nfet_01v8_lvt, same size), made earlier in a scratch copy of the cell, with the gate before its lvl flop, and recorded here before. 380 / 319 ps at ss and -40 C, a 61 ps duty error. The locked corners became 12 to 18 ps faster (131, 175 and 98 ps at tt, ss and ff). The mirror alone lowers the tail gate by only about 35 mV at the cold corner, so the tail stays starved. Not kept.
2. Low-threshold tail PMOS (pfet_01v8_lvt, W=28 in 4 fingers, L=0.35, the kit's shortest for that device), regular mirror. 199.4 / 183.2 ps at ss and -40 C, a 16.2 ps duty error. tt 141.5 / 137.4 ps (4.0), ss 193.6 / 194.5 ps (-0.9), ff 108.2 / 102.2 ps (6.0). The delay is cured, but the duty error is over the 10 ps share. Not kept.
3. Low-threshold tail and mirror: tail pfet_01v8_lvt W=16 L=0.35 in 4 fingers, mirror nfet_01v8_lvt 3/0.15, and the path A pull-up MPA widened from 4.5 to 5 um to centre rise against fall over the corners. 185.9 / 179.5 ps at ss and -40 C, a 6.4 ps duty error. The scratch operating point above now leaves the tail 0.31 V and the mirror 0.14 V of overdrive at the cold corner. Kept, figures below.

With both devices low-threshold, the tail width sets the current more than the delay. With MPA still at 4.5 um, W=28 drew the most and gave 175 / 166 ps cold, W=16 gave about the cold delay of the ss corner, and W=8 left a 10.5 ps duty error cold (scratch runs at ss and -40 C and at tt).

## Figures of the kept circuit

Runs as above, schematic. The supply current is the mean vdd current of strx alone from 8 to 23 ns of the burst, from a scratch copy of the strx bench with a zero-volt source in its supply.

| corner | delay rise / fall (ps) | duty-cycle error (ps) | before the change (ps) |
|---|---|---|---|
| tt | 132.3 / 134.8 | -2.5 | 153.0 / 149.4, 3.6 |
| ss | 180.8 / 185.2 | -4.4 | 197.5 / 196.3, 1.2 |
| ff | 99.4 / 102.1 | -2.7 | 114.3 / 111.8, 2.5 |
| ss_cold | 185.9 / 179.5 | 6.4 | 519.8 / 419.7, 100.1 |
| ff_hot_low | 133.5 / 135.6 | -2.2 | 137.7 / 146.0, -8.3 |
| ss_rc_low | 179.5 / 184.4 | -4.8 | 196.1 / 195.4, 0.8 |
| ff_rc_high | 100.0 / 102.6 | -2.6 | 114.9 / 112.3, 2.6 |

The receiver is now 15 to 20 ps faster at the locked corners, and the delay spread over all seven corners has shrunk from 100 to 520 ps to 99 to 186 ps. The idle difference, out during idle and the settling time did not move. It draws 784 uA at tt in the burst, against 436 uA before.

The strobe bench holds its rows at tt, ss and ff with the kept circuit: no edge through the gate in either idle window, noise peaks of 71.0, 70.9 and 71.1 mV at the pins, 16 burst edges in each read (`signoff sim signoff/aargate.toml strobe --corner tt|ss|ff`).

Because the strobe path is now shorter, the relative insertion falls by about as much, and the model bench was rerun on the kept circuit (`signoff sim signoff/aargate.toml model --corner tt|ff`, extracted sampler). Every row holds. The figures before the change are the project's last runs of the same bench.

| figure | tt | ff | tt, ff before |
|---|---|---|---|
| arrivals trained | 81 | 81 | 81, 81 |
| gate margin, least (ps) | 627.7 | 597.4 | 648.4, 612.4 |
| centring error, largest (ps) | 23.8 | 20.0 | 35.3, 35.1 |
| false and missed alarms | 0, 0 | 0, 0 | 0, 0 |
| read margin at 1e-12, estimate (UI) | 0.813 | 0.850 | 0.796, 0.836 |

The centring pass run still starts at code 0 (centring_at_end 161 of 162 bring-ups at tt), but the cut is shorter, so the centring error fell.
