# Logic through the stock flow

The controller logic (rtl/, top aargate_ctrl, every module of the Makefile's RTL_MODULES) is taken through the
kit's stock OpenROAD-flow-scripts flow on sky130hd, from RTL to a routed and extracted layout. flow/flow.py runs
the flow with flow/config.mk and flow/constraint.sdc, reads its reports, runs the logic's reset test on the routed
netlist and prints the figures of the rows flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast,
flow_hold_fast and flow_derate, with the slow and fast views timed in the same run.

    make flow        # python3 -m flow.flow, into build/flow

The logic takes several CPU hours through the flow (doc/notes/flow-cpu.md), against the 15 minutes that CI has
for it, so the script is not a bench of signoff/aargate.toml and CI does not run it. The six rows stand in
signoff/pending.

## Flow

The script calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` for the final report of the stock flow,
with TMPDIR=/tmp (yosys's abc hangs under a long TMPDIR without a terminal), NUM_CORES from nproc and the whole
work tree (WORK_HOME) inside its run folder (build/flow, or the folder that signoff gives a bench). The flow stops after its final report and routed netlist. It
draws no GDS, and its LVS step, which fails as installed, is not used.

| step | settings and reasons |
|---|---|
| synthesis | yosys with read_slang; abc maps against the slow view with a 5.5 ns target; no adder map, because the kit's ripple adders were the slowest paths (doc/notes/flow-synthesis-structure.md) |
| floorplan | 55% core utilisation, square; abc's buffer chains are removed and the nets buffered afresh after placement |
| placement | density 0.65; timing- and routability-driven global placement and the placement optimiser off for CPU time; port buffers are buf_2 |
| clock tree | stock; no repair; the constraints are read again for port budgets from the tree's mean arrival (flow/cts_budgets.tcl) |
| global route | repair_design, then repair_timing for setup and hold at both views, 10% of the failing endpoints, hold margin 50 ps |
| detailed route, fill, final report | stock; metrics at the final report only; per-corner and derate reports added (flow/final_report.tcl) |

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
| clk | clk | 8 ns | from the same source as clk2x, rising edges together |
| clk2x | clk2x | 4 ns | timed with clk |
| wclk | wclk | 4 ns | the slices' word clock, a burst clock with no edges between reads; writes the read FIFO only |

| ports | constraint | reason |
|---|---|---|
| reg_*, host_* inputs | 2.0 ns max, 0.5 ns min after clk | the host's flops on the same tree: clock-to-output and wire at the slow view |
| host outputs, reg_rdata, mem_read, mem_write | 1.0 ns max, 0 ns min before clk | setup and wire at the host's flops |
| w, g, oe_dq, oe_dqs | 1.0 ns max, -0.1 ns min before clk2x | setup and route at the slices' serialisers, 0.1 ns hold |
| word | 3.0 ns max, 2.0 ns min after wclk at the port | the demux sets a word about 1.45 ns ahead of wclk and holds it until the next, 4 ns later |
| sel, trim_r, trim_f, cal, slice_rstn | max delay 8 ns, no hold | change only between bursts, many clk cycles before the next read |
| edges, lvl | max delay 4 ns, no hold | settle after a read and are taken through bit_sync after the settle count |
| rst_n | max delay 4 ns, no hold | asserted at any time, released through reset_sync in each clock |

The host and slice budgets count from the mean clock arrival at our registers once the tree is built (the
sign-off helper at_mean_arrival), since the partners' flops sit on trees like ours. The word budget counts from
wclk at the port, because the demux launches the word against that pin.

Every path between wclk and clk or clk2x crosses the read FIFO: the Gray pointers, the words read in clk2x and the
write side's reset. Each direction is bounded to one clk2x period of data path (`set_max_delay 4.0
-ignore_clock_latency`) with hold removed. A clock group would have removed the bound as well
(doc/notes/flow-clock-groups.md).

## Figures

| figure | how it is read |
|---|---|
| route_violations | markers in the detailed router's report (5_route_drc.rpt), which must equal its own count in the route metrics |
| setup_slack_slow_ns and the other three slacks | the least slack of the worst path of every path group, reported at each view on the routed, extracted design (6_corner_slack.rpt); the worst of the two views must equal the final metrics' worst slack |
| derate_pct | the worst register-to-register path, timed with the derate and again through the same pins without it (6_derate.rpt): late at the slow view, early at the fast view, the lesser of the two in percent of the data path delay |
| cells, area_um2, core_area_um2, utilisation_pct | final metrics, tap cells left out (the final metrics hold no fill cells) |
| cpu_s | CPU time of the flow's processes (getrusage of the children) |
| reset_unknowns_routed | the reset test (benches/sv/reset_test.sv) in Icarus on 6_final.v with the kit's cell models, flip-flops switching 0.1 ns after their clock |

The reset test reads two signals inside the logic, burst_busy and step. On the routed netlist they are wires
added to a copy of it: step from the sequencer's state flip-flops and burst_busy as any bit set of the burst
engine's state flip-flops, which all reset to 0 in its idle state. A missing or unreadable report, a route or
metrics file that disagrees, or a test that cannot run stops the bench with a message.

## Results

The figures below come from one run of the script (`signoff sim signoff/aargate.toml flow --corner tt` while it was still a bench, 4 threads
by NUM_CORES, with the RTL, constraints and configuration of this page) up to the end of global routing and
timing repair, 15.7 minutes of wall time. Its detailed router did not finish: each of its search-and-repair
iterations takes about 45 CPU minutes, and its process was stopped from outside five times before it finished, to keep
the machine free for clean-clone CI runs, twice in its second iteration. A later run of the same design, its router stopped after two iterations, logged the second
count before its antenna repair started another routing pass. The violation counts are the router's own. The same
run was then finished from its global route with the stock flow's own target and detailed routing skipped, so that
the final report times the design on global-route parasitics, and the bench's parsers and reset test were run on
that (the timing and design rows below).

| figure | value | row |
|---|---|---|
| cells (taps left out) | 27,410 | |
| cell area | 317,661 um2 | |
| core area, utilisation | 502,282 um2, 63.2% | |
| setup slack, slow | -2.986 ns | flow_setup_slow, not met |
| hold slack, slow | +0.255 ns | flow_hold_slow, met |
| setup slack, fast | +0.934 ns | flow_setup_fast, met |
| hold slack, fast | +0.050 ns | flow_hold_fast, met |
| derate on one path | 5.000% late at slow, 5.000% early at fast | flow_derate, met |
| routing violations | 23,974 after the router's first iteration, 13,853 after its second | flow_violations, not met |
| reset test on the final netlist | 0 unknown output bits (step 7 after bring-up, 8,694 samples, as on the RTL) | |
| CPU time | 2,275 s to the end of global routing; 1,025 s for the detailed router's pin access and about 2,650 s for its first iteration | budget 900 s, not met |

The slacks are on global-route parasitics, not on an extracted layout. At the slow view the worst paths are the
read FIFO's write enables in wclk, the register read and the FIFO read into the gearbox
(doc/notes/flow-slow-setup.md). The worst setup path of the fast view and the hold paths are met with the 50 ps
hold margin.

## Changes to the logic for timing

The flow found paths far too long for the slow view, and these changes to the RTL shortened them. Each keeps the
logic's function: the unit testbenches and the logic bench (24 cases, 13,664 checks, no failure, no unknown output
in the reset test) pass unchanged.

| change | note |
|---|---|
| the PRBS check and the ones count work on a copy of the read beat held for a clk cycle, and the error sums on mismatches held one more | doc/notes/flow-held-beat.md |
| the register read ORs one decoded word an address, each write checks only its own range, the gate curve class is formed a position at a time, and clear comes from a flip-flop of its own | doc/notes/flow-register-paths.md |
| the FIFO and gearbox flush reaches the clk2x domain through one clk2x flip-flop | doc/notes/flow-flush-crossing.md |

## Open items

- The flow takes far more than its 15-minute CPU budget (doc/notes/flow-cpu.md).
- Setup at the slow view is not met (doc/notes/flow-slow-setup.md).
