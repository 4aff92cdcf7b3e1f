#!/usr/bin/env python3
"""Eye diagrams of one lane run: the write eye at the far (memory) pad and the read eye at the controller's DQ
pad, folded over one UI. It reads the lane.txt that the lane bench leaves in its run folder, for example
build/signoff/aargate.sim.lane/spec/lane/tt, and writes one PNG. This file generates doc/plots/eyes_tt.png."""

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, spicerun

CORNERS = {"tt": (1.8, 0.40), "ss": (1.71, 0.38), "ff": (1.89, 0.42)}


def folded(t, v, starts, window=(-0.25, 1.25), points=150):
    """Traces of v over the given window around each start, in UI."""
    phase = np.linspace(window[0], window[1], points)
    return phase, np.array([np.interp(start + phase * lane.UI, t, v) for start in starts])


def main():
    parser = argparse.ArgumentParser(description="write and read eyes of one lane run")
    parser.add_argument("run", type=pathlib.Path, help="lane run folder holding lane.txt")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    args = parser.parse_args()

    vdd, vddq = CORNERS[args.corner]
    data = spicerun.read_table(args.run / "lane.txt", lane.LANE_SAVED)
    t = data["time"]
    schedule = lane.Schedule.make(lane.LANE_READ, writes=True)

    # WRITE: bit k leaves at the k-th ck1g edge after the launch; the mean clock-to-pad delay is found from the
    # far-pad crossings, as in the lane bench.
    launch = schedule.write_launch
    clocks = lane.edges_in(t, data["v(ck1g)"], vdd / 2, 0, launch - 0.2e-9, launch + lane.BURST * lane.UI + 0.5e-9)
    launches = np.array([clocks[np.argmin(np.abs(clocks - (launch + k * lane.UI)))] for k in range(lane.BURST)])
    far = data["v(far_dq)"]
    crossings = lane.edges_in(t, far, vddq / 2, 0, launches[0], launches[-1] + 2e-9)
    delay = np.median([c - launches[launches < c].max() for c in crossings if np.any(launches < c)])
    phase, write = folded(t, far, launches + delay)

    # READ: edge-aligned, so each strobe crossing at the controller pad starts a bit.
    strobe = data["v(dqs_t)"] - data["v(dqs_c)"]
    starts = lane.edges_in(t, strobe, 0.0, 0, schedule.read_first_bit, schedule.read_end + 0.2e-9)[:lane.BURST]
    _, read = folded(t, data["v(dq)"], starts)

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100, sharey=True)
    for axis, traces, title in ((axes[0], write, "write, far pad"), (axes[1], read, "read, controller pad")):
        for trace in traces:
            axis.plot(phase, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
        axis.axhline(vddq / 2 * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{title}, {len(traces)} bits", fontsize=9)
        axis.set_xlabel("time (UI of 500 ps)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("pad voltage (mV)", fontsize=8)
    figure.suptitle(f"aargate lane at {args.corner}, schematic, PRBS7, both neighbours switching", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
