# demux: read words and gated edge count

The demux turns the two sampler outputs into 8-bit words at 250 MHz and counts the gated strobe edges. It is a schematic of kit transistors only (xschem/demux.sch, 566 MOSFETs and 40 wire loads), built from static master-slave flops with transmission gates and clocked keepers. Every node that holds data is static, so the words and the count stay put for as long as ck stays low after a burst.

## Design

ck first passes a write delay of fourteen inverters (eleven of them at L=0.18) to dly_out. The delay places every capture well inside the window in which a sampler output is valid, which runs from the resolve time after its own edge to the resolve time after the next edge of the same kind. Two clock pairs of equal depth leave dly_out:

- ckd_n and ckd_p clock the R chain, four flops that shift dr on each delayed rising edge.
- fck_p and fck_n clock the F chain, four flops that shift df on each delayed falling edge, and the first stage of the edge counter.

After the fourth delayed falling edge of a group, r3, f3, r2, f2, r1, f1, r0 and f0 hold bits 0 to 7 of the word. The word register (eight flops) takes them on the rising edge of wck_p.

The word clock is made from the F clock itself. wsrc is fck_n delayed by three inverters, and wck_n is the NAND of wsrc and en. en comes from a Johnson count of the delayed rising edges (flops j0, j1 and en) and is high only after the 4th, 8th, ... rising edge. Those three flops are clocked by wsrc_b, so en only changes while wsrc is low and the gate cannot glitch. wck_p therefore rises once per word, about 410 ps (tt) after the F chain has taken the 4th falling edge and well before the R chain shifts again on the next rising edge. The last word of a burst is written by the delayed copy of its own last falling edge, so it needs no later strobe edge and no done signal.

wclk is wck_p through four inverters (three at L=0.35), so it rises after the word outputs have settled. During a burst wclk is high for about 500 ps per word. After a complete burst it stays high until the next burst's first delayed rising edge or until rstn is asserted, and neither of these makes a rising edge.

edges0 is the delayed ck level, and edges1 to edges6 are a ripple counter of the delayed falling edges. The counter and the three word-phase flops have an asynchronous clear (NAND and NOR in their loops). rstn is buffered inside the cell (rst and rstn_i), so the controller sees a single gate.

## Ports

| port | direction | function | load it presents |
|---|---|---|---|
| dr | in | sampler R output, decided at ck rising edges | 7.0 fF |
| df | in | sampler F output, decided at ck falling edges | 6.4 fF |
| ck | in | gated, delayed read strobe | 3.1 fF |
| rstn | in | active-low asynchronous clear of the counter and the word phase | 4.7 fF |
| word0 to word7 | out | bit 8k+j of the burst in word j of word k | |
| wclk | out | rises once per word, after word0 to word7 are valid | |
| edges0 to edges6 | out | gated ck edges since rstn was released, edges0 the LSB | |
| vdd, vss | supply | 1.8 V core | |

The input figures are the charge drawn over the first rising edge divided by the swing (tt, bench demux). They include the 1.5 to 3 fF wire estimates inside the cell. dr and df see a flop whose master is open. Every output is driven by a 0.64/1.28 um inverter.

## Results

Bench demux drives exactly 64 gated edges (32 cycles of 1 ns, 50 ps edges through 50 ohm, static low before and after), 64 bits of PRBS7 on dr and df through 200 ohm changing 300 ps after each ck edge, and loads every output with a kit inverter of about 5 fF and 10 fF of wire. It compares every word bit with the bit sent at its index, at each wclk rise and once more at the end of the run. Schematic with junction areas and estimated wire loads.

| figure | tt | ss | ff | ss, 350 ps resolve |
|---|---|---|---|---|
| words | 8 | 8 | 8 | 8 |
| edges | 64 | 64 | 64 | 64 |
| word_errors | 0 | 0 | 0 | 0 |
| write_delay_rise_ps (ck rise to ckd_p) | 682 | 899 | 522 | 899 |
| write_delay_fall_ps (ck fall to fck_n) | 692 | 916 | 534 | 917 |
| word_clock_delay_ps (last ck fall to wck_p) | 1102 | 1450 | 860 | 1450 |
| last_word_delay_ps (last ck fall to wclk) | 1460 | 1921 | 1141 | 1921 |
| edges_settle_ps | 2330 | 3090 | 1770 | 3090 |
| capture_setup_ps | 156 | 186 | 130 | 186 |
| capture_hold_ps | 190 | 102 | 251 | 102 |
| word_setup_ps (word outputs to wclk) | 165 | 206 | 130 | 206 |
| word_hold_ps | 3811 | 3751 | 3850 | 3751 |
| ck_cin_ff | 3.10 | 3.11 | 3.11 | 3.11 |

capture_setup and capture_hold bound the window in which the word register takes the chains: from the last chain flop crossing to the fall of wck_n, and from the rise of wck_p to the next chain flop crossing. The smallest margin in the cell is capture_hold at ss, which is set by the R chain shifting on the next rising edge. A duty-cycle error of the strobe that shortens the low half comes straight off it.

The resolve time of the bench sources was swept with `--at tres=...` to find the window that the write delay leaves for the samplers:

| corner | resolve times with no error | first failing resolve time |
|---|---|---|
| ff | 300, 400 ps | 450 ps (20 errors) |
| ss | 50, 300, 350, 650 ps | 750 ps (10 errors) |

The write delay is about 680 ps at tt rather than 450 ps, so that at ff the captures still clear a 300 ps resolve time by about 100 ps.

A copy of the bench was also run once at tt with a 5-cycle burst and a 2 ns rstn pulse ahead of the 64-edge burst (a scratch deck, not in the repository). The count read 10 before the pulse, 0 after it and 64 after the burst, wclk did not rise on the pulse, and the 8 words of the burst had no error.

## Running

    make build/xschem/demux.spice
    signoff sim signoff/aargate.toml demux --corner tt
    signoff sim signoff/aargate.toml demux --corner ss --at tres=350p

A run takes 65 to 90 s. Every figure is printed only when all the crossings that it needs were found in the same run.

## Open points

- The plan listed a done input on the demux. The cell has none, because the word clock comes from the delayed last falling edge itself and rstn clears the dividers between reads. The lane decks already instantiate the cell with the port list above.
- The bench uses the same 300 ps resolve time at every corner. The sampler's own resolve times per corner should be checked against the window in the table above.
- A burst that is not a whole number of words leaves its last partial word unwritten, and rstn discards it. Training reads judge the edge count only, so this is intended.
- Mismatch was not simulated.
