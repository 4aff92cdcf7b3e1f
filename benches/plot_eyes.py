#!/usr/bin/env python3
"""Eye diagrams of one lane run: the write eye at the far (memory) pad and the read eye at the controller's DQ
pad, folded over one UI. It reads the lane.txt that the lane bench leaves in its run folder, for example
build/signoff/aargate.sim.lane/spec/lane/tt, and writes one PNG. This file generates doc/plots/eyes_tt.png."""

import argparse
import pathlib
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, spicerun

LIMITS = lane.ROOT / "signoff" / "aargate.limits.toml"


def corner_volts(name):
    """vdd and vddq of a locked corner."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner["vdd"], corner["params"]["vddq"]
    raise SystemExit(f"{LIMITS} has no corner {name}")


def folded(t, v, starts, window=(-0.25, 1.25), points=150):
    """Traces of v over the given window around each start, in UI."""
    phase = np.linspace(window[0], window[1], points)
    return phase, np.array([np.interp(start + phase * lane.UI, t, v) for start in starts])


def main():
    parser = argparse.ArgumentParser(description="write and read eyes of one lane run")
    parser.add_argument("run", type=pathlib.Path, help="lane run folder holding lane.txt")
    parser.add_argument("corner", help="corner name in the limits file, for its supplies")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    args = parser.parse_args()

    vdd, vddq = corner_volts(args.corner)
    data = spicerun.read_table(args.run / "lane.txt", lane.LANE_SAVED)
    t = data["time"]
    schedule = lane.Schedule.make(lane.LANE_READ, writes=True)

    # WRITE: the bit starts at the far pad that the lane bench itself uses.
    phase, write = folded(t, data["v(far_dq)"], lane.write_starts(data, schedule, vdd, vddq))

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
