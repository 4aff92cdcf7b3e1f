# strx at ss and -40 C

## What was seen

At ss, 1.71 V and -40 C (res and cap high) the strx bench gives 507 ps on the rising edge and 414 ps on the falling edge, a duty-cycle error of 92 ps, against 193 ps and 192 ps at ss and 125 C. In a scratch copy of the bench that prints the swings over the burst, out peaks at only 1.56 V and amp_a swings from 0.62 V to 1.18 V (0.07 V to 1.21 V at ss and 125 C). The idle is unharmed: 126 mV of idle difference, out high, settled in 18.3 ns.

## Cause

Each amplifier stacks the self-biased tail PMOS, the input PMOS and the NMOS mirror diode from vdd, and the tail's gate drive is vdd less the diode's Vgs. Cold slow devices raise both thresholds. The model gives 0.85 V for the 8 um input PMOS and 0.81 V for the 3 um mirror NMOS at ss and -40 C, against 0.50 V and 0.68 V at ss and 125 C (scratch operating point at |Vgs| 0.9 V and |Vds| at vdd). With 1.71 V the tail is left with about 0.1 V of overdrive. The off-side input device is never quite off, the mirror NMOS that pulls amp_a down is near its threshold, and amp_a no longer swings far below the inverter threshold, so out moves slowly and unevenly.

## What was tried

Low-threshold mirror NMOS (nfet_01v8_lvt, same size) in a scratch copy of the cell gave 380 ps and 319 ps at ss and -40 C, still a 61 ps duty error, and made the locked corners 12 to 18 ps faster (131, 175 and 98 ps at tt, ss and ff). The relative insertion moves by as much, which would leave the ff insertion about 4 ps above the +20 ps that its short delay span needs. It does not cure the cold corner and was not kept.

## Fix

None yet. The receiver needs a bias that leaves headroom when vdd is close to Vtn + |Vtp|, for example a tail that does not take its gate from the mirror diode. Until then the strobe path at ss and -40 C is about 270 ps longer than at ss and 125 C, which puts the relative insertion far outside -100 to +50 ps (crossed_corners).
