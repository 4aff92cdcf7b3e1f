# dline: code-0 delay

The first delay line took 756 ps from in to out at code 0 at tt (971 ps at ss, 608 ps at ff). Reads are edge-aligned with a static preamble, so DQ passes a linear delay about as long as the whole strobe path at code 0, and the delay line was most of that path. We cut its code-0 delay to 391 ps at tt while the span, step and monotone rows still hold.

## Cause

At tt the old line spent 32 ps in the input inverter, 575 ps in fourteen loaded stages (41 ps each) and 149 ps in the output pair. A loaded stage at code 0 costs an inverter driving its own copy, 24.7 ps at tt for a 5.6/2.4 stage in this kit, plus the load of its switched-out units and its wire. The PMOS plate ties alone cost 81 ps: the same fourteen stages gave 675 ps with the plates switched to the idle rail instead.

The stage count cannot simply follow the span. Each node must settle within a 500 ps half period at ss at the top code, or the first pulse of a burst shrinks from node to node and is lost. Test chains at ss gave:

| loaded stages | units a node | unit side | first pulse at the top code |
|---|---|---|---|
| 6 | 7 | 3 um | passes, first edge 67 ps late |
| 6 | 7 | 3.15 um | lost |
| 6 | 8 | 2 um | lost |
| 8 | 6 | 2 to 3.6 um | passes, first edge 42 to 62 ps late |
| 8 | 7 | 3 um | lost |

Six stages therefore give at most about 400 ps of span at ff, and eight give the 440 ps target with a little margin.

## Fix

- Each plate is switched to the rail at which its node idles, so no tie hangs on the node (see dline-floating-plate.md). About 80 ps less.
- Eight loaded stages with six units each instead of fourteen with five. About 35 ps a stage at tt.
- in drives I1 directly, about 33 ps less. The in load rises from 5.2 to 8.9 fF.
- I6 to I8 taper up to 3.33 times the middle stages, with their units scaled, so that n8 drives a large Is. A test chain gave 406 ps with the taper and 428 ps without.
- The chain and Is invert the strobe, so out is taken from the transmission-gate branch and one Is suffices. A second Is stage cost 19 ps in a test.
- Switches of 1.25 um (NMOS) and 2.7 um (PMOS) on the middle stages. Switches 30% wider cost 16 ps more at code 0 and barely changed the duty error.

Two further levers were tried and not used:

- Smaller MIM units with weaker stages. In 8-stage test chains with 16 units the code-0 delay at tt was 526, 445 and 435 ps for 1.4, 2 and 3 um units (stages scaled with the unit), and the ss/ff span ratio was 2.47, 2.28 and 2.13. The wire and the fixed loads do not shrink with the unit, and the perimeter capacitance, which swings from 0.03 to 0.35 fF/um between the cap corners against 1.78 to 2.23 fF/um2 for the area, takes a larger share of a small unit. A larger ratio needs more units for the same ss step. The kit DRC minimum is 1.0 um (capm.1 in the klayout and magic decks), and we use 2.05 to 3.6 um.
- Low-threshold NMOS in the stages. It saved 8 ps at tt but raised the duty error at the top code at ss to 54 ps. The low-threshold PMOS has a 0.35 um minimum length and is slower than the standard one (39 ps against 25 ps for an inverter into its copy at tt).

## Figures

Delay bench on the schematic, before (70 units, fourteen stages) and after (48 units, eight stages).

| figure | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| code0_ps | 756 | 971 | 608 | 391 | 496 | 315 |
| span_ps | 857 | 1272 | 559 | 661 | 929 | 448 |
| step_max_ps | 14.1 | 19.6 | 9.9 | 17.0 | 22.9 | 12.0 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| dcd_max_ps | 4.3 | 3.9 | 5.7 | 11.1 | 11.0 | 11.1 |
| skew_max_ps | 1.9 | 2.5 | 1.3 | 1.9 | 2.9 | 2.6 |
| first_edge_max_ps | 1.3 | 29.8 | 0.4 | 6.3 | 61.7 | 0.3 |
| tau_max_ps | 89 | 123 | 68 | 104 | 144 | 79 |
| edge_max_ps | 56 | 74 | 47 | 50 | 64 | 42 |

From in to out the line is now ten inverters and a transmission gate, and about 300 ps at tt would need six loaded stages, which cannot hold 440 ps of span at ff. The duty error rose from about 5 to 11 ps, because the top codes at ss now run closer to the settling limit and amplify the imbalance of I1 and Is (see dline-duty-drift.md).
