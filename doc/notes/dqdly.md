# dqdly

dqdly delays the DQ bit by about as much as the strobe path takes, so that the first rising strobe edge after the static preamble samples bit 0. It is a chain of fifteen identical PMOS-input differential stages of DQ against ref, each with a gain of about 1, followed directly by the sampler pair.

## Ports

| port | direction | function |
|---|---|---|
| dq | in | DQ pad, 0 to vddq data centred on ref |
| ref | in | vref (vddq/2), sees one MOS gate and the cal switch junction |
| cal | in | 1.8 V logic, high ties dq to ref for offset calibration |
| outp, outn | out | differential output, outp - outn = gain x (dq - ref), to sampler_pair inp, inn |
| vdd, vss | supply | 1.8 V core |

## Design

Each stage is a PMOS pair (W=36, L=0.15, six fingers) on a 225 uA tail. The load of each side is a res_high_po_1p41 of L=0.9 um in series with an NMOS of W=2.5 whose gate is at vdd, so it sits deep in triode. The output common mode is only I x R, about 90 mV, which suits the PMOS inputs of the next stage and of the samplers.

The load mix was chosen for tracking. In a scratch run a triode load alone slowed 1.6x at ss and sped up to 0.64x at ff, a poly load alone moves about 1.15x and 0.85x, and an FO4 inverter chain with MIM loads moves 1.36x and 0.76x. The poly head plus triode load gives 1.31x and 0.77x. The same mix also holds the stage gain within 2 % over the corners, because the poly part of the load tracks the poly resistor that sets the bias current.

The bias is a PMOS mirror master (W=2, L=0.5) with a res_xhigh_po_0p35 of L=0.8 um to vss, about 45 uA at tt, mirrored 1:5 into every tail. The cal switch is a minimum-length NMOS (W=1) from dq to ref. The pad is not driven during calibration, so the switch carries no DC current, and ref sees only its junction besides the first stage gate.

Stage widths and currents are 1.25x what the internal stages alone need, because the last stage drives the two sampler input pairs (about 46 fF per input with one sampler evaluating) and must still reach 2.5 GHz at ss.

## Results

From the dqdly bench, runs `signoff sim signoff/aargate.toml dqdly --corner tt|ss|ff` of 2026-12-20 (schematic with wire estimates, loaded by sampler_pair with its clocks running). Delays are the mean over 26 edges of 64 PRBS7 bits at 2 Gb/s from a 48 ohm source with 50 ps edges and 200 fF of pad.

| figure | tt | ss | ff |
|---|---|---|---|
| gain at 1 MHz | 0.886 | 1.305 | 0.787 |
| gain of one stage | 0.993 | 1.019 | 0.985 |
| bandwidth, whole chain (GHz) | 0.95 | 0.69 | 1.33 |
| bandwidth, inner stage (GHz) | 4.65 | 3.39 | 6.37 |
| bandwidth, last stage into the samplers (GHz) | 3.62 | 2.62 | 4.91 |
| delay dq to outp/outn (ps) | 677 | 884 | 516 |
| delay spread over the pattern (ps) | 670 to 684 | 873 to 894 | 512 to 521 |
| delay per stage, stage 3 to 4 (ps) | 44.4 | 58.3 | 33.8 |
| output common mode (mV) | 87 | 104 | 84 |
| supply current (uA) | 3101 | 2850 | 3708 |
| dq input capacitance at 100 MHz (fF) | 32.1 | 31.0 | 32.8 |
| offset with cal high (mV) | below 0.001 | below 0.001 | below 0.001 |
| eye at the sampler inputs, bits read at centre plus delay (mV) | 110.4 | 117.6 | 115.1 |

The delay scales 1.31x at ss and 0.77x at ff against tt, where FO4 inverters with MIM loads scale 1.36x and 0.76x. The strobe path at code 0 (strx, gate and dline at code 0, about 695 ps at tt from their own benches) scales 1.27x at ss and 0.79x at ff, so the chain follows it to within a few percent and the relative insertion moves by some tens of ps between corners. The stage count sets the final insertion, at 44 ps a stage at tt; see dqdly-stage-count for why it is fifteen.

## Limits and open points

- The offset with cal high is the systematic part only. A 20-seed mismatch run of the chain alone (scratch deck, tt) gave 11 mV sigma referred to dq, of which about 8 mV comes from the short poly loads. With the sampler this uses about a third of the +-45 mV trim range at 3 sigma.
- The stages limit for the full 0.4 V swing. The output reaches about +-90 mV differential at tt, not +-190 mV, so the read voltage budget must use the compressed eye (see dqdly-swing).
- The relative insertion itself is measured only in the lane.
- At the crossed corners the chain gain runs from 0.10 to 1.84 and the eye from 24 to 172 mV, and the passives move the insertion (dqdly-gain-corners, dqdly-insertion-passives).
