#!/usr/bin/env python3
"""Eye diagrams of one lane run: the write eye at the far (memory) pad, the read eye at the controller's DQ pad
and the read eye at the sampler input (dqdly's outputs), folded over one UI. It reads the lane.txt that the lane
bench leaves in its run folder, for example build/signoff/aargate.sim.lane/spec/lane/tt, and writes one PNG. This
file generates doc/plots/eyes_tt.png, eyes_ss.png and eyes_ff.png."""

import argparse
import pathlib
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, spicerun

LIMITS = lane.ROOT / "signoff" / "aargate.limits.toml"
SAVED = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(far_dq)", "v(ck1g)", "v(xslice.dq_serial)", "v(xslice.dly_p)",
         "v(xslice.dly_n)"]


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
    parser.add_argument("--label", default="", help="the run, for the title")
    args = parser.parse_args()

    vdd, vddq = corner_volts(args.corner)
    corner = lane.Corner(args.corner, vdd, vddq, pathlib.Path(), pathlib.Path(), args.run)
    data = spicerun.read_table(args.run / "lane.txt", SAVED)
    t = data["time"]
    schedule = lane.Schedule.make(lane.LANE_READ, writes=True)

    # WRITE: the bit starts at the far pad that the lane bench itself uses.
    phase, write = folded(t, data["v(far_dq)"], lane.write_starts(data, schedule, vdd, vddq))

    # READ: edge-aligned, so each strobe crossing at the controller pad starts a bit, and the same starts
    # carried by the DQ path's delay start the bits at the sampler input.
    strobe = data["v(dqs_t)"] - data["v(dqs_c)"]
    starts = lane.edges_in(t, strobe, 0.0, 0, schedule.read_first_bit, schedule.read_end + 0.2e-9)[:lane.BURST]
    _, read = folded(t, data["v(dq)"], starts)
    window = (schedule.read_preamble + lane.PREAMBLE / 2, schedule.read_end + lane.POSTAMBLE)
    inner = data["v(xslice.dly_p)"] - data["v(xslice.dly_n)"]
    _, sampled = folded(t, inner, starts + lane.dq_delay(corner, data, schedule.read, window))

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.3), dpi=100)
    panels = ((axes[0], write, "write, far pad", vddq / 2, "pad voltage (mV)"),
              (axes[1], read, "read, controller pad", vddq / 2, "pad voltage (mV)"),
              (axes[2], sampled, "read, sampler input", 0.0, "dly_p - dly_n (mV)"))
    for axis, traces, title, threshold, unit in panels:
        for trace in traces:
            axis.plot(phase, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
        axis.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{title}, {len(traces)} bits", fontsize=9)
        axis.set_xlabel("time (UI of 500 ps)", fontsize=8)
        axis.set_ylabel(unit, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    label = f", {args.label}" if args.label else ""
    figure.suptitle(f"aargate lane at {args.corner} (schematics, extracted sampler{label}), PRBS7, both neighbours "
                    f"switching", fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
