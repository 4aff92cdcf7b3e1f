# Logic through the stock flow

The controller logic (rtl/, top aargate_ctrl) is taken through the kit's stock OpenROAD-flow-scripts flow on
sky130hd, from RTL to a routed and extracted layout. flow/flow.py runs the flow with flow/config.mk and
flow/constraint.sdc, reads its reports, runs the logic's reset test on the routed netlist and prints the figures
of the rows flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_derate,
with the slow and fast views timed in the same run. It is the bench `flow` of signoff/aargate.toml, listed first
so that sign-off starts it ahead of the others.

    make flow                                        # python3 -m flow.flow, into build/flow
    signoff sim signoff/aargate.toml flow --corner tt

## Flow

The script calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` for the final report of the stock flow,
with TMPDIR=/tmp (yosys's abc hangs under a long TMPDIR without a terminal) and the whole work tree (WORK_HOME)
inside its run folder, build/flow or the folder that signoff gives the bench. Every run starts from an empty work
tree. The flow stops after its final report and routed netlist. It draws no GDS, and its LVS step, which fails as
installed, is not used.

| step | settings and reasons |
|---|---|
| synthesis | yosys with read_slang; abc maps against the slow view with a 5.5 ns target; no adder map, because the kit's ripple adders were the slowest paths (doc/notes/flow-synthesis-structure.md) |
| floorplan | 45% core utilisation, square, so that the buffers of repair find free sites (doc/notes/flow-route-congestion.md); abc's buffer chains are removed and the nets buffered afresh after placement |
| placement | density 0.55 and timing-driven; one site of padding on each side of every cell in detailed placement; routability-driven global placement and the placement optimiser off for CPU time; port buffers are buf_2 |
| clock tree | stock tree; the constraints are read again for port budgets from the tree's mean arrival, then every failing endpoint is repaired for setup (with last gasp) and hold at both views on placement parasitics (flow/cts_budgets.tcl) |
| global route | met1 keeps half of its tracks and met2 70% for the detailed router (flow/fastroute.tcl); repair_design, then repair_timing with last gasp on the worst 10% of the failing endpoints and on hold with a 50 ps margin, then the antenna repair (flow/grt_repair.tcl) |
| detailed route, fill, final report | stock; metrics at the final report only; per-corner and derate reports added (flow/final_report.tcl) |

Both repairs are our own scripts, so that the resizer runs on one thread: with more it spends far more CPU time
for little gain (doc/notes/flow-repair-cpu.md). The cell padding and the layer adjustments were added together.
With them the detailed router's pin access took 4.5 CPU min instead of 15 and its first iteration left 4,751
violations instead of 9,086 (runs 3 and 4 below, on two versions of the logic).

## Threads

The flow gets NUM_CORES threads, every core that the script's process may use (its CPU affinity) unless NUM_CORES
is set in the environment. In CI the bench therefore runs on every core of the machine, 8 threads on the current
one. signoff starts a bench with OMP_NUM_THREADS=1, which the script raises to the same count for the flow's tools.
Pin access and the detailed router use every thread; the resizer uses one.

## Timing views

Every timing step reads two Liberty views of sky130_fd_sc_hd (CORNERS = slow fast):

| corner | view | reason |
|---|---|---|
| slow | ss_100C_1v60 | the kit has no 125 C view; 100 C is the hottest, and its 1.60 V lies below our 1.71 V low supply |
| fast | ff_n40C_1v95 | the fastest view, for hold |

The constraint file derates every cell and net delay by 5% early and late (`set_timing_derate -early 0.95` and
`-late 1.05`), so repair works against the derated paths.

## Clocks and constraints

| clock | port | period | relation |
|---|---|---|---|
| clk | clk | 8 ns | one source with clk2x, rising edges together |
| clk2x | clk2x | 4 ns | timed with clk |
| wclk | wclk | 4 ns | the slices' burst clock, with no phase to the others; writes the read buffer only |

Every exception carries its reason in the constraint file:

| paths | constraint | reason |
|---|---|---|
| clk to clk2x | multicycle 2 for setup (-end), 1 for hold | the gearbox's clk2x flip-flops load from clk only at the clk2x edges shared with clk, through an enable (aligned) that compares the clk2x phase with a clk flip-flop that is static once the clocks run |
| phase_seen to aligned | multicycle 1 for setup, 0 for hold | aligned loads at every clk2x edge, so this one clk to clk2x path keeps its half cycle |
| wclk to clk | max delay 8 ns, data path only, no hold | the read buffer's words are read, or offered on host_rdata, at least two clk edges after the pointer that counts them reaches gray_first |
| wclk to gray_first | max delay 4 ns, data path only, no hold | the Gray write pointer's bits stay within one wclk period of each other |
| clk to wclk | max delay 4 ns, data path only, no hold | the only path is the buffer's write-side reset, released while wclk idles |
| rst_n | max delay 4 ns, no hold | asserted at any time, released through reset_sync in each clock |

| ports | constraint | reason |
|---|---|---|
| reg_*, host_* inputs | 2.0 ns max, 0.5 ns min after clk | the host's flops on the same tree: clock-to-output and wire at the slow view |
| reg_rdata, host outputs, mem_read, mem_write | 1.0 ns max, 0 ns min before clk | setup and wire at the host's flops; host_rdata and host_rvalid come through the buffer's read mux and the DBI decode, every other output leaves a flop |
| w, g, oe_dq, oe_dqs | 1.0 ns max, -0.1 ns min before clk2x | setup and route at the slices' serialisers and enable retimers, which take them at the next clk2x edge, 0.1 ns hold |
| word | 3.0 ns max, 2.0 ns min after wclk at the port | the demux sets a word about 1.45 ns ahead of wclk and holds it until the next, 4 ns later |
| sel, trim_r, trim_f, cal, slice_rstn | max delay 8 ns, no hold | change only between bursts, many clk cycles before the next read |
| edges, lvl | max delay 4 ns, no hold | settle after a read and are taken through bit_sync after the settle count |

The host and slice budgets count from the mean clock arrival at our registers once the tree is built (the
sign-off helper at_mean_arrival), since the partners' flops sit on trees like ours. The word budget counts from
wclk at the port, because the demux launches the word against that pin. No clock group or false path stands
between wclk and clk, because either would drop the bounds (doc/notes/flow-clock-groups.md).

OpenSTA's check_setup lists the eight first-stage flip-flops of bit_sync as unconstrained endpoints, because edges
and lvl carry no clock. report_checks times them under their 4 ns bound.

## Figures

| figure | how it is read |
|---|---|
| route_violations | markers in the detailed router's report (5_route_drc.rpt), which must equal its own count in the route metrics |
| setup_slack_slow_ns and the other three slacks | the least slack of the worst path of every path group, reported at each view on the routed, extracted design (6_corner_slack.rpt); the worst of the two views must equal the final metrics' worst slack |
| derate_pct | the worst register-to-register path, timed with the derate and again through the same pins without it (6_derate.rpt): late at the slow view, early at the fast view, the lesser of the two in percent of the data path delay |
| cells, area_um2, core_area_um2, utilisation_pct | final metrics, tap cells left out (the final metrics hold no fill cells) |
| cpu_s, cpu_min | CPU time of the flow's processes (getrusage of the children) |
| cpu_STAGE_s | CPU time of each stage, from the time line that ends each stage's log |
| threads, flow_wall_s, wall_s | NUM_CORES, and the wall time of the flow and of the whole bench |
| reset_unknowns_routed | the reset test (benches/sv/reset_test.sv) in Icarus on 6_final.v with the kit's cell models, flip-flops switching 0.1 ns after their clock (doc/notes/flow-routed-reset-unit-delay.md) |

The reset test reads two signals inside the logic, burst_busy and step. On the routed netlist they are wires
added to a copy of it: step from the sequencer's state flip-flops and burst_busy as any bit set of the burst
engine's state flip-flops, which all reset to 0 in its idle state. A missing or unreadable report or stage log, a
route or metrics file that disagrees, a test that cannot run or an unknown output stops the bench with a non-zero
exit.

## Results

The figures below come from one bench run, `NUM_CORES=4 signoff sim signoff/aargate.toml flow --corner tt --out
/tmp/flow_bench`, on the logic of 37b24cc with the settings of this page. It ran with 4 threads on this machine
while other work shared it. CI runs the bench with every core of its machine, and its figures are not part of
this page.

| figure | value | row |
|---|---|---|
| cells (taps left out) | 10,446 | |
| cell area | 110,481 um2 | |
| core area, utilisation | 218,020 um2, 50.7% | |
| setup slack, slow | +0.055 ns | flow_setup_slow, met |
| hold slack, slow | +0.255 ns | flow_hold_slow, met |
| setup slack, fast | +0.965 ns | flow_setup_fast, met |
| hold slack, fast | +0.088 ns | flow_hold_fast, met |
| derate on one path | 5.000% late at slow, 5.000% early at fast | flow_derate, met |
| routing violations | 0 | flow_violations, met |
| reset test on the routed netlist | 0 unknown output bits | |
| CPU time | 4,580 s (76.3 min) | budget 90 min |
| wall time | 25.3 min for the flow, 25.4 min for the bench | |

| stage | CPU time |
|---|---|
| synthesis | 57 s |
| floorplan | 13 s |
| placement, timing-driven | 122 s |
| clock tree and its repair | 27 s |
| global route: pin access, routing, repair, antennas | 407 s |
| detailed route: pin access, eight iterations to 0 violations (4,683 after the first), antenna repair and a re-route of four iterations | 3,856 s |
| fill | 5 s |
| final report | 65 s |

The worst setup path at the slow view runs from the reg_addr port, 2.0 ns into the cycle, to registers.reg_rdata.
The worst paths of the other groups have 0.45 ns (clk2x), 0.53 ns (wclk) and 2.20 ns (the word memory into clk)
to spare.

The settings were found over six earlier runs with 4 threads, on three earlier versions of the logic:

| run | logic | change | outcome |
|---|---|---|---|
| 1 | 898482a | 55% utilisation, density 0.65, repair after global routing only | stopped in that repair, which had gone from -6.62 to -2.15 ns in 7.7 min and held there (doc/notes/flow-repair-cpu.md) |
| 2 | 898482a | every endpoint repaired after the tree, 4 threads | global routing stopped with GRT-0232 after its repair (doc/notes/flow-route-congestion.md) |
| 3 | 898482a | 45%, density 0.55, repairs on one thread | the detailed router took 15 CPU min for pin access and 20, 16.5 and 15 for its first three iterations, left with 9,086, 6,036 and 5,577 violations; stopped |
| 4 | 4b3caf7 | a site of padding, met1 and met2 adjustments | 0 violations; setup -0.336 and +0.952 ns, hold +0.284 and +0.089 ns (slow, fast); 10,557 cells at 52.7%; 70.0 CPU min, 24.8 min |
| 5 | 4b3caf7 | timing-driven placement, last gasp | 0 violations; setup -0.113 and +0.958 ns, hold +0.280 and +0.078 ns; 10,907 cells at 51.9%; 83.9 CPU min, 28.2 min |
| 6 | 4d12c4c | the settings of this page, as a bench run | 0 violations; setup -0.980 and +0.966 ns, hold +0.290 and +0.078 ns; 10,588 cells at 51.2%; 71.0 CPU min, 24.4 min |

## Open items

- Setup at the slow view is met by 55 ps on the register read from reg_addr (doc/notes/flow-setup-structural.md).
  A change to the logic or to the tree can take it back below zero.
- The CPU time was measured with 4 threads. CI gives the bench 8, and the steps that use every thread (pin access
  and the detailed router, 3,856 s here) may take more CPU time for the same work with more threads.
